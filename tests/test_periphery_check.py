"""Measures of the periphery check, on waveforms made up to hit each case."""

import numpy as np
import pytest

from arnica_cells.study import periphery
from arnica_cells.study.ngspice import StudyError

VDD = 1.2
STEP = 1e-11


def run(delays=None, levels=None, clamp=0.6, skip=()):
    """Node voltages of a clean pattern: DOUT of a read '0' falls delays[(cycle, column)] ns after RWL_EN,
    DOUT of a read sits at levels[(cycle, column)] at the capture where given."""
    delays, levels = delays or {}, levels or {}
    stop = len(periphery.CYCLES) * periphery.PERIOD_NS * 1e-9
    time = np.arange(0, stop + STEP / 2, STEP)
    half = periphery.PERIOD_NS / 2 * 1e-9
    voltages = {f"rwl_en{row}": np.zeros(time.size) for row in range(periphery.SIZE)}
    voltages |= {f"dout{column}": np.full(time.size, VDD) for column in range(periphery.SIZE)}
    voltages |= {f"xdut.rbl{column}": np.zeros(time.size) for column in range(periphery.SIZE)}
    for read in periphery.expected_reads():
        start = read.cycle * periphery.PERIOD_NS * 1e-9 + half
        sense = (time >= start) & (time < start + half)
        voltages[f"rwl_en{read.row}"][sense] = VDD
        for column in range(periphery.SIZE):
            key = (read.cycle, column)
            if not read.data >> column & 1:
                fall = start + delays.get(key, 1.0) * 1e-9
                voltages[f"dout{column}"][sense & (time >= fall)] = 0.0
                voltages[f"xdut.rbl{column}"][sense & (time >= fall)] = clamp
            if key in levels:
                voltages[f"dout{column}"][sense & (time >= start + half - 1e-9)] = levels[key]
    for node in skip:
        del voltages[node]
    return time, voltages


def first_zero_read():
    read = periphery.expected_reads()[0]
    column = next(c for c in range(periphery.SIZE) if not read.data >> c & 1)
    return read, column


def test_clean_run_has_no_errors():
    figures, errors = periphery.measure(*run(), VDD)
    assert errors == [] and figures["bit_errors"] == 0
    assert figures["reads"] == 4 * periphery.SIZE
    assert figures["read0_ns"] == pytest.approx(1.0, abs=0.02)
    assert figures["clamp_v"] == pytest.approx(0.6)


def test_slowest_read_in_either_order():
    reads = periphery.expected_reads()
    first, last = reads[0], reads[-1]
    column = next(c for c in range(periphery.SIZE) if not first.data >> c & 1)
    other = next(c for c in range(periphery.SIZE) if not last.data >> c & 1)
    for slow, fast in (((first.cycle, column), (last.cycle, other)), ((last.cycle, other), (first.cycle, column))):
        figures, _ = periphery.measure(*run({slow: 3.0, fast: 2.0}), VDD)
        assert figures["read0_ns"] == pytest.approx(3.0, abs=0.02)
        cycle = slow[0]
        row = next(read.row for read in reads if read.cycle == cycle)
        assert (figures["read0_word"], figures["read0_bit"]) == (row, slow[1])


def test_capture_level_just_inside_and_just_past():
    read, column = first_zero_read()
    inside, _ = periphery.measure(*run(levels={(read.cycle, column): 0.3 * VDD - 0.001}), VDD)
    past, errors = periphery.measure(*run(levels={(read.cycle, column): 0.3 * VDD + 0.001}), VDD)
    assert inside["bit_errors"] == 0
    assert past["bit_errors"] == 1 and errors[0][:3] == (read.cycle, read.row, column)


def test_one_read_low_is_an_error():
    read = periphery.expected_reads()[0]
    column = next(c for c in range(periphery.SIZE) if read.data >> c & 1)
    figures, _ = periphery.measure(*run(levels={(read.cycle, column): 0.7 * VDD - 0.001}), VDD)
    assert figures["bit_errors"] == 1


def test_zero_read_that_never_trips_counts_and_gives_no_time():
    read, column = first_zero_read()
    figures, errors = periphery.measure(*run(delays={(read.cycle, column): 30.0}), VDD)
    assert figures["bit_errors"] == 1 and errors[0][2] == column
    assert figures["read0_ns"] < 2.0


def test_no_zero_read_trips():
    delays = {(read.cycle, column): 30.0 for read in periphery.expected_reads() for column in range(periphery.SIZE)}
    with pytest.raises(StudyError, match="no read of '0' tripped"):
        periphery.measure(*run(delays), VDD)


def test_missing_node_fails():
    with pytest.raises(StudyError, match="dout3"):
        periphery.measure(*run(skip=("dout3",)), VDD)


def test_short_run_fails():
    time, voltages = run()
    cut = time.size // 2
    with pytest.raises(StudyError, match="before the last cycle"):
        periphery.measure(time[:cut], {node: wave[:cut] for node, wave in voltages.items()}, VDD)


