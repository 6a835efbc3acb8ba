from pathlib import Path

import pytest

from arnica_cells.study import cell
from arnica_cells.study.cell import Job, StudyError, check_hand, hand, load_tile, parse, render, verdicts

CASES = Path(__file__).parent / "cases" / "cell"


def read(name):
    return (CASES / name).read_text()


def row(corner, c_sn1, c_sn0, alpha1, variant="extracted", alpha1_hand=0.04):
    return {"corner": corner, "variant": variant, "c_sn1_ff": c_sn1, "c_sn0_ff": c_sn0, "alpha1": alpha1,
            "alpha1_hand": alpha1_hand}


@pytest.fixture
def tile():
    return load_tile(CASES / "tile.spice", "extracted", 0.5)


# log parsing

def test_good_log():
    figures = parse(read("good.txt"), "tt_extracted")
    assert figures == {
        "sn1_v": 1.20338,
        "sn0_v": 0.0304941,
        "c_sn1_ff": 6.94626,
        "c_sn0_ff": 6.89829,
        "c_sn0_step_ff": 6.89834,
        "alpha1": 0.0200967,
        "alpha0": 0.0550041,
        "rt_cgg_ff": 0.138102,
        "rt_cgs_ff": 7.70833e-06,
        "rt_cgd_ff": 7.70833e-06,
        "rt_cgsol_ff": 0.084664,
        "rt_cgdol_ff": 0.084664,
        "rt_cgbov_ff": 0.0056818,
        "wt_cjs_ff": 0.132475,
        "wt_cjd_ff": 0.110084,
        "wt_cgsol_ff": 0.0503015,
        "wt_cgdol_ff": 0.0457594,
    }


def test_charge_step_half_the_ac_capacitance_fails():
    text = read("good.txt").replace("c_sn0_step_ff = 6.89834", "c_sn0_step_ff = 2.01706")
    with pytest.raises(StudyError, match=r"C_SN\('0'\) is 6.89829 fF by AC but 2.01706 fF"):
        parse(text, "tt_extracted")


@pytest.mark.parametrize("step, agrees", [(6.89829 * 1.049, True), (6.89829 * 1.051, False), (6.89829 * 0.951, True),
                                          (6.89829 * 0.949, False)])
def test_charge_step_limit(step, agrees):
    text = read("good.txt").replace("c_sn0_step_ff = 6.89834", f"c_sn0_step_ff = {step:.6g}")
    if agrees:
        parse(text, "tt_extracted")
    else:
        with pytest.raises(StudyError, match="from the charge of a step"):
            parse(text, "tt_extracted")


def test_operating_point_quantity_unknown_to_the_model_fails():
    with pytest.raises(StudyError, match=r"^tt_extracted: rt_cgbov_ff = '' is not a number$"):
        parse(read("missing_quantity.txt"), "tt_extracted")


# tile netlist

def test_tile_as_extracted(tile):
    assert tile.ports == ("wbl", "rbl", "wwl", "rwl", "vdd", "sn")
    assert (tile.read_transistor, tile.write_transistor, tile.rwl_side) == ("x0", "x1", "d")
    assert tile.wiring_rwl_ff == pytest.approx(0.03)
    assert tile.wiring_sn_ff == pytest.approx(2.88)
    assert tile.scaled == 0
    assert ".subckt gc_tile WBL RBL WWL RWL VDD sn\n" in tile.text


def test_openrcx_scales_only_sn_to_vdd(tile):
    scaled = load_tile(CASES / "tile.spice", "openrcx", 0.5)
    assert scaled.scaled == 2
    assert scaled.wiring_sn_ff == pytest.approx(2.88 - 1.25)
    assert scaled.wiring_rwl_ff == pytest.approx(0.03)
    assert "Cw2 VDD sn 7.5e-16" in scaled.text
    assert "Cw7 VDD untied_substrate 3e-18" in scaled.text


@pytest.mark.parametrize("variant, message", [("extracted", "has no net sn"),
                                              ("openrcx", "no capacitor joins VDD to a net matching 'sn'")])
def test_netlist_without_sn_fails(variant, message):
    with pytest.raises(StudyError, match=message):
        load_tile(CASES / "no_sn.spice", variant, 0.5)


def test_write_transistor_off_wbl_fails(tmp_path):
    path = tmp_path / "gc_tile.spice"
    path.write_text(read("tile.spice").replace("X1 sn WWL WBL", "X1 sn WWL RBL"))
    with pytest.raises(StudyError, match="X1: the write transistor joins sn to RBL, not WBL"):
        load_tile(path, "extracted", 0.5)


# hand value of alpha('1')

def test_hand_value(tile):
    figures = parse(read("good.txt"), "tt_extracted")
    value = hand(figures, tile)
    assert value["rt_gate_rwl_ff"] == pytest.approx(7.70833e-06 + 0.084664)
    assert value["rt_gate_ff"] == pytest.approx(0.138102 + 2 * 0.084664 + 0.0056818)
    assert value["wt_sn_ff"] == pytest.approx(0.132475 + 0.0503015)
    assert value["alpha1_hand"] == pytest.approx((0.03 + 0.08467170833) / (2.88 + 0.3131118 + 0.1827765))


