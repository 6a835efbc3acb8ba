import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from arnica_cells import netlist
from arnica_cells.devices import DrawError
from arnica_cells.gaincell import params
from arnica_cells.gaincell.array import gc_matrix
from arnica_cells.gaincell.tile import gc_tile
from arnica_cells.tech import rule

from layout_tools import flat_shapes, gate_sizes, netlist_sizes, region

CASES = Path(__file__).parent / "cases" / "params"
TILE_CASES = Path(__file__).parent / "cases" / "tile"

# The signed-off cell, whatever cells/gain_cell.toml holds at the time
BASELINE = params.GainCell(0.15, 0.13, 0.3, 0.3, 3.6, 16, 16, 1)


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
    finger = round(cell_params.wt_w / cell_params.wt_fingers, 3)
    assert sorted([(finger, cell_params.wt_l)] * cell_params.wt_fingers + [(cell_params.rt_w, cell_params.rt_l)]) == drawn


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
    for text in (netlist.gc_matrix(cell_params), netlist.gc_array(cell_params)):
        assert len(re.findall(r"^Xr\d+c\d+ .* gc_tile$", text, re.M)) == bits
    assert set(matrix.ports) == set(netlist.matrix_ports(cell_params))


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


@pytest.mark.parametrize("fingers, w", [(None, None), (2, 2.0), (16, 16.0)])
def test_capacitor_fingers_stay_off_the_wordlines_and_the_neighbours(cell_params, fingers, w):
    if fingers:
        cell_params = replace(cell_params, wt_w=w, wt_fingers=fingers)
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
    assert len(gate_sizes(tile.cell)) == cell_params.wt_fingers + 1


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


def test_baseline_tile_is_drawn_as_signed_off():
    layout = new_layout()
    tile = gc_tile(layout, BASELINE)
    assert (tile.width, tile.height) == (1825, 3600)
    assert flat_shapes(tile.cell) == (TILE_CASES / "default.txt").read_text().splitlines()


def test_baseline_matrix_keeps_its_size():
    layout = new_layout()
    matrix = gc_matrix(layout, BASELINE)
    assert matrix.cell.bbox() == db.Box(-2050, -2270, 30850, 59870)


@pytest.mark.parametrize("fingers, w", [(2, 2.0), (4, 2.0), (16, 16.0), (3, 0.6)])
def test_write_transistor_fingers_reach_both_views(fingers, w):
    wide = replace(BASELINE, wt_w=w, wt_fingers=fingers)
    layout = new_layout()
    tile = gc_tile(layout, wide)
    expected = sorted([(round(w / fingers, 3), 0.13)] * fingers + [(0.3, 0.3)])
    assert gate_sizes(tile.cell) == netlist_sizes(netlist.gc_tile(wide), "gc_tile") == expected


@pytest.mark.parametrize("fingers, w", [(1, 0.15), (2, 2.0), (4, 2.0), (16, 16.0)])
def test_netlist_and_layout_agree_on_write_width_and_fingers(fingers, w):
    wide = replace(BASELINE, wt_w=w, wt_fingers=fingers)
    line = re.search(r"^XWT .*$", netlist.gc_tile(wide), re.M)[0]
    assert float(re.search(r"\bw=([\d.]+)u", line)[1]) == w
    assert int(re.search(r"\bng=(\d+)", line)[1]) == fingers

    # WT's gates are those on the WBL column, each as wide as it runs across the column
    layout = new_layout()
    tile = gc_tile(layout, wide)
    gates = (region(tile.cell, "Activ") & region(tile.cell, "GatPoly")).merged()
    column = db.Region(db.Box(tile.wbl_x - 1, -tile.height, tile.wbl_x + 1, 2 * tile.height))
    written = gates.interacting(column)
    assert written.count() == fingers
    assert sum(gate.bbox().width() for gate in written.each()) == round(w * 1000)


def test_tall_write_transistor_grows_the_tile_but_not_the_capacitor():
    layout = new_layout()
    baseline = gc_tile(layout, BASELINE)
    tall = gc_tile(layout, replace(BASELINE, wt_w=16.0, wt_fingers=16), name="tall")
    assert tall.height > baseline.height
    # the comb's teeth may differ by the few nm that the device band moves the RWL track
    for name in ("Metal4", "Metal5"):
        assert tall.capacitor[name][0].bbox().height() == pytest.approx(baseline.capacitor[name][0].bbox().height(), abs=50)

    def vdd_fingers(tile):
        return [box.bbox().height() for box in tile.capacitor["Metal1"][1].each() if box.bbox().width() == 300]

    # the WT stack takes the place of the left VDD finger on Metal1, and the right one keeps its length
    assert vdd_fingers(tall) == [min(vdd_fingers(baseline))]


