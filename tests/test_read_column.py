import csv
import re
import subprocess
from pathlib import Path

import pytest

from arnica_cells.study import extracted, ngspice, read_column
from arnica_cells.study.read_column import (Job, StudyError, check, load_array, parse, render, slower, summary,
                                            table, verdicts, write_csv)

CASES = Path(__file__).parent / "cases" / "read_column"


def read(name):
    return (CASES / name).read_text()


def figures(crossing, peak=0.45, window=19.98, start=-0.05):
    return {"window_ns": window, "rbl_start_v": start, "rbl_peak_v": peak, "t_rbl_ns": crossing,
            "rbl_clamp_v": peak, "rbl_drift_mv": 1.0, "sn_rbl_v": 1.4}


def row(variant, corner, stored, word, crossing=1.0, stress=1.4, peak=-0.04, clamp=0.6, alpha0=0.05):
    return {"variant": variant, "corner": corner, "stored": stored, "word": word, "t_rbl_ns": crossing,
            "sn_rbl_v": stress, "rbl_peak_v": peak, "rbl_clamp_v": clamp, "rbl_drift_mv": 0.5, "alpha0": alpha0}


def complete(changes=None):
    """Rows of every read the verdict needs, with ss reads of '0' and ff reads of '1' set from changes."""
    changes = changes or {}
    rows = []
    for variant in read_column.VARIANTS:
        for word in read_column.WORDS:
            rows.append(row(variant, "ss", "0", word, crossing=changes.get((variant, word), 1.0)))
            rows.append(row(variant, "ff", "1", word, stress=changes.get((variant, "stress", word), 1.4)))
    return rows


@pytest.fixture
def array():
    return load_array(CASES / "array.spice", "extracted", 0.5)


# log parsing

def test_log_with_crossing():
    assert parse(read("hit.txt"), "extracted_ff_stored0_word0", "0") == {
        "window_ns": 19.9651,
        "rbl_start_v": -0.0603622,
        "rbl_peak_v": 0.479778,
        "t_rbl_ns": 12.6824,
        "rbl_clamp_v": 0.479852,
        "rbl_drift_mv": 15.4041,
        "sn_rbl_v": 0.825493,
        "alpha0": 0.528176,
    }


def test_read_of_one_needs_no_alpha0():
    text = read("hit.txt").replace("alpha0 = 0.528176\n", "")
    assert "alpha0" not in parse(text, "extracted_ff_stored1_word0", "1")
    with pytest.raises(StudyError, match=r"^extracted_ff_stored0_word0: the log has no alpha0$"):
        parse(text, "extracted_ff_stored0_word0", "0")


def test_log_with_miss_gives_no_time():
    found = parse(read("miss.txt"), "extracted_ss_stored0_word0", "0")
    assert found["t_rbl_ns"] is None
    assert found["rbl_peak_v"] < read_column.TRIP_V


def test_garbled_miss():
    text = read("miss.txt").replace("t_rbl_ns = miss", "t_rbl_ns = mis")
    with pytest.raises(StudyError, match=r"t_rbl_ns = 'mis' is not a number"):
        parse(text, "ss_job", "0")


def test_miss_word_counts_only_for_the_crossing():
    text = read("hit.txt").replace("rbl_clamp_v = 0.479852", "rbl_clamp_v = miss")
    with pytest.raises(StudyError, match=r"rbl_clamp_v = 'miss' is not a number"):
        parse(text, "ff_job", "0")


def test_truncated_log():
    text = read("hit.txt")
    text = text[:text.index("t_rbl_ns")]
    with pytest.raises(StudyError, match="the log has no t_rbl_ns"):
        parse(text, "ff_job", "0")


# crossing against the window

def test_crossing_just_inside_window():
    check(figures(19.9799, window=19.98), "ss_job")


def test_crossing_at_window_end():
    check(figures(19.98, window=19.98), "ss_job")


