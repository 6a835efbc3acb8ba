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