def test_matrix_of_multi_finger_tiles_builds():
    wide = replace(BASELINE, wt_w=8.0, wt_fingers=8)
    layout = new_layout()
    matrix = gc_matrix(layout, wide)
    bits = wide.rows * wide.columns
    assert gate_sizes(matrix.cell) == sorted(gate_sizes(matrix.tile.cell) * bits)
    assert len(gate_sizes(matrix.cell)) == bits * 9
    assert set(matrix.ports) == set(netlist.matrix_ports(wide))
    for port, (metal, pin) in matrix.ports.items():
        assert (db.Region(pin) - region(matrix.cell, metal)).is_empty(), port


def test_write_gates_join_only_their_mirrored_neighbour():
    wide = replace(BASELINE, wt_w=4.0, wt_fingers=4)
    layout = new_layout()
    matrix = gc_matrix(layout, wide)
    # per row: one poly spine for each pair of columns that share a left edge, one alone on each side, one per RT
    spines = wide.columns // 2 + 1
    assert region(matrix.cell, "GatPoly").merged().count() == wide.rows * (spines + wide.columns)


@pytest.mark.parametrize("fingers, w", [(1, 0.15), (6, 18.0), (2, 2.0)])
def test_tie_contacts_keep_their_space_across_the_mirror(fingers, w):
    layout = new_layout()
    matrix = gc_matrix(layout, replace(BASELINE, wt_w=w, wt_fingers=fingers, rows=4, columns=4))
    assert region(matrix.cell, "Cont").space_check(rule("Cnt.b")).is_empty()


def test_tall_tile_keeps_the_wide_plate_off_the_read_wordline():
    layout = new_layout()
    tile = gc_tile(layout, replace(BASELINE, wt_w=24.0, wt_fingers=24))
    track_top = tile.rwl_y + rule("Mn.a") // 2
    beside = region(tile.cell, "Metal3") & db.Region(db.Box(0, track_top + 1, tile.width, track_top + rule("Mn.f")))
    assert beside.is_empty()


@pytest.mark.parametrize("wt_l", [0.5, 1.0])
def test_long_write_gate_keeps_the_rwl_pad_over_its_via_and_metal1_spaced(wt_l):
    layout = new_layout()
    matrix = gc_matrix(layout, replace(BASELINE, wt_l=wt_l, rows=2, columns=2))
    via1, metal2 = region(matrix.cell, "Via1"), region(matrix.cell, "Metal2")
    assert (via1 - metal2).is_empty()
    assert metal2.enclosing_check(via1, rule("Mn.c")).is_empty()
    assert region(matrix.cell, "Metal1").space_check(rule("M1.b")).is_empty()
    assert region(matrix.cell, "Metal1").notch_check(rule("M1.b")).is_empty()


def test_short_narrow_read_transistor_keeps_the_sn_pad_off_its_activ():
    layout = new_layout()
    tile = gc_tile(layout, replace(BASELINE, rt_w=0.15, rt_l=0.13))
    assert region(tile.cell, "GatPoly").separation_check(region(tile.cell, "Activ"), rule("Gat.d")).is_empty()


@pytest.mark.parametrize("sizes, message", [
    ({"wt_w": 2.0, "wt_fingers": 3}, r"wt_w / fingers = 2.0 / 3: .* off the 5 nm drawing grid"),
    ({"wt_w": 0.15, "wt_fingers": 2}, r"wt_w / fingers = 0.15 / 2: .*Act.a"),
    ({"wt_fingers": 0}, r"wt_fingers = 0"),
    ({"wt_w": 40.0, "wt_fingers": 40}, r"wt_w / fingers = 40.0 / 40 .*21.03 um tall.*LU.a"),
    ({"height": 25.0}, r"height = 25.0 um: .*LU.a"),
    ({"wt_w": 30.0, "height": 17.0}, r"wt_w / fingers = 30.0 / 1 and height = 17.0 um: .*Slt.c"),
])
def test_undrawable_write_fingers_are_refused(sizes, message):
    with pytest.raises(DrawError, match=message):
        gc_tile(new_layout(), replace(BASELINE, **sizes))


@pytest.mark.parametrize("case, message", [
    ("missing_fingers.toml", r"\[write_transistor\] has no fingers"),
    ("zero_fingers.toml", r"fingers = 0 must be positive"),
    ("fractional_fingers.toml", r"fingers = 2.5 is not a whole number"),
])
def test_finger_count_must_be_a_whole_number_of_at_least_one(case, message):
    with pytest.raises(params.ParameterError, match=message):
        params.load(CASES / case)


def test_finger_count_is_read_from_the_parameter_file():
    four = params.load(CASES / "four_fingers.toml")
    assert (four.wt_w, four.wt_fingers) == (2.0, 4)
    assert re.search(r"^XWT .* w=2u l=0.13u ng=4$", netlist.gc_tile(four), re.M)
