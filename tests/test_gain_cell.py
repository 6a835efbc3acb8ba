import re
from pathlib import Path

import klayout.db as db
import pytest

from arnica_cells import netlist
from arnica_cells.devices import DrawError
from arnica_cells.gaincell import params
from arnica_cells.gaincell.array import gc_matrix
from arnica_cells.gaincell.tile import gc_tile

from layout_tools import gate_sizes, netlist_sizes, region

CASES = Path(__file__).parent / "cases" / "params"


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.fixture(scope="module")
def cell_params():
    return params.load()


def test_tile_layout_and_netlist_carry_the_same_sizes(cell_params):
    layout = new_layout()
    tile = gc_tile(layout, cell_params)
    drawn = gate_sizes(tile.cell)
    written = netlist_sizes(netlist.gc_tile(cell_params), "gc_tile")
    assert drawn == written
    assert sorted([(cell_params.wt_w, cell_params.wt_l), (cell_params.rt_w, cell_params.rt_l)]) == drawn


def test_changed_sizes_reach_both_views(cell_params):
    wider = params.GainCell(0.3, 0.13, 0.5, 3.0, 2, 2)
    layout = new_layout()
    tile = gc_tile(layout, wider)
    assert gate_sizes(tile.cell) == netlist_sizes(netlist.gc_tile(wider), "gc_tile") == [(0.3, 0.13), (0.5, 3.0)]


def test_matrix_holds_one_tile_per_bit(cell_params):
    layout = new_layout()
    matrix = gc_matrix(layout, cell_params)
    bits = cell_params.rows * cell_params.columns
    assert gate_sizes(matrix.cell) == sorted(gate_sizes(matrix.tile.cell) * bits)
    text = netlist.gc_array(cell_params)
    assert len(re.findall(r"^Xr\d+c\d+ .* gc_tile$", text, re.M)) == bits
    assert set(matrix.ports) == set(netlist.array_ports(cell_params))


def test_matrix_ports_lie_on_their_metal(cell_params):
    layout = new_layout()
    matrix = gc_matrix(layout, cell_params)
    for port, (metal, pin) in matrix.ports.items():
        assert (db.Region(pin) - region(matrix.cell, metal)).is_empty(), port


def test_mirrored_neighbours_share_the_edge_stacks(cell_params):
    layout = new_layout()
    matrix = gc_matrix(layout, cell_params)
    tile = matrix.tile
    vias = region(matrix.cell, "Via1")
    # two tiles meet on each inner column edge, and each stack there is drawn once
    wwl_stacks = vias.interacting(db.Region(db.Box(2 * tile.width - 1, 0, 2 * tile.width + 1, 2 * tile.height)))
    assert wwl_stacks.count() == 2


def test_too_short_read_transistor_is_refused():
    with pytest.raises(DrawError, match="rt_l"):
        gc_tile(new_layout(), params.load(CASES / "short_read.toml"))


def test_odd_row_count_is_refused():
    with pytest.raises(DrawError, match="rows = 15"):
        gc_matrix(new_layout(), params.load(CASES / "odd_rows.toml"))


def test_missing_parameter_file_fails_clearly(tmp_path):
    with pytest.raises(params.ParameterError, match="cannot read"):
        params.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("case, message", [
    ("garbled.toml", "not valid TOML"),
    ("missing_read.toml", r"\[read_transistor\] is missing"),
    ("text_width.toml", "is not a number"),
])
def test_garbled_parameter_file_fails_clearly(case, message):
    with pytest.raises(params.ParameterError, match=message):
        params.load(CASES / case)


def test_leaf_without_a_value_fails(tmp_path):
    (tmp_path / "gc_tile.spice").write_text(".subckt gc_tile A\nX1 A A A A sg13_lv_pmos w={wt_w} l={wt_l}\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="wt_l"):
        netlist.leaf("gc_tile", {"wt_w": "0.15u"}, cells=tmp_path)


def test_missing_leaf_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.leaf("gc_tile", {}, cells=tmp_path)
