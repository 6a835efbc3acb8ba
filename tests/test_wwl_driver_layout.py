import klayout.db as db
import pytest

from arnica_cells import netlist
from arnica_cells.build import new_layout
from arnica_cells.devices import DrawError
from arnica_cells.gaincell import params
from arnica_cells.gaincell.params import Device
from arnica_cells.gaincell.periphery import TRACK, row_frame, wwl_driver
from arnica_cells.gaincell.tile import gc_tile
from arnica_cells.tech import LAYERS, rule

from layout_tools import gate_sizes, netlist_sizes, region

SIZES = params.load_periphery()["wwl_driver"]
DOUBLED = {name: Device(size.w * 2, size.l, size.fingers * 2) for name, size in SIZES.items()}
PORTS = ["WWL_EN", "WWL", "VDD", "VSS", "VNEG"]


@pytest.fixture
def layout():
    return new_layout()


def draw(layout, devices=SIZES):
    frame = row_frame(gc_tile(layout, params.load(params.DEFAULT)))
    return wwl_driver.draw(layout, devices, frame), frame


def test_cell_stays_in_its_row_frame(layout):
    drawn, frame = draw(layout)
    assert drawn.cell.name == "wwl_driver"
    assert drawn.height == frame.height and drawn.width % 5 == 0
    assert drawn.cell.bbox().inside(db.Box(0, 0, drawn.width, drawn.height))


def test_metal3_leaves_the_rwl_en_track_and_the_upper_half_free(layout):
    drawn, frame = draw(layout)
    free_from = min(frame.rwl_en_y - TRACK // 2 - rule("Mn.b"), frame.half_metal3)
    upper = db.Region(db.Box(0, free_from + 1, drawn.width, drawn.height))
    assert (region(drawn.cell, "Metal3") & upper).is_empty()
    assert region(drawn.cell, "Metal4").is_empty() and region(drawn.cell, "Metal5").is_empty()


@pytest.mark.parametrize("port", PORTS)
def test_port_is_pinned_where_the_frame_puts_it(layout, port):
    drawn, frame = draw(layout)
    assert list(drawn.ports) == PORTS
    metal, shape = drawn.ports[port]
    if port == "WWL_EN":
        assert metal == "Metal3" and shape.left == 0 and shape.center().y == frame.wwl_en_y
    elif port == "WWL":
        assert metal == "Metal3" and shape.right == drawn.width and shape.center().y == frame.wwl_y
    else:
        assert metal == "Metal2" and shape.bottom == 0 and shape.top == drawn.height and shape.width() >= 400
    if metal == "Metal3":
        assert shape.height() == TRACK
    assert (db.Region(shape) - region(drawn.cell, metal)).is_empty()
    labels = db.Texts(drawn.cell.begin_shapes_rec(drawn.cell.layout().layer(*LAYERS[f"{metal}.text"])))
    assert port in [text.string for text in labels.each()]


def test_gates_match_the_schematic(layout):
    drawn, _ = draw(layout)
    assert gate_sizes(drawn.cell) == netlist_sizes(netlist.periphery_cell("wwl_driver"), "wwl_driver")


def test_doubled_sizes_grow_the_width_only(layout):
    drawn, frame = draw(layout, DOUBLED)
    schematic = netlist.leaf("wwl_driver", netlist.device_values(DOUBLED))
    assert gate_sizes(drawn.cell) == netlist_sizes(schematic, "wwl_driver")
    assert drawn.height == frame.height and drawn.width > draw(new_layout())[0].width


def test_widest_out_n_finger_is_drawn_and_just_wider_is_refused(layout):
    draw(layout, {**SIZES, "out_n": Device(1.025, 0.13, 1)})
    with pytest.raises(DrawError, match=r"out_n w / fingers = 1\.03 / 1.*nmosi\.b"):
        draw(new_layout(), {**SIZES, "out_n": Device(1.03, 0.13, 1)})