def test_crossing_just_outside_window():
    with pytest.raises(StudyError, match=r"at 19.9801 ns, outside the 19.98 ns pulse"):
        check(figures(19.9801, window=19.98), "ss_job")


@pytest.mark.parametrize("crossing", [0.0, -0.2])
def test_crossing_before_the_edge(crossing):
    with pytest.raises(StudyError, match="outside the"):
        check(figures(crossing), "ss_job")


def test_miss_below_trip():
    check(figures(None, peak=0.2999), "ss_job")


def test_miss_with_rbl_above_trip():
    with pytest.raises(StudyError, match=r"reaches 0.3 V but the log gives no time"):
        check(figures(None, peak=0.3), "ss_job")


def test_time_with_rbl_below_trip():
    with pytest.raises(StudyError, match=r"peaks at 0.29 V but the log gives a time"):
        check(figures(5.0, peak=0.29), "ss_job")


def test_rbl_not_discharged():
    with pytest.raises(StudyError, match="not discharged"):
        check(figures(1.0, start=0.15), "ss_job")


def test_empty_window():
    with pytest.raises(StudyError, match="RWL pulse is 0 ns long"):
        check(figures(1.0, window=0.0), "ss_job")


# verdicts

@pytest.mark.parametrize("first, second, worst", [
    (1.2, 1.9, 1.9), (1.9, 1.2, 1.9), (None, 1.2, None), (1.2, None, None), (None, None, None),
])
def test_slower(first, second, worst):
    assert slower(first, second) == worst


@pytest.mark.parametrize("times", [(1.2, 1.9), (1.9, 1.2)])
def test_slowest_word_in_either_order(times):
    variants = verdicts(complete({("extracted", 0): times[0], ("extracted", 15): times[1]}))
    assert variants["extracted"]["t_rbl_ns"] == 1.9
    assert variants["extracted"]["meets"]


@pytest.mark.parametrize("times", [(1.2, 2.4), (2.4, 1.2)])
def test_slow_word_fails_in_either_order(times):
    variants = verdicts(complete({("openrcx", 0): times[0], ("openrcx", 15): times[1]}))
    assert variants["openrcx"]["t_rbl_ns"] == 2.4
    assert not variants["openrcx"]["meets"]
    assert variants["extracted"]["meets"]


@pytest.mark.parametrize("times, misses", [((None, 0.8), [0]), ((0.8, None), [15]), ((None, None), [0, 15])])
def test_miss_never_meets(times, misses):
    variants = verdicts(complete({("extracted", 0): times[0], ("extracted", 15): times[1]}))
    assert variants["extracted"]["t_rbl_ns"] is None
    assert variants["extracted"]["misses"] == misses
    assert variants["extracted"]["meets"] is False


@pytest.mark.parametrize("time, meets", [(2.0, True), (2.0001, False)])
def test_target(time, meets):
    assert verdicts(complete({("extracted", 15): time}))["extracted"]["meets"] is meets


@pytest.mark.parametrize("stress", [(1.42, 1.51), (1.51, 1.42)])
def test_largest_stress_in_either_order(stress):
    variants = verdicts(complete({("extracted", "stress", 0): stress[0], ("extracted", "stress", 15): stress[1]}))
    assert variants["extracted"]["sn_rbl_v"] == 1.51
    assert not variants["extracted"]["within_rating"]


def test_other_corners_do_not_count():
    rows = complete() + [row("extracted", "tt", "0", 0, crossing=None), row("extracted", "ff", "0", 15, crossing=3.0)]
    assert verdicts(rows)["extracted"]["meets"]


@pytest.mark.parametrize("peaks", [(-0.04, 0.31), (0.31, -0.04)])
def test_read_one_above_trip(peaks):
    rows = complete()
    ones = [entry for entry in rows if entry["variant"] == "extracted" and entry["stored"] == "1"]
    for entry, peak in zip(ones, peaks):
        entry["rbl_peak_v"] = peak
    variants = verdicts(rows)
    assert variants["extracted"]["rbl_one_v"] == 0.31
    assert not variants["extracted"]["ones_clear"]


