"""Frame, pins and gate sizes of the rwl_driver layout."""

import dataclasses

import klayout.db as db
import pytest

from arnica_cells import netlist
from arnica_cells.devices import DrawError
from arnica_cells.gaincell import params
from arnica_cells.gaincell.periphery import TRACK, row_frame, rwl_driver
from arnica_cells.gaincell.tile import gc_tile
from arnica_cells.tech import DBU_UM, rule

from layout_tools import gate_sizes, netlist_sizes, region


def draw(devices=None):
    layout = db.Layout()
    layout.dbu = DBU_UM
    frame = row_frame(gc_tile(layout, params.load()))
    return rwl_driver.draw(layout, devices or params.load_periphery()["rwl_driver"], frame), frame, layout


@pytest.fixture(scope="module")
def drawn():
    # The layout is kept with the cell, which is lost once its layout is collected
    return draw()


def test_frame(drawn):
    result, frame, _ = drawn
    cell = result.cell
    assert cell.name == "rwl_driver"
    assert result.height == frame.height and result.width % 5 == 0
    assert db.Box(0, 0, result.width, frame.height) + cell.bbox() == db.Box(0, 0, result.width, frame.height)


def test_pins(drawn):
    result, frame, _ = drawn
    assert list(result.ports) == ["RWL_EN", "RWL", "VDD", "VSS"]
    metal, rwl_en = result.ports["RWL_EN"]
    assert metal == "Metal3" and rwl_en.left == 0
    assert (rwl_en.bottom, rwl_en.top) == (frame.rwl_en_y - TRACK // 2, frame.rwl_en_y + TRACK // 2)
    metal, rwl = result.ports["RWL"]
    assert metal == "Metal3" and rwl.right == result.width and rwl.center().y == frame.rwl_y
    for port in ("VDD", "VSS"):
        metal, strip = result.ports[port]
        assert metal == "Metal2" and (strip.bottom, strip.top) == (0, frame.height) and strip.width() >= 400
    texts = {text.string for text in db.Texts(result.cell.begin_shapes_rec(result.cell.layout().layer(30, 25)))}
    assert texts == {"RWL_EN", "RWL"}


def test_metal3_keeps_the_other_tracks_free(drawn):
    result, frame, _ = drawn
    metal3 = region(result.cell, "Metal3")
    clear = TRACK // 2 + rule("Mn.b")
    assert (metal3 & db.Region(db.Box(0, frame.wwl_y - clear + 1, result.width, frame.wwl_y + clear - 1))).is_empty()
    assert metal3.bbox().top <= frame.half_metal3
    assert region(result.cell, "Metal4").is_empty() and region(result.cell, "Metal5").is_empty()


def test_gate_sizes_match_the_schematic(drawn):
    expected = netlist_sizes(netlist.periphery_cell("rwl_driver"), "rwl_driver")
    assert gate_sizes(drawn[0].cell) == expected


def test_a_finger_too_wide_for_the_row():
    devices = dict(params.load_periphery()["rwl_driver"])
    # 2.575 um per finger is one grid step past what fits under the row's top edge
    devices["second_p"] = dataclasses.replace(devices["second_p"], w=4 * 2.575)
    with pytest.raises(DrawError, match=r"second_p w / fingers.*rule Mn\.e"):
        draw(devices)
