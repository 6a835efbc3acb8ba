"""Layout checks of wbl_driver against its frame and schematic."""

import dataclasses

import klayout.db as db
import pytest

from arnica_cells import netlist
from arnica_cells.build import new_layout
from arnica_cells.devices import DrawError
from arnica_cells.gaincell import params
from arnica_cells.gaincell.periphery import column_frame, wbl_driver
from arnica_cells.gaincell.tile import gc_tile
from arnica_cells.tech import rule
from layout_tools import gate_sizes, netlist_sizes

# A cell dies with its layout, so the layouts are kept here
LAYOUTS = []
HALF = rule("Mn.a") // 2


def draw(devices=None):
    layout = new_layout()
    LAYOUTS.append(layout)
    frame = column_frame(gc_tile(layout, params.load()))
    return wbl_driver.draw(layout, devices or params.load_periphery()["wbl_driver"], frame), frame


def resized(key, **change):
    devices = dict(params.load_periphery()["wbl_driver"])
    devices[key] = dataclasses.replace(devices[key], **change)
    return devices


def test_frame():
    drawn, frame = draw()
    assert drawn.cell.name == "wbl_driver"
    assert drawn.width == frame.width and drawn.height % 5 == 0
    assert (db.Box(0, 0, drawn.width, drawn.height) + drawn.cell.bbox()) == db.Box(0, 0, drawn.width, drawn.height)


def test_pins():
    drawn, frame = draw()
    metal, wbl = drawn.ports["WBL"]
    assert metal == "Metal2" and (wbl.left, wbl.right, wbl.bottom) == (frame.wbl_x - HALF, frame.wbl_x + HALF, 0)
    metal, din = drawn.ports["DIN"]
    assert metal == "Metal2" and (din.left, din.right, din.top) == (frame.rbl_x - HALF, frame.rbl_x + HALF, drawn.height)
    for port, layer in (("WE", "Metal3"), ("VPARK", "Metal3"), ("VDD", "Metal1"), ("VSS", "Metal1")):
        metal, shape = drawn.ports[port]
        assert metal == layer and (shape.left, shape.right) == (0, drawn.width)
    assert drawn.ports["WE"][1].height() == drawn.ports["VPARK"][1].height() == rule("Mn.a")
    assert min(drawn.ports[port][1].height() for port in ("VDD", "VSS")) >= 300


def test_gate_sizes():
    drawn, _ = draw()
    assert gate_sizes(drawn.cell) == netlist_sizes(netlist.periphery_cell("wbl_driver"), "wbl_driver")


def test_longer_channel_grows_taller():
    drawn, _ = draw(resized("drive_n", l=0.2))
    assert drawn.height > draw()[0].height


def test_twice_the_widths_on_more_fingers():
    devices = {key: dataclasses.replace(size, w=round(2 * size.w, 3), fingers=2)
               for key, size in params.load_periphery()["wbl_driver"].items()}
    devices["drive_p"] = dataclasses.replace(devices["drive_p"], fingers=4)
    drawn, _ = draw(devices)
    schematic = netlist.leaf("wbl_driver", netlist.device_values(devices))
    assert gate_sizes(drawn.cell) == netlist_sizes(schematic, "wbl_driver")


def test_too_wide():
    # A drive_p finger has 1.01 um between the NWell margin on the left edge and the gate pads
    draw(resized("drive_p", w=1.01))
    with pytest.raises(DrawError, match=r"drive_p w / fingers = 1.015 / 1 um.*NW\.c"):
        draw(resized("drive_p", w=1.015))


def test_finger_beside_supply_line():
    # On two fingers XPT1 puts a PT diffusion beside the VDD line, so its contacts keep M1.b from it
    draw(resized("drive_p", w=1.95, fingers=2))
    with pytest.raises(DrawError, match=r"drive_p w / fingers = 1.96 / 2 um.*M1\.b"):
        draw(resized("drive_p", w=1.96, fingers=2))