def test_absent_read_is_an_error():
    rows = [entry for entry in complete() if not (entry["variant"] == "openrcx" and entry["word"] == 15
                                                  and entry["stored"] == "0")]
    with pytest.raises(StudyError, match=r"^openrcx: no ss read of '0' of word 15$"):
        verdicts(rows)


def test_summary_and_table_name_a_miss():
    rows = complete({("extracted", 0): None})
    text = summary(rows)
    assert "extracted: misses 2 ns at ss, RBL never reaches 0.3 V within the pulse for word 0\n" in text
    assert "openrcx: meets 2 ns at ss for words 0 and 15 (1.000 ns)" in text
    assert "| extracted | ss | '0' | 0 | miss |" in table(rows)
    assert "| extracted | miss | no |" in table(rows)


def test_csv_writes_miss(tmp_path):
    entry = {**row("extracted", "ss", "0", 0, crossing=None), "window_ns": 19.98, "rbl_start_v": -0.05,
             "run_s": 17.0}
    write_csv([entry], tmp_path / "results.csv")
    with open(tmp_path / "results.csv") as stream:
        written = list(csv.DictReader(stream))
    assert written[0]["t_rbl_ns"] == "miss"


# alpha('0') against the cell study

CELL_ALPHA0 = {"extracted": 0.0395628, "openrcx": 0.0752322}


def test_cell_results():
    assert read_column.load_cell_results(CASES / "cell_results.csv") == CELL_ALPHA0


def test_missing_cell_results(tmp_path):
    with pytest.raises(StudyError, match=r"results.csv: cannot read the cell study's results \(No such file"):
        read_column.load_cell_results(tmp_path / "results.csv")


def cell_results(tmp_path, text):
    path = tmp_path / "results.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("tt,openrcx", "ff,openrcx"), r"0 rows of the tt openrcx cell, expected one"),
    (lambda text: text + "tt,extracted,6.9,6.9,0.02,0.04\n", r"2 rows of the tt extracted cell, expected one"),
    (lambda text: text.replace("0.0752322", "0.07x52322"), r"alpha0 = '0.07x52322' of the tt openrcx cell is not"),
    (lambda text: text.replace("0.0395628", ""), r"alpha0 = '' of the tt extracted cell is not a positive number"),
    (lambda text: text.replace("0.0395628", "0"), r"alpha0 = '0' of the tt extracted cell is not a positive number"),
    (lambda text: text.replace("0.0395628", "nan"), r"alpha0 = 'nan' of the tt extracted cell is not"),
    (lambda text: text.replace(",alpha0", ",alpha_0"), r"alpha0 = '' of the tt extracted cell is not"),
    (lambda text: "\x00\x13garbage;;\n" + text.replace(",", ";"), r"0 rows of the tt extracted cell, expected one"),
])
def test_unusable_cell_results(tmp_path, edit, message):
    path = cell_results(tmp_path, edit(read("cell_results.csv")))
    with pytest.raises(StudyError, match=rf"^{re.escape(str(path))}: {message}"):
        read_column.load_cell_results(path)


def alpha_rows(extracted=(0.05, 0.05), openrcx=(0.09, 0.09)):
    return [row(variant, "tt", "0", word, alpha0=value)
            for variant, values in (("extracted", extracted), ("openrcx", openrcx))
            for word, value in zip(read_column.WORDS, values)]


