import klayout.db as db
import pytest

from arnica_cells import netlist
from arnica_cells.devices import DrawError
from arnica_cells.gaincell import params
from arnica_cells.gaincell.params import Device
from arnica_cells.gaincell.periphery import column_frame, rbl_sense
from arnica_cells.gaincell.tile import gc_tile
from arnica_cells.tech import DBU_UM, LAYERS, rule

from layout_tools import gate_sizes, netlist_sizes, region

PORTS = ["RBL", "RBL_DIS", "DOUT", "VDD", "VSS"]
DOUBLED = {"discharge_n": (2.0, 0.13, 1), "sense_p": (0.3, 1.0, 1), "sense_n": (2.0, 0.13, 1),
           "buffer_p": (1.2, 0.13, 1), "buffer_n": (0.6, 0.13, 1), "out_p": (2.0, 0.13, 1), "out_n": (1.0, 0.13, 1)}
MORE_FINGERS = {"discharge_n": (2.0, 0.13, 4), "sense_p": (0.6, 1.0, 2), "sense_n": (0.9, 0.13, 3),
                "buffer_p": (1.2, 0.13, 4), "buffer_n": (0.6, 0.13, 3), "out_p": (1.0, 0.13, 5),
                "out_n": (1.0, 0.13, 4)}


def draw(changes=()):
    layout = db.Layout()
    layout.dbu = DBU_UM
    frame = column_frame(gc_tile(layout, params.load()))
    devices = dict(params.load_periphery()["rbl_sense"])
    devices.update({name: Device(*size) for name, size in dict(changes).items()})
    # The layout goes along, since the cell dies with it
    return frame, devices, rbl_sense.draw(layout, devices, frame), layout


@pytest.fixture(scope="module")
def drawn():
    return draw()


def test_cell_fills_its_frame(drawn):
    frame, _, cell, _ = drawn
    assert cell.cell.name == "rbl_sense"
    assert cell.width == frame.width
    assert cell.height % 5 == 0
    assert cell.cell.bbox() == db.Box(0, 0, frame.width, cell.height)


def test_ports_are_pinned_where_the_frame_puts_them(drawn):
    frame, _, cell, _ = drawn
    assert list(cell.ports) == PORTS
    half = rule("Mn.a") // 2
    top = cell.height
    assert cell.ports["RBL"] == ("Metal2", db.Box(frame.rbl_x - half, top - 2 * half, frame.rbl_x + half, top))
    assert cell.ports["DOUT"] == ("Metal2", db.Box(frame.wbl_x - half, 0, frame.wbl_x + half, 2 * half))
    metal, line = cell.ports["RBL_DIS"]
    assert metal == "Metal3" and (line.left, line.right, line.height()) == (0, frame.width, rule("Mn.a"))
    for supply in ("VDD", "VSS"):
        metal, rail = cell.ports[supply]
        assert metal == "Metal1" and (rail.left, rail.right) == (0, frame.width) and rail.height() >= 300

    # Each pin carries its label, on the pin's own metal
    layout = cell.cell.layout()
    for port, (metal, shape) in cell.ports.items():
        texts = db.Texts(cell.cell.begin_shapes_rec(layout.layer(*LAYERS[f"{metal}.text"])))
        assert any(text.string == port and shape.contains(text.position()) for text in texts.each())
        assert not region(cell.cell, f"{metal}.pin").interacting(db.Region(shape)).is_empty()


def test_no_metal4_or_metal5(drawn):
    _, _, cell, _ = drawn
    assert region(cell.cell, "Metal4").is_empty() and region(cell.cell, "Metal5").is_empty()


@pytest.mark.parametrize("changes", [(), DOUBLED, MORE_FINGERS], ids=["toml", "doubled", "more_fingers"])
def test_gates_are_the_schematic_sizes(changes):
    frame, devices, cell, _ = draw(changes)
    text = netlist.leaf("rbl_sense", netlist.device_values(devices))
    if not changes:
        text = netlist.periphery_cell("rbl_sense")
    assert gate_sizes(cell.cell) == netlist_sizes(text, "rbl_sense")
    assert cell.width == frame.width


def test_sense_p_is_a_dogbone(drawn):
    _, devices, cell, _ = drawn
    pad = rule("Cnt.a") + 2 * rule("Cnt.c")
    assert round(devices["sense_p"].w * 1000) < pad
    activ, poly = region(cell.cell, "Activ"), region(cell.cell, "GatPoly")
    gates = [gate for gate in (activ & poly).each_merged()
             if sorted((gate.bbox().width(), gate.bbox().height())) == [150, 1000]]
    assert len(gates) == 1

    # The diffusion widens to a contact pad at both ends of the channel
    diffusion = activ.interacting(db.Region(gates[0])).bbox()
    assert min(diffusion.width(), diffusion.height()) == pad


def test_a_finger_just_too_wide_for_the_column_is_refused():
    draw({"out_p": (1.95, 0.13, 2)})
    with pytest.raises(DrawError, match=r"out_p: w / fingers = 1\.96 / 2 .*NW\.c"):
        draw({"out_p": (1.96, 0.13, 2)})
