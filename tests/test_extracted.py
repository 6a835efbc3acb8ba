from pathlib import Path

import pytest

from arnica_cells.study.extracted import ExtractedError, capacitance, derate, expose, read

TILE = (Path(__file__).parent / "cases" / "capacitor" / "tile.spice").read_text()


def test_expose_adds_the_inner_net_as_last_port():
    assert ".subckt gc_tile WBL RBL WWL RWL VDD sn\n" in expose(TILE, "gc_tile", "sn")


@pytest.mark.parametrize("net, message", [("VDD", "already has a port VDD"), ("xr0c0_sn", "has no net xr0c0_sn")])
def test_expose_refuses(net, message):
    with pytest.raises(ExtractedError, match=message):
        expose(TILE, "gc_tile", net)


def test_expose_of_a_missing_subcircuit_fails():
    with pytest.raises(ExtractedError, match="no .subckt gc_array_16x16"):
        expose(TILE, "gc_array_16x16", "sn")


def test_derate_scales_only_plate_capacitors_of_matching_nets():
    text, count = derate(TILE, 0.5, r"sn", "VDD")
    assert count == 2
    assert "Cw1 VDD sn 2.5e-15" in text and "Cw2 sn VDD 5e-16" in text
    assert "Cw3 RBL sn 1.3e-16" in text and "Cw4 VDD WBL 2.7e-16" in text


@pytest.mark.parametrize("ratio", [0, 1.01, -0.5])
def test_derate_refuses_a_ratio_outside_zero_to_one(ratio):
    with pytest.raises(ExtractedError, match="must lie in"):
        derate(TILE, ratio, r"sn", "VDD")


def test_derate_with_nothing_to_scale_fails():
    with pytest.raises(ExtractedError, match="no capacitor joins VSS"):
        derate(TILE, 0.5, r"sn", "VSS")


def test_derate_of_a_garbled_value_fails():
    with pytest.raises(ExtractedError, match="not a plain number"):
        derate(TILE.replace("5.0e-15", "5.0f"), 0.5, r"sn", "VDD")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractedError, match="cannot read"):
        read(tmp_path / "absent.spice")


def test_capacitance_adds_both_orders_and_keeps_to_the_other_net():
    assert capacitance(TILE, "sn") == pytest.approx(6.13)
    assert capacitance(TILE, "sn", "VDD") == pytest.approx(6.0)
    assert capacitance(TILE, "sn", "RBL") == pytest.approx(0.13)


@pytest.mark.parametrize("net, other, message", [("WWL", None, "no capacitor on WWL$"),
                                                 ("sn", "WBL", "no capacitor between sn and WBL$")])
def test_capacitance_of_a_net_without_capacitors_fails(net, other, message):
    with pytest.raises(ExtractedError, match=message):
        capacitance(TILE, net, other)


def test_capacitance_with_a_garbled_value_fails():
    with pytest.raises(ExtractedError, match=r"^Cw3: value '1.3e-1x6' is not a plain number$"):
        capacitance(TILE.replace("1.3e-16", "1.3e-1x6"), "sn")


def test_capacitance_names_nets_in_any_case():
    text = "Cw1 rbl1 VSS 2e-15\nCw2 RBL1 wwl0 1e-15\n"
    assert capacitance(text, "RBL1") == pytest.approx(3.0)
    assert capacitance(text, "rbl1", "WWL0") == pytest.approx(1.0)