@pytest.mark.parametrize("ratio, agrees", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_alpha0_limit(ratio, agrees):
    value = CELL_ALPHA0["openrcx"] * ratio
    rows = alpha_rows(extracted=(0.0395628, 0.0395628), openrcx=(CELL_ALPHA0["openrcx"], value))
    if agrees:
        deviations = read_column.compare_alpha0(rows, CELL_ALPHA0)
        assert deviations["openrcx"] == (pytest.approx(ratio - 1), 15)
        assert deviations["extracted"] == (0, 0)
    else:
        percent = re.escape(f"{ratio - 1:+.1%}")
        with pytest.raises(StudyError, match=rf"^openrcx_tt word 15: alpha\('0'\) is {value:.4g} in the column "
                                             rf"but 0.07523 in the cell study \({percent}\)$"):
            read_column.compare_alpha0(rows, CELL_ALPHA0)


@pytest.mark.parametrize("values", [(0.0395628 * 1.1, 0.0395628 * 0.8), (0.0395628 * 0.8, 0.0395628 * 1.1)])
def test_alpha0_worst_word_in_either_order(values):
    rows = alpha_rows(extracted=values, openrcx=(0.0752322, 0.0752322))
    deviation, word = read_column.compare_alpha0(rows, CELL_ALPHA0)["extracted"]
    assert deviation == pytest.approx(-0.2)
    assert word == read_column.WORDS[values.index(min(values))]


@pytest.mark.parametrize("values", [(0.0395628 * 1.1, 0.0395628 * 1.4), (0.0395628 * 1.4, 0.0395628 * 1.1)])
def test_alpha0_worst_word_fails_in_either_order(values):
    rows = alpha_rows(extracted=values, openrcx=(0.0752322, 0.0752322))
    word = read_column.WORDS[values.index(max(values))]
    with pytest.raises(StudyError, match=rf"^extracted_tt word {word}: alpha\('0'\) is 0.05539 in the column"):
        read_column.compare_alpha0(rows, CELL_ALPHA0)


def test_alpha0_compared_at_tt_only():
    rows = alpha_rows(extracted=(0.0395628, 0.0395628), openrcx=(0.0752322, 0.0752322))
    rows += [row("extracted", "ss", "0", 0, alpha0=0.2), row("extracted", "tt", "1", 0, alpha0=0.2)]
    assert read_column.compare_alpha0(rows, CELL_ALPHA0)["extracted"] == (0, 0)


def test_alpha0_without_a_read():
    rows = [entry for entry in alpha_rows() if not (entry["variant"] == "openrcx" and entry["word"] == 15)]
    with pytest.raises(StudyError, match=r"^openrcx: no tt read of '0' of word 15 to compare alpha\('0'\)$"):
        read_column.compare_alpha0(rows, CELL_ALPHA0)


# extracted against the lumped column

def lumped_rows(extracted=None, lumped=None):
    """The two reads of word 0 that the lumped column is compared at, for both netlists."""
    rows = []
    for variant, figures in (("extracted", extracted or {}), ("lumped", lumped or {})):
        rows.append(row(variant, "ss", "0", 0, crossing=figures.get("t_rbl_ns", 0.5),
                        clamp=figures.get("rbl_clamp_v", 0.63)))
        rows.append(row(variant, "ff", "1", 0, stress=figures.get("sn_rbl_v", 1.39)))
    return rows


def test_lumped_agreement():
    rows = lumped_rows({"t_rbl_ns": 0.55}, {"rbl_clamp_v": 0.6})
    assert read_column.compare_lumped(rows) == {"t_rbl_ns": pytest.approx(0.1), "rbl_clamp_v": pytest.approx(0.05),
                                                "sn_rbl_v": 0}


@pytest.mark.parametrize("key, reference", [("t_rbl_ns", 0.5), ("rbl_clamp_v", 0.63), ("sn_rbl_v", 1.39)])
@pytest.mark.parametrize("ratio, agrees", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_lumped_limit(key, reference, ratio, agrees):
    rows = lumped_rows({key: reference * ratio})
    if agrees:
        assert read_column.compare_lumped(rows)[key] == pytest.approx(ratio - 1)
    else:
        corner = read_column.LUMPED_FIGURES[key][0]
        percent = re.escape(f"{ratio - 1:+.1%}")
        with pytest.raises(StudyError, match=rf"^{key} at {corner}: {reference * ratio:.4g} extracted but "
                                             rf"{reference:.4g} lumped \({percent}\)$"):
            read_column.compare_lumped(rows)


@pytest.mark.parametrize("extracted, lumped", [({"t_rbl_ns": None}, {}), ({}, {"t_rbl_ns": None})])
def test_lumped_miss_cannot_be_compared(extracted, lumped):
    with pytest.raises(StudyError, match=r"^t_rbl_ns at ss: \S+ extracted and \S+ lumped cannot be compared$"):
        read_column.compare_lumped(lumped_rows(extracted, lumped))


def test_lumped_compares_word_0_only():
    rows = lumped_rows() + [row("extracted", "ss", "0", 15, crossing=2.0), row("lumped", "tt", "0", 0, crossing=2.0)]
    assert read_column.compare_lumped(rows) == {"t_rbl_ns": 0, "rbl_clamp_v": 0, "sn_rbl_v": 0}


def test_lumped_without_its_read():
    rows = [entry for entry in lumped_rows() if not (entry["variant"] == "lumped" and entry["stored"] == "1")]
    with pytest.raises(StudyError, match=r"^lumped: 0 ff reads of '1' of word 0, expected one$"):
        read_column.compare_lumped(rows)


# lumped netlist

TILE = Path(__file__).parent / "cases" / "cell" / "tile.spice"


@pytest.fixture
def lumped():
    return read_column.lumped_netlist(TILE, CASES / "lines.spice")


def test_lumped_ports_follow_the_array(lumped):
    text, _ = lumped
    assert read_column.ports_of(text) == read_column.ports_of(read("lines.spice"))


def test_lumped_devices(lumped):
    lines = lumped[0].splitlines()
    assert sum(line.startswith("X") for line in lines) == 2 * 256
    assert ("X0_r0c0 RWL0 xr0c0_sn RBL0 VDD sg13_lv_pmos ad=0.06p pd=1.0u as=0.06p ps=1.0u w=0.3u l=0.3u "
            "pre_layout=0") in lines
    assert ("X1_r0c0 xr0c0_sn WWL0 WBL0 VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u "
            "pre_layout=0") in lines
    assert any(line.startswith("X0_r12c3 RWL12 xr12c3_sn RBL3 VDD ") for line in lines)
    assert any(line.startswith("X1_r15c9 xr15c9_sn WWL15 WBL9 VDD ") for line in lines)


def test_lumped_capacitors(lumped):
    text, totals = lumped
    lines = text.splitlines()
    assert sum(line.startswith("C") for line in lines) == 256 + 64
    assert "Cxr0c0_sn xr0c0_sn VDD 2.88e-15" in lines
    assert "Cxr15c15_sn xr15c15_sn VDD 2.88e-15" in lines
    assert "CRBL0 RBL0 VSS 1.35e-14" in lines
    assert "CRBL1 RBL1 VSS 1.1e-14" in lines
    assert "CWBL0 WBL0 VSS 1.05e-14" in lines
    assert "CRWL3 RWL3 VSS 1.003e-14" in lines
    assert "CWWL5 WWL5 VSS 1e-14" in lines
    assert totals["RBL0"] == pytest.approx(13.5)
    assert totals["xr4c7_sn"] == pytest.approx(2.88)


def test_lumped_column_in_the_bench():
    array = load_array(CASES / "lines.spice", "lumped", 0.5, TILE)
    assert array.scaled == 0
    assert array.wiring_ff["RBL0"] == pytest.approx(13.5)
    deck, netlist = render(Job("lumped", "ss", "0", 0), read_column.DECK.read_text(), array)
    nets = dict(zip(read_column.ports_of(netlist), instance_nets(deck)))
    assert nets["xr0c0_sn"] == "sn_read" and nets["RBL0"] == "rbl0"
    derated, count = extracted.derate(array.text, 0.5, read_column.STORAGE_NODES, "VDD")
    assert count == 256
    assert "Cxr0c0_sn xr0c0_sn VDD 1.44e-15" in derated


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("sn", "n7"), "has no net sn"),
    (lambda text: text.replace("X1 sn WWL WBL VDD", "* X1 sn WWL WBL VDD"), "holds 1 transistors gated by sn and 0"),
    (lambda text: text.replace("X0 RWL sn RBL VDD", "* X0"), "holds 0 transistors gated by sn and 1"),
    (lambda text: text.replace("Cw0 ", "X2 RBL RWL VDD VDD sg13_lv_pmos w=1u l=1u\nCw0 "),
     r"holds X0 X1 X2, expected only the read and write transistors"),
    (lambda text: text.replace("X1 sn WWL WBL VDD", "X1 sn WWL WBL untied_substrate"),
     r"X1 has a terminal on an inner net \(sn WWL WBL untied_substrate\)"),
])
def test_unusable_tile(tmp_path, edit, message):
    path = tmp_path / "gc_tile.spice"
    path.write_text(edit(TILE.read_text()))
    with pytest.raises(StudyError, match=message):
        read_column.lumped_netlist(path, CASES / "lines.spice")


