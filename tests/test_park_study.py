import math

import pytest

from arnica_cells import netlist
from arnica_cells.gaincell import params
from arnica_cells.study import park
from arnica_cells.study.ngspice import CORNERS, StudyError


def log(values):
    return "\n".join(["Circuit: * park samples"] + [f"sample_mv = {value}" for value in values] + ["done"])


def test_samples_are_read_in_order():
    assert park.read_samples(log([-1.5, 0.25, 2]), 3, "run") == [-1.5, 0.25, 2.0]


@pytest.mark.parametrize("text", [log([1.0, 2.0]), log([1.0, 2.0, 3.0, 4.0]), ""])
def test_a_log_with_another_count_of_samples_fails(text):
    with pytest.raises(StudyError, match="samples"):
        park.read_samples(text, 3, "run")


@pytest.mark.parametrize("value", ["nan", "garbage", "inf", ""])
def test_a_garbled_sample_fails(value):
    with pytest.raises(StudyError, match="not a number"):
        park.read_samples(log([1.0, value, 2.0]), 3, "run")


def test_spread_is_the_sample_standard_deviation():
    mean, sigma = park.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5 and sigma == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(StudyError):
        park.spread([1.0])


@pytest.mark.parametrize("measured, passes", [(0.669, False), (0.671, True), (1.499, True), (1.501, False),
                                              (-1.0, False), (2.0, False), (0.5, False)])
def test_ratio_bounds_just_inside_and_past(measured, passes):
    if passes:
        assert park.ratio_check("x", measured, 1.0) == pytest.approx(measured)
    else:
        with pytest.raises(StudyError, match="outside"):
            park.ratio_check("x", measured, 1.0)


def test_a_zero_hand_estimate_fails():
    with pytest.raises(StudyError, match="zero"):
        park.ratio_check("x", 1.0, 0.0)


def test_hand_terms_follow_the_kit_coefficients():
    sizes = params.load_park()
    terms = park.hand_sigma(sizes, 1.2, 0.5)
    pair, mirror = sizes.devices["input_n"], sizes.devices["mirror_p"]
    assert terms["pair"] == pytest.approx(math.sqrt(2) * 3.9 / math.sqrt(pair.w * pair.l))
    assert terms["mirror"] == pytest.approx(math.sqrt(2) * 2.2 / math.sqrt(mirror.w * mirror.l) * 0.5)
    unit = park.unit_sigma(sizes.unit_w, sizes.unit_l)
    assert terms["string"] == pytest.approx(1200 * unit * math.sqrt(sizes.ratio * (1 - sizes.ratio) / sizes.units))
    assert terms["total"] == pytest.approx(math.sqrt(terms["pair"] ** 2 + terms["mirror"] ** 2 + terms["string"] ** 2))


def test_unit_sigma_of_the_sheet_alone_for_a_wide_long_unit():
    # at 100 x 100 um the width and length terms vanish beside the sheet term of 1.5 % um / 100 um
    assert park.unit_sigma(100, 100) == pytest.approx(0.00015, rel=1e-2)
    assert park.unit_sigma(0.5, 20) > park.unit_sigma(1.0, 20)


def test_the_open_loop_copy_frees_only_the_follower_gate():
    text = park.open_loop(netlist.park_gen())
    assert ".subckt park_open PARK_EN VPARK VDD VSS INN" in text
    assert "XM2 VPARK INN TAIL" in text and ".ends park_open" in text
    assert "XM1 D1 TAP TAIL" in text


def test_an_open_loop_copy_of_a_garbled_schematic_fails():
    with pytest.raises(StudyError, match="XM2"):
        park.open_loop(netlist.park_gen().replace("XM2 VPARK VPARK", "XM2 VPARK TAP"))


def test_decks_load_the_mismatch_sections_asked_for():
    deck = park.deck("t", CORNERS["ss"], "/kit/cornerMOSlv.lib", park.FOLLOWER, ["op"], (True, False))
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in deck and ".lib /kit/cornerRES.lib res_wcs\n" in deck
    assert ".temp 125" in deck and ".param vdd=1.08" in deck


# start-up and the level bench

SEQUENCER_TEXT = """module gc_sequencer #(
    parameter integer CYCLE_PS            = 20000,
    parameter integer REFRESH_INTERVAL_PS = 300000,
    parameter integer HOLDOFF             = 0,
    parameter integer START_HOLDOFF_PS    = 160000    // G_START
) (
"""


def test_sequencer_defaults_are_read(tmp_path):
    path = tmp_path / "gc_sequencer.v"
    path.write_text(SEQUENCER_TEXT)
    assert park.sequencer_defaults(path) == (20000, 160000)


def test_sequencer_defaults_of_the_rtl():
    cycle_ps, start_ps = park.sequencer_defaults()
    assert cycle_ps > 0 and start_ps >= 0


@pytest.mark.parametrize("text", [SEQUENCER_TEXT.replace("START_HOLDOFF_PS    = 160000", "START_HOLDOFF_PS = 16e4"),
                                  SEQUENCER_TEXT.replace("    parameter integer CYCLE_PS            = 20000,\n", ""),
                                  SEQUENCER_TEXT + "    parameter integer START_HOLDOFF_PS = 4\n",
                                  SEQUENCER_TEXT.replace("= 20000", "= 0"), ""],
                         ids=["garbled", "missing", "twice", "zero_cycle", "empty"])
def test_garbled_sequencer_defaults_fail(tmp_path, text):
    path = tmp_path / "gc_sequencer.v"
    path.write_text(text)
    with pytest.raises(StudyError, match="gc_sequencer.v"):
        park.sequencer_defaults(path)


