from pathlib import Path

import pytest

from arnica_cells.gaincell import params
from arnica_cells.study import capacitor
from arnica_cells.study.capacitor import CapacitorError, estimate, sn_to_vdd
from arnica_cells.study.extracted import ExtractedError

CASES = Path(__file__).parent / "cases" / "capacitor"


def test_both_orders_of_the_plate_capacitor_add_up():
    assert sn_to_vdd((CASES / "tile.spice").read_text()) == pytest.approx(6.0)


def test_no_plate_capacitor_fails():
    with pytest.raises(CapacitorError, match="no capacitor between sn and VDD"):
        sn_to_vdd((CASES / "no_plate.spice").read_text())


def test_garbled_value_fails():
    with pytest.raises(CapacitorError, match="'1.0f0' is not a plain number"):
        sn_to_vdd((CASES / "garbled.spice").read_text())


def test_derating_of_the_drawn_tile():
    figures = estimate(CASES / "tile.spice", params.load())
    assert figures["magic_lateral_ff"] < 6.0
    # the tables give about half of Magic's coupling at minimum spacing, and none on Metal1
    layers = figures["layers"]
    for name in ("Metal4", "Metal5"):
        assert 0.45 < layers[name]["openrcx_ff"] / layers[name]["magic_ff"] < 0.55
    assert layers["Metal1"]["openrcx_ff"] == 0
    assert figures["openrcx_ff"] == pytest.approx(6.0 - figures["magic_lateral_ff"] + figures["openrcx_lateral_ff"])
    assert figures["ratio"] == pytest.approx(figures["openrcx_ff"] / 6.0)


def test_netlist_smaller_than_the_drawn_fingers_fails():
    with pytest.raises(CapacitorError, match="not of this tile"):
        estimate(CASES / "small.spice", params.load())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractedError, match="signoff extract"):
        estimate(tmp_path / "absent.spice", params.load())


def test_command_fails_without_a_netlist(tmp_path, capsys):
    assert capacitor.main(["--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "cannot read the extracted netlist" in capsys.readouterr().err