def test_missing_tile(tmp_path):
    with pytest.raises(StudyError, match="gc_tile.spice: cannot read the extracted netlist"):
        read_column.lumped_netlist(tmp_path / "gc_tile.spice", CASES / "lines.spice")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Cw34 RWL2", "* Cw34 RWL2"), r"lines.spice: no capacitor on RWL2$"),
    (lambda text: text.replace(" RBL7 ", " "), r"lines.spice: .subckt gc_matrix_16x16 lacks rbl7$"),
    (lambda text: text.replace(" VSS ", " GND ", 1), r"lines.spice: .subckt gc_matrix_16x16 lacks vss$"),
    (lambda text: text.replace("RBL0 VDD 2e-15", "RBL0 VDD 2x-15"), r"Cw65: value '2x-15' is not a plain number"),
])
def test_unusable_array_for_the_lumped_column(tmp_path, edit, message):
    path = tmp_path / "lines.spice"
    path.write_text(edit(read("lines.spice")))
    with pytest.raises(StudyError, match=message):
        read_column.lumped_netlist(TILE, path)


def test_missing_array_for_the_lumped_column(tmp_path):
    with pytest.raises(StudyError, match="cannot read the extracted netlist"):
        read_column.lumped_netlist(TILE, tmp_path / "gc_matrix_16x16.spice")


