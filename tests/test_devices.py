import klayout.db as db
import pytest

from arnica_cells.devices import DrawError, mos
from arnica_cells.tech import rule

from layout_tools import gate_sizes, region


@pytest.fixture
def layout():
    made = db.Layout()
    made.dbu = 0.001
    return made


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
@pytest.mark.parametrize("w, l, fingers", [(0.15, 0.13, 1), (1.0, 0.13, 4), (0.5, 2.0, 2)])
def test_legal_sizes_draw_their_gates(layout, kind, w, l, fingers):
    device = mos(layout, kind, w, l, fingers, gate="top", tie=True)
    assert gate_sizes(device.cell) == [(w, l)] * fingers
    assert len(device.columns) == fingers + 1


def test_narrowest_width_is_accepted_and_just_narrower_is_refused(layout):
    mos(layout, "pmos", 0.15, 0.13)
    with pytest.raises(DrawError, match=r"w = 0\.145.*Act\.a"):
        mos(layout, "pmos", 0.145, 0.13)


def test_shortest_gate_is_accepted_and_just_shorter_is_refused(layout):
    mos(layout, "nmos", 0.3, 0.13)
    with pytest.raises(DrawError, match=r"l = 0\.125.*Gat\.a"):
        mos(layout, "nmos", 0.3, 0.125)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True])
def test_finger_count_below_one_or_not_whole_is_refused(layout, fingers):
    with pytest.raises(DrawError, match="fingers"):
        mos(layout, "nmos", 0.3, 0.13, fingers)


def test_off_grid_size_is_refused(layout):
    with pytest.raises(DrawError, match=r"grid.*3\.1"):
        mos(layout, "pmos", 0.152, 0.13)


@pytest.mark.parametrize("kind, gate", [("nokit", None), ("pmos", "left")])
def test_unknown_options_are_refused(layout, kind, gate):
    with pytest.raises(DrawError):
        mos(layout, kind, 0.3, 0.13, gate=gate)


def test_pmos_tie_needs_its_well(layout):
    with pytest.raises(DrawError, match="NW.e"):
        mos(layout, "pmos", 0.3, 0.13, well=False, tie=True)


@pytest.mark.parametrize("w", [0.15, 0.2, 0.3, 0.75])
def test_contacts_are_enclosed_and_covered(layout, w):
    device = mos(layout, "pmos", w, 0.13, fingers=3, gate="bottom", tie=True)
    contacts = region(device.cell, "Cont")
    enclosure = rule("Cnt.c")
    on_activ = contacts & region(device.cell, "Activ")
    assert (on_activ.sized(enclosure) - region(device.cell, "Activ")).is_empty()
    assert (contacts - region(device.cell, "Metal1")).is_empty()
    assert all(box.width() == box.height() == rule("Cnt.a") for box in (c.bbox() for c in contacts.each()))


def test_same_parameters_give_one_cell(layout):
    first = mos(layout, "nmos", 0.5, 0.13, 2)
    second = mos(layout, "nmos", 0.5, 0.13, 2)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert first.cell.name == "nmos_w0p5_l0p13_f2"


def test_every_shape_is_on_the_grid(layout):
    device = mos(layout, "pmos", 0.15, 0.13, 2, gate="top", tie=True)
    for index in layout.layer_indexes():
        for shape in device.cell.shapes(index).each():
            for point in shape.polygon.each_point_hull() if shape.is_polygon() or shape.is_box() else []:
                assert point.x % 5 == 0 and point.y % 5 == 0
