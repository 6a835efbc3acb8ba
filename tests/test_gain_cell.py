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
    wider = params.GainCell(0.3, 0.13, 0.5, 0.5, 3.6, 2, 2)
    layout = new_layout()
    tile = gc_tile(layout, wider)
    assert gate_sizes(tile.cell) == netlist_sizes(netlist.gc_tile(wider), "gc_tile") == [(0.3, 0.13), (0.5, 0.5)]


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
    # on an inner column edge: the WWL stacks of two rows and the VDD stack of four tiles, each drawn once
    edge = vias.interacting(db.Region(db.Box(2 * tile.width - 1, 0, 2 * tile.width + 1, 2 * tile.height)))
    assert edge.count() == 3
    corner = vias.interacting(db.Region(db.Box(2 * tile.width - 1, tile.height - 1, 2 * tile.width + 1, tile.height + 1)))
    assert corner.count() == 1


def test_tile_too_low_for_the_capacitor_is_refused():
    with pytest.raises(DrawError, match=r"height = 2.0 um .*storage-node comb"):
        gc_tile(new_layout(), params.load(CASES / "low_tile.toml"))


def test_read_transistor_too_wide_for_one_contact_is_refused():
    with pytest.raises(DrawError, match=r"rt_w = 0.7 um.*Cnt.b"):
        gc_tile(new_layout(), params.load(CASES / "wide_read.toml"))


def test_capacitor_fingers_stay_off_the_wordlines_and_the_neighbours(cell_params):
    layout = new_layout()
    tile = gc_tile(layout, cell_params)
    wordlines = region(tile.cell, "Metal3") & db.Region(db.Box(0, 0, tile.width, tile.rwl_y + 100))
    pitch = db.Region(db.Box(0, 0, tile.width, tile.height))
    for name in ("Metal4", "Metal5"):
        sn, vdd = tile.capacitor[name]
        # a VDD plate lies over both wordline tracks, with no SN finger above them
        assert (wordlines - vdd).is_empty(), name
        assert sn.separation_check(wordlines, 300).is_empty(), name
        # SN stays inside the pitch box, a finger's width and space from every edge
        assert (sn - pitch.sized(-300)).is_empty(), name
    sn, vdd = tile.capacitor["Metal1"]
    assert (sn & vdd).is_empty()


def test_capacitor_is_wiring_only(cell_params):
    layout = new_layout()
    tile = gc_tile(layout, cell_params)
    assert len(gate_sizes(tile.cell)) == 2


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


@pytest.mark.parametrize("rt_w, rt_l", [(0.5, 0.5), (0.3, 0.13), (0.15, 0.3)])
def test_comb_teeth_stay_narrow_enough_for_minimum_space(rt_w, rt_l):
    # a wider RT widens the tile, and the teeth must not pass the 0.39 um of rule Mn.e
    layout = new_layout()
    tile = gc_tile(layout, params.GainCell(0.15, 0.13, rt_w, rt_l, 3.6, 2, 2))
    sn, vdd = tile.capacitor["Metal4"]
    assert sn.sized(-196).is_empty()
    middle = vdd & db.Region(db.Box(300, tile.height // 2, tile.width - 300, tile.height // 2 + 1))
    assert middle.count() == 1 and middle.bbox().width() <= 390
    assert gate_sizes(tile.cell) == sorted([(0.15, 0.13), (rt_w, rt_l)])