# netlist and deck

def test_openrcx_scales_storage_node_to_vdd_only():
    array = load_array(CASES / "array.spice", "openrcx", 0.5)
    assert array.scaled == 16
    assert "Cw0 VDD xr0c0_sn 3.4e-16" in array.text
    assert "Cw1 RBL0 xr0c0_sn 5e-17" in array.text
    assert "Cw2 xr0c0_sn VSS 2e-17" in array.text
    assert "Cw48 RBL0 VDD 9.2085e-16" in array.text


def test_ratio_outside_range(tmp_path):
    with pytest.raises(StudyError, match=r"ratio = 1.5: a derating must lie in \(0, 1\]"):
        load_array(CASES / "array.spice", "openrcx", 1.5)


@pytest.mark.parametrize("old, new, message", [
    ("xr15c0_sn", "xr15c0_node", "has no net xr15c0_sn"),
    (" RWL7 ", " ", "lacks rwl7"),
    (" VSS ", " VSS VNEG ", "has unexpected ports VNEG"),
])
def test_unusable_netlist(tmp_path, old, new, message):
    path = tmp_path / "gc_matrix_16x16.spice"
    path.write_text(read("array.spice").replace(old, new))
    with pytest.raises(StudyError, match=message):
        load_array(path, "extracted", 0.5)


