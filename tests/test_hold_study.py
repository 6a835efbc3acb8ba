import pytest

from arnica_cells.study import hold
from arnica_cells.study.ngspice import CORNERS, StudyError

BENCH = "* hold\n.param vneg={vdd - 1.40}\nmeas tran a find v(xdut.xr0c15.sn) at=1n\n.end\n"

ARRAY = """.subckt gc_array_16x16 WWL0 RWL0 WBL15 RBL15 VDD VSS
X1 xr0c15_sn WWL0 WBL15 VDD sg13_lv_pmos w=0.15u l=0.13u
X2 RWL0 xr0c15_sn RBL15 VDD sg13_lv_pmos w=0.3u l=0.3u
C1 VDD xr0c15_sn 6e-15
C2 WWL0 xr0c15_sn 3e-17
.ends gc_array_16x16
"""

POINT = {"swing_v": 1.4, "park_v": 0.6, "rt_cgg_ff": 0.1, "rt_cgsol_ff": 0.08, "rt_cgdol_ff": 0.08,
         "rt_cgbov_ff": 0.006, "wt_cjs_ff": 0.13, "wt_cjd_ff": 0.10, "wt_cgsol_ff": 0.05, "wt_cgdol_ff": 0.04}


def test_compose_puts_the_corner_ahead_of_the_bench_and_flattens_the_probes():
    text = hold.compose(BENCH, CORNERS["ss"], 27, library="/kit/cornerMOSlv.lib")
    lines = text.splitlines()
    assert lines[1:6] == [".lib /kit/cornerMOSlv.lib mos_ss", ".lib /kit/cornerRES.lib res_wcs", ".temp 27",
                          ".param vdd=1.08", ".include cells.spice"]
    assert "v(xdut.xr0c15_sn)" in text and "xr0c15.sn" not in text


def test_compose_keeps_hierarchical_probes_for_a_stand_in_and_leaves_out_the_kit():
    text = hold.compose(BENCH, CORNERS["tt"], 27, library=None, flat=False)
    assert ".lib" not in text and "v(xdut.xr0c15.sn)" in text


def test_compose_refuses_a_bench_without_a_title():
    with pytest.raises(StudyError):
        hold.compose(".param a=1\n.end\n", CORNERS["tt"], 27)


def test_errors_finds_ngspice_error_lines():
    assert hold.errors("a = 1\nError: no such vector x\n") == ["Error: no such vector x"]
    assert hold.errors("a = 1\nb = 2\n") == []


def test_parse_stress_reads_the_figure_and_the_device():
    value, device = hold.parse_stress("stress_v = 1.403\nstress device: xdut.x81 sg13_lv_pmos\n", "run")
    assert value == 1.403 and device == "xdut.x81 sg13_lv_pmos"


@pytest.mark.parametrize("text", ["stress device: x\n", "stress_v = 1.4\n", "stress_v = nan\nstress device: x\n",
                                  "stress_v = 1.4\nstress_v = 1.5\nstress device: x\n", "stress_v = a\nstress device: x\n"])
def test_parse_stress_fails_on_a_missing_repeated_or_garbled_figure(text):
    with pytest.raises(StudyError):
        hold.parse_stress(text, "run")


def test_the_hand_step_takes_the_drain_side_below_the_park_level():
    figures = hold.hand_step(POINT, 0.03, 6.5, 0.3)
    c_sn = 6.5 + 0.1 + 0.08 + 0.08 + 0.006 + 0.10 + 0.04
    assert figures["wt_overlap_ff"] == 0.04
    assert figures["c_sn_ff"] == pytest.approx(c_sn)
    assert figures["step_hand_mv"] == pytest.approx(1000 * 0.07 * 1.4 / c_sn)


def test_the_hand_step_takes_the_source_side_above_the_park_level():
    figures = hold.hand_step(POINT, 0.03, 6.5, 1.2)
    assert figures["wt_overlap_ff"] == 0.05
    assert figures["c_sn_ff"] == pytest.approx(6.5 + 0.266 + 0.13 + 0.05)


def hand_rows(extracted_step, openrcx_step):
    return [{"variant": "extracted", "corner": "tt", "r0c15_step_mv": extracted_step, "step_hand_mv": 10.0},
            {"variant": "openrcx", "corner": "tt", "r0c15_step_mv": openrcx_step, "step_hand_mv": 10.0}]


