import klayout.db as db
import pytest

from arnica_cells import netlist
from arnica_cells.build import new_layout
from arnica_cells.devices import DrawError
from arnica_cells.gaincell import params
from arnica_cells.gaincell.block import gc_array
from arnica_cells.gaincell.periphery import Drawn, rwl_driver
from arnica_cells.tech import LAYERS

from layout_tools import gate_sizes, netlist_sizes, region


@pytest.fixture(scope="module")
def block():
    layout = new_layout()
    yield gc_array(layout, params.load(), params.load_periphery(), params.load_park())


def test_every_port_of_the_schematic_is_pinned_on_drawn_metal(block):
    cell_params = params.load()
    assert sorted(block.ports) == sorted(netlist.array_ports(cell_params))
    layout = block.cell.layout()
    for port, (metal, shape) in block.ports.items():
        own = db.Region(block.cell.shapes(layout.layer(*LAYERS[metal])))
        assert (db.Region(shape) - own).is_empty(), port
    labels = db.Texts()
    for metal in ("Metal1", "Metal2", "Metal3"):
        labels += db.Texts(block.cell.shapes(layout.layer(*LAYERS[f"{metal}.text"])))
    assert sorted(text.string for text in labels.each()) == sorted(block.ports)


def test_one_driver_pair_a_row_and_one_write_driver_and_sense_path_a_column(block):
    counts = {}
    for instance in block.cell.each_inst():
        name = instance.cell.name
        counts[name] = counts.get(name, 0) + 1
    assert counts == {"gc_matrix_16x16": 1, "wwl_driver": 16, "rwl_driver": 16, "wbl_driver": 16, "rbl_sense": 16,
                      "park_gen": 1}


def test_gate_sizes_equal_the_schematic(block):
    text = netlist.gc_array(params.load())
    expected = []
    for name in netlist.PERIPHERY_CELLS:
        expected += netlist_sizes(text, name) * 16
    expected += netlist_sizes(text, "gc_tile") * 256
    expected += netlist_sizes(text, "park_gen")
    assert gate_sizes(block.cell) == sorted(expected)


def test_park_en_is_pinned_at_the_left_edge_and_park_gen_stands_above_all(block):
    metal, shape = block.ports["PARK_EN"]
    assert metal == "Metal3"
    assert shape.left == block.ports["WWL_EN0"][1].left
    instances = list(block.cell.each_inst())
    park = [instance for instance in instances if instance.cell.name == "park_gen"]
    assert len(park) == 1
    assert park[0].trans.is_mirror() and park[0].trans.rot == db.Trans.M90.rot
    others = [instance.bbox().top for instance in instances if instance.cell.name != "park_gen"]
    assert park[0].bbox().bottom > max(others)


def test_row_cells_abut_in_the_tiles_rows(block):
    tile_height = block.matrix.tile.height
    for name in ("wwl_driver", "rwl_driver"):
        ys = sorted(inst.bbox().bottom for inst in block.cell.each_inst() if inst.cell.name == name)
        assert ys == [row * tile_height for row in range(16)]
    nbl = region(block.cell, "nBuLay")
    assert nbl.merged().count() == 1 and nbl.bbox().height() == 16 * tile_height


def test_a_row_cell_of_the_wrong_height_is_refused(monkeypatch):
    original = rwl_driver.draw

    def short(layout, devices, frame):
        drawn = original(layout, devices, frame)
        return Drawn(drawn.cell, drawn.width, drawn.height - 5, drawn.ports)

    monkeypatch.setattr(rwl_driver, "draw", short)
    with pytest.raises(DrawError, match="rwl_driver is 3595 nm high"):
        gc_array(new_layout(), params.load(), params.load_periphery(), params.load_park())