def test_hand_value_follows_rt_side_on_rwl(tmp_path):
    path = tmp_path / "gc_tile.spice"
    path.write_text(read("tile.spice").replace("X0 RWL sn RBL", "X0 RBL sn RWL"))
    flipped = load_tile(path, "extracted", 0.5)
    figures = dict(parse(read("good.txt"), "tt_extracted"), rt_cgs_ff=0.01, rt_cgsol_ff=0.2)
    assert flipped.rwl_side == "s"
    assert hand(figures, flipped)["rt_gate_rwl_ff"] == pytest.approx(0.21)


@pytest.mark.parametrize("ratio, agrees", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_hand_comparison_limit(ratio, agrees):
    rows = [row("tt", 3.0, 2.6, 0.04 * ratio, alpha1_hand=0.04), row("tt", 3.0, 2.6, 0.04, "openrcx")]
    if agrees:
        assert check_hand(rows) == {"extracted": pytest.approx(ratio - 1), "openrcx": 0}
    else:
        with pytest.raises(StudyError, match=r"^tt_extracted: alpha\('1'\) is \S+ measured but 0.04 by hand$"):
            check_hand(rows)


def test_hand_comparison_is_made_at_tt_only():
    check_hand([row("tt", 3.0, 2.6, 0.04), row("ss", 3.0, 2.6, 0.08)])
    with pytest.raises(StudyError, match="no tt row"):
        check_hand([row("ss", 3.0, 2.6, 0.04)])


# verdicts

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("levels, where", [
    ([(3.0, 2.6), (2.7, 2.45)], "ff '0'"),
    ([(2.45, 2.6), (2.7, 2.8)], "tt '1'"),
])
def test_worst_c_sn_in_either_order(order, levels, where):
    rows = [row(corner, *pair, 0.04) for corner, pair in zip(("tt", "ff"), levels)][::order]
    variant = verdicts(rows)["extracted"]
    assert variant["c_sn_ff"] == 2.45
    assert variant["c_sn_at"] == where
    assert not variant["meets_c_sn"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_alpha_in_either_order(order):
    rows = [row("ss", 3.0, 2.6, 0.041), row("ff", 3.0, 2.6, 0.055)][::order]
    variant = verdicts(rows)["extracted"]
    assert (variant["alpha1"], variant["alpha1_at"]) == (0.055, "ff")
    assert not variant["meets_alpha"]


def test_variants_are_judged_separately():
    rows = [row("tt", 3.0, 2.6, 0.04), row("tt", 2.6, 2.4, 0.051, "openrcx")]
    variants = verdicts(rows)
    assert variants["extracted"]["meets_c_sn"] and variants["extracted"]["meets_alpha"]
    assert not variants["openrcx"]["meets_c_sn"] and not variants["openrcx"]["meets_alpha"]


@pytest.mark.parametrize("c_sn, alpha, meets_c_sn, meets_alpha", [
    (2.5, 0.05, True, True),
    (2.49, 0.04, False, True),
    (3.0, 0.0501, True, False),
])
def test_limits(c_sn, alpha, meets_c_sn, meets_alpha):
    variant = verdicts([row("tt", 3.5, c_sn, alpha)])["extracted"]
    assert variant["meets_c_sn"] is meets_c_sn
    assert variant["meets_alpha"] is meets_alpha


# deck and runs

def test_deck_names_the_tile(tile):
    text = render(Job("ss", "openrcx"), cell.DECK.read_text(), tile)
    lines = text.splitlines()
    assert ".include gc_tile.spice" in lines
    assert "xtile wbl rbl wwl rwl vdd sn gc_tile" in lines
    assert "let rt_cgg_ff = @n.xc1.xtile.x0.nsg13_lv_pmos[cgg] * 1e15" in lines
    assert "let wt_cjs_ff = @n.xc1.xtile.x1.nsg13_lv_pmos[cjs] * 1e15" in lines
    assert "<" not in text.replace("<=", "")


def test_deck_follows_netlist_port_order(tmp_path):
    path = tmp_path / "gc_tile.spice"
    path.write_text(read("tile.spice").replace("gc_tile WBL RBL WWL RWL VDD", "gc_tile VDD RWL WWL RBL WBL"))
    text = render(Job("tt", "extracted"), cell.DECK.read_text(), load_tile(path, "extracted", 0.5))
    assert "xtile vdd rwl wwl rbl wbl sn gc_tile" in text.splitlines()


def test_job_list():
    assert len(cell.JOBS) == 6
    assert {(job.corner, job.variant) for job in cell.JOBS} == {
        (corner, variant) for corner in ("tt", "ss", "ff") for variant in ("extracted", "openrcx")}
    assert len({job.name for job in cell.JOBS}) == 6