def instance_nets(deck):
    match = re.search(r"^xarray ((?:.*\n\+ )*.*) gc_matrix_16x16$", deck, re.M)
    return match.group(1).replace("\n+ ", " ").split()


@pytest.mark.parametrize("word", read_column.WORDS)
def test_deck_follows_netlist_port_order(array, word):
    deck, netlist = render(Job("extracted", "ss", "1", word), read_column.DECK.read_text(), array)
    ports = read_column.ports_of(netlist)
    nets = dict(zip(ports, instance_nets(deck)))
    assert len(ports) == len(instance_nets(deck)) == 67
    assert nets[f"xr{word}c0_sn"] == "sn_read"
    assert nets[f"RWL{word}"] == "rwl_read"
    assert nets[f"RWL{15 - word}"] == "0"
    assert nets["WWL0"] == nets["WWL15"] == "wwl_word"
    assert nets["WWL7"] == "wwl_rest"
    assert nets["WBL0"] == "wbl0" and nets["WBL9"] == "wbl_rest"
    assert nets["RBL0"] == "rbl0" and nets["RBL12"] == "rbl12"
    assert nets["VDD"] == "vdd" and nets["VSS"] == "0"


def test_deck_fills_the_instance(array):
    deck, _ = render(Job("extracted", "ff", "1", 0), read_column.DECK.read_text(), array)
    assert "<ports>" not in deck
    assert ".csparam stored={stored}" in deck.splitlines()


def test_deck_without_instance_is_refused(array):
    template = read_column.DECK.read_text().replace("xarray <ports>", "xarray")
    with pytest.raises(StudyError, match=r"^extracted_tt_stored0_word15: .*xarray <ports> appears 0 times"):
        render(Job("extracted", "tt", "0", 15), template, array)


def test_job_list():
    assert len(read_column.JOBS) == 26
    assert len({job.name for job in read_column.JOBS}) == 26
    assert {(job.stored, job.word) for job in read_column.JOBS} == {("0", 0), ("0", 15), ("1", 0), ("1", 15)}
    assert [job.name for job in read_column.JOBS if job.variant == "lumped"] == [
        "lumped_ss_stored0_word0", "lumped_ff_stored1_word0"]


# runs

def test_run_gives_a_row(monkeypatch, tmp_path, array):
    def run(command, stdout, **options):
        stdout.write(read("miss.txt"))
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(ngspice.subprocess, "run", run)
    (tmp_path / ".spiceinit").write_text("")
    found = read_column.run_job(Job("extracted", "ss", "0", 0), tmp_path, read_column.DECK.read_text(),
                                tmp_path / ".spiceinit", array)
    assert found["t_rbl_ns"] is None
    assert (found["variant"], found["corner"], found["stored"], found["word"]) == ("extracted", "ss", "0", 0)
    assert (tmp_path / "extracted_ss_stored0_word0" / "gc_matrix_16x16.spice").is_file()
    assert (tmp_path / "extracted_ss_stored0_word0" / ".spiceinit").is_file()


# command line

def test_missing_netlist_fails(capsys, tmp_path):
    code = read_column.main(["--openrcx-ratio", "0.5", "--netlist", str(tmp_path / "none.spice"),
                             "--cell-results", str(CASES / "cell_results.csv"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "cannot read the extracted netlist" in capsys.readouterr().err


def test_cell_results_are_required(capsys):
    with pytest.raises(SystemExit):
        read_column.main(["--openrcx-ratio", "0.5"])
    assert "--cell-results" in capsys.readouterr().err


def test_missing_cell_results_fail_before_any_run(capsys, tmp_path):
    code = read_column.main(["--openrcx-ratio", "0.5", "--netlist", str(CASES / "array.spice"),
                             "--cell-results", str(tmp_path / "results.csv"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "cannot read the cell study's results" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