def test_missing_sequencer_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        park.sequencer_defaults(tmp_path / "none.v")


@pytest.mark.parametrize("startup, passes", [(160.0, True), (160.001, False)])
def test_start_holdoff_just_inside_and_past(startup, passes):
    if passes:
        assert park.start_holdoff({"ss_0.9v": startup}, 160000) == ("ss_0.9v", startup)
    else:
        with pytest.raises(StudyError, match="G_START of 160 ns is shorter than the start-up of 160.0 ns at ss_0.9v"):
            park.start_holdoff({"ss_0.9v": startup}, 160000)


@pytest.mark.parametrize("startups", [{"tt": 80.0, "ss_0.9v": 144.0}, {"ss_0.9v": 144.0, "tt": 80.0}],
                         ids=["slowest_last", "slowest_first"])
def test_start_holdoff_takes_the_slowest_in_either_order(startups):
    assert park.start_holdoff(startups, 160000) == ("ss_0.9v", 144.0)


def test_start_holdoff_without_runs_fails():
    with pytest.raises(StudyError, match="no start-up"):
        park.start_holdoff({}, 160000)


@pytest.mark.parametrize("level, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_level_agreement_just_inside_and_past(level, passes):
    if passes:
        assert park.level_agreement({"tt": level}, {"tt": 1.0})["tt"] == pytest.approx(level - 1.0)
    else:
        with pytest.raises(StudyError, match="level bench at tt"):
            park.level_agreement({"tt": level}, {"tt": 1.0})


@pytest.mark.parametrize("level", [{"tt": 1.0, "ss": 2.5}, {"ss": 2.5, "tt": 1.0}], ids=["worst_last", "worst_first"])
def test_level_agreement_names_the_worst_in_either_order(level):
    with pytest.raises(StudyError, match="at ss is \\+0.500 mV"):
        park.level_agreement(level, {"tt": 1.0, "ss": 2.0})


@pytest.mark.parametrize("level", [{"tt": 1.0}, {}], ids=["run_missing", "none"])
def test_level_agreement_of_other_runs_fails(level):
    with pytest.raises(StudyError, match="differ"):
        park.level_agreement(level, {"tt": 1.0, "ss": 2.0} if level else {})


def test_supplies_add_the_low_supply_at_each_corner():
    runs = park.supplies()
    assert list(runs) == ["tt", "tt_0.9v", "ss", "ss_0.9v", "ff", "ff_0.9v"]
    assert runs["ss_0.9v"].vdd == 0.9 and runs["ss_0.9v"].temperature == 125 and runs["ss"].vdd == 1.08


# reservoir and steps

def test_bitline_capacitance_of_the_step_bench():
    assert park.bitline_ff(park.STEP_BENCH.read_text()) == 10.0


@pytest.mark.parametrize("text", [".param k=0.5\n", ".param cwbl=10p\n", ".param cwbl=10f\n.param cwbl=12f\n"],
                         ids=["missing", "other_unit", "twice"])
def test_bitline_capacitance_of_a_garbled_bench_fails(text):
    with pytest.raises(StudyError, match="cwbl"):
        park.bitline_ff(text)


def test_hand_steps_share_the_bitline_charge():
    # 16 x 10 fF against 1440 fF: a tenth of the bitlines' distance to the level
    one, zero = park.hand_steps(1440.0, 0.6, 1.2, 10.0, 10.0)
    assert one == pytest.approx(60.0) and zero == pytest.approx(60.0)
    one, zero = park.hand_steps(1440.0, 0.4, 1.2, 10.0, 10.0)
    assert one == pytest.approx(80.0) and zero == pytest.approx(40.0)


def test_hand_steps_take_each_bitline_capacitance_for_its_level():
    one, zero = park.hand_steps(1440.0, 0.6, 1.2, 10.0, 5.0)
    assert one == pytest.approx(60.0) and zero == pytest.approx(600 * 80 / 1520)


@pytest.mark.parametrize("vpark, one, zero", [(0.0, 10.0, 10.0), (1000.0, 0.0, 10.0), (1000.0, 10.0, -1.0)])
def test_hand_steps_of_no_capacitance_fail(vpark, one, zero):
    with pytest.raises(StudyError, match="capacitances"):
        park.hand_steps(vpark, 0.6, 1.2, one, zero)


def test_parked_bitline_holds_its_driver_at_the_data():
    one, zero = park.bitline_body(0.5, 1, 10.0), park.bitline_body(0.5, 0, 10.0)
    assert "vdin DIN 0 {vdd}" in one and "vdin DIN 0 0" in zero
    assert "vwe WE 0 0" in one and "vpark VPARK 0 {0.5 * vdd}" in one and "cwbl WBL 0 10f" in one


def test_stream_period_of_the_step_bench():
    assert park.bench_value(park.STEP_BENCH.read_text(), "period", "n") == 40.0


def test_hand_stream_is_the_mean_current_over_gm():
    # 16 x 15 fF at 0.6 V every 40 ns is 3.6 uA, over 45 uS
    assert park.hand_stream(15.0, 0.6, 1.2, 40.0, 45e-6) == pytest.approx(80.0)


@pytest.mark.parametrize("one, period, gm", [(0.0, 40.0, 45e-6), (15.0, 0.0, 45e-6), (15.0, 40.0, 0.0)])
def test_hand_stream_of_nothing_fails(one, period, gm):
    with pytest.raises(StudyError, match="stream"):
        park.hand_stream(one, 0.6, 1.2, period, gm)
