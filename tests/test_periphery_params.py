import re
from pathlib import Path

import pytest

from arnica_cells import netlist
from arnica_cells.gaincell import params

from layout_tools import netlist_sizes

CASES = Path(__file__).parent / "cases" / "periphery"


def test_every_cell_renders_with_its_sizes():
    devices = params.load_periphery()
    for cell in params.PERIPHERY_CELLS:
        source = (netlist.CELLS / f"{cell}.spice").read_text()
        expected = []
        for name in re.findall(r"w=\{(\w+)_w\}", source):
            device = devices[cell][name]
            expected += [(round(device.w / device.fingers, 3), device.l)] * device.fingers
        text = netlist.periphery_cell(cell)
        assert "{" not in text
        assert netlist_sizes(text, cell) == sorted(expected)


def test_more_fingers_reach_the_netlist():
    text = netlist.periphery_cell("rwl_driver", CASES / "four_fingers.toml")
    assert netlist_sizes(text, "rwl_driver").count((0.75, 0.13)) == 4


@pytest.mark.parametrize("case, words", [
    ("off_grid", "5 nm drawing grid"),
    ("missing_device", "must hold exactly"),
    ("zero_fingers", "whole number"),
    ("zero_width", "positive number"),
    ("unknown_cell", "unknown tables"),
    ("garbled", "not valid TOML"),
    ("absent", "cannot read"),
])
def test_bad_parameter_files_are_refused(case, words):
    with pytest.raises(params.ParameterError, match=words):
        params.load_periphery(CASES / f"{case}.toml")