def test_check_hand_passes_inside_the_limit_in_both_directions():
    deviations = hold.check_hand(hand_rows(12.99, 7.01))
    assert deviations["extracted"] == pytest.approx(0.299)
    assert deviations["openrcx"] == pytest.approx(-0.299)


@pytest.mark.parametrize("steps", [(13.01, 10.0), (10.0, 6.99), (float("nan"), 10.0)])
def test_check_hand_fails_just_past_the_limit(steps):
    with pytest.raises(StudyError):
        hold.check_hand(hand_rows(*steps))


def test_check_hand_fails_without_a_run_of_each_variant():
    with pytest.raises(StudyError):
        hold.check_hand(hand_rows(10.0, 10.0)[:1])


def judged_rows(retention, step, stress):
    rows = []
    for variant in hold.VARIANTS:
        for index, (corner, temperature) in enumerate((("ss", 27), ("ss", 125), ("ff", 27), ("ff", -55))):
            rows.append({"variant": variant, "corner": corner, "temperature": temperature,
                         "retention_us": retention[index], "sn_step_mv": step[index], "stress_v": stress[index]})
    return rows


def test_verdicts_judge_retention_at_27_c_and_the_step_at_the_corners_own_temperature():
    judged = hold.verdicts(judged_rows((60, 1, 4, 60), (200, 20, 300, 30), (1.4, 1.2, 1.3, 1.1)))
    assert judged["extracted"]["retention_us"] == (4, "ff", False)
    assert judged["extracted"]["sn_step_mv"] == (30, "ff", True)
    assert judged["extracted"]["stress_v"] == (1.4, "ss 27 C", True)


def test_verdicts_find_the_worst_in_either_order():
    judged = hold.verdicts(judged_rows((4, 60, 60, 60), (10, 20, 30, 160), (1.2, 1.51, 1.3, 1.1)))
    assert judged["openrcx"]["retention_us"] == (4, "ss", False)
    assert judged["openrcx"]["sn_step_mv"] == (160, "ff", False)
    assert judged["openrcx"]["stress_v"] == (1.51, "ss 125 C", False)


def test_verdicts_fail_without_runs():
    with pytest.raises(StudyError):
        hold.verdicts([])


def test_devices_split_the_read_and_write_transistor():
    read, write = hold.devices(ARRAY, "xr0c15_sn")
    assert read[0] == "X2" and write[0] == "X1"


def test_devices_fail_on_a_missing_transistor():
    with pytest.raises(StudyError):
        hold.devices(ARRAY.replace("X2 ", "* X2 "), "xr0c15_sn")


def test_the_operating_point_biases_the_cell_at_its_hold_levels():
    deck = hold.operating_point(BENCH, CORNERS["tt"], "/kit/lib", ARRAY, "r0c15", 0.3)
    assert "vsn xr0c15_sn 0 0.3" in deck
    assert ".param vpark={0.5 * vdd}" in deck
    assert "vwwl WWL0 0 {vdd}" in deck and "vwbl WBL15 0 {vpark}" in deck and "vrbl RBL15 0 0" in deck
    assert "xrt RWL0 xr0c15_sn RBL15 VDD sg13_lv_pmos" in deck


def test_the_operating_point_finds_rbl_in_a_netlist_of_lower_case_inner_nets():
    lower = ARRAY.replace("RWL0", "rwl0").replace("RBL15", "rbl15").replace("WWL0", "wwl0")
    deck = hold.operating_point(BENCH, CORNERS["tt"], "/kit/lib", lower, "r0c15", 0.3)
    assert "vrbl rbl15 0 0" in deck and "vrwl RWL0 0 0" in deck


def test_the_operating_point_needs_the_benchs_rails():
    with pytest.raises(StudyError):
        hold.operating_point("* hold\n.end\n", CORNERS["tt"], "/kit/lib", ARRAY, "r0c15", 0.3)


def test_load_array_derates_only_the_storage_nodes_to_vdd(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(ARRAY)
    text, scaled = hold.load_array(path, "openrcx", 0.5)
    assert scaled == 1 and "C1 VDD xr0c15_sn 3e-15" in text and "C2 WWL0 xr0c15_sn 3e-17" in text


def test_load_array_fails_on_a_missing_file_or_subcircuit(tmp_path):
    with pytest.raises(StudyError):
        hold.load_array(tmp_path / "none.spice", "extracted", 0.5)
    path = tmp_path / "array.spice"
    path.write_text(ARRAY.replace("gc_array_16x16", "other"))
    with pytest.raises(StudyError):
        hold.load_array(path, "extracted", 0.5)