def test_read_of_unwritten_row_fails():
    with pytest.raises(StudyError, match="no cycle before it writes"):
        periphery.expected_reads(({}, {"read": 3}))


def test_clamp_only_from_all_zero_columns():
    for read in periphery.expected_reads():
        assert read.zeros & read.data == 0
        assert read.zeros == ~read.data & 0xFFFF     # words 0 and 15 hold the same data in this pattern


def test_stimulus_moves_we_and_din_only_at_a_cycle_start():
    lines = periphery.stimulus()
    for line in lines:
        if line.startswith(("vwe ", "vdin")):
            times = [float(point.split()[0].rstrip("n")) for point in line[line.index("(") + 1:-1].split(" ")[::2]
                     if point]
            assert all(round(t % periphery.PERIOD_NS, 6) in (0, periphery.EDGE_NS) for t in times)


def rows(trip=(0.40, 0.40, 0.40), rbl=(0.45, 0.45, 0.45), read=(1.0, 1.0), clamp=(0.7, 0.7)):
    result = [{"corner": corner, "trip_v": t, "read0_rbl_v": r} for corner, t, r in zip(("tt", "ss", "ff"), trip, rbl)]
    result[1].update(rbl_trip_ns=read[0], lumped_trip_ns=read[1], read0_clamp_v=clamp[0], lumped_clamp_v=clamp[1])
    return result


def test_cross_checks_pass_inside_their_bounds():
    ratios = periphery.cross_checks(rows(read=(1.2, 1.0)))
    assert ratios["read ss"] == pytest.approx(1.2) and ratios["trip tt"] == pytest.approx(1.125)


@pytest.mark.parametrize("trip, rbl", [(0.40, 0.40 * 1.6 + 0.001), (0.40, 0.40 * 0.9 - 0.001)])
def test_trip_just_past_its_bounds_fails(trip, rbl):
    with pytest.raises(StudyError, match="trip ss"):
        periphery.cross_checks(rows(trip=(0.4, trip, 0.4), rbl=(0.45, rbl, 0.45)))


@pytest.mark.parametrize("read", [(1.5 + 0.002, 1.0), (1.0, 1.5 + 0.002), (0.67 - 0.002, 1.0)])
def test_read_time_just_past_its_bounds_fails(read):
    with pytest.raises(StudyError, match="read ss"):
        periphery.cross_checks(rows(read=read))


@pytest.mark.parametrize("clamp", [(0.7, 0.7 * 1.5 + 0.002), (0.7 * 1.5 + 0.002, 0.7)])
def test_clamp_past_its_bounds_fails(clamp):
    with pytest.raises(StudyError, match="clamp ss"):
        periphery.cross_checks(rows(clamp=clamp))


def test_cross_checks_need_the_lumped_column():
    table = rows()
    del table[1]["lumped_trip_ns"]
    with pytest.raises(StudyError, match="lumped column"):
        periphery.cross_checks(table)


def test_lumped_deck_steps_only_the_selected_source():
    from arnica_cells.gaincell import params
    deck = periphery.lumped_deck([0.2] * 16, 15, 12.5, 0.38, params.load(), params.load_periphery()["rbl_sense"])
    sources = [line.split()[3] for line in deck.splitlines() if line.startswith("xrt")]
    assert sources.count("RWL") == 1 and sources[15] == "RWL"
    assert "crbl RBL 0 12.5f" in deck and ".csparam trip=0.38" in deck


def with_lines(time, voltages, delay_ns=0.2, level=0.25):
    shift = int(round(delay_ns * 1e-9 / STEP))
    for row in range(periphery.SIZE):
        enable = voltages[f"rwl_en{row}"]
        voltages[f"xdut.rwl{row}"] = np.concatenate([np.zeros(shift), enable[:-shift]])
        for column in range(periphery.SIZE):
            voltages[f"xdut.xr{row}c{column}_sn"] = np.full(time.size, level + 0.001 * row)
    return time, voltages


def test_slowest_read_splits_the_time_at_rwl():
    time, voltages = with_lines(*run(), delay_ns=0.2)
    figures, _ = periphery.measure(time, voltages, VDD)
    rwl_ns, rbl_ns, levels = periphery.slowest_read(time, voltages, figures, 0.4, VDD)
    assert rwl_ns == pytest.approx(0.2, abs=0.02)
    assert rbl_ns == pytest.approx(figures["read0_ns"] - 0.2, abs=0.02)
    assert levels[3] == pytest.approx(0.253)


def test_slowest_read_needs_the_storage_nodes():
    time, voltages = with_lines(*run())
    figures, _ = periphery.measure(time, voltages, VDD)
    del voltages[f"xdut.xr7c{figures['read0_bit']}_sn"]
    with pytest.raises(StudyError, match="xr7c"):
        periphery.slowest_read(time, voltages, figures, 0.4, VDD)
