import klayout.db as db
import pytest

from arnica_cells.devices import DrawError
from arnica_cells.primitives.guard_ring import CLEARANCE, guard_ring
from arnica_cells.primitives.matched import finger_order, mirror, pair
from arnica_cells.tech import LAYERS, rule

from layout_tools import gate_sizes, region


@pytest.fixture
def layout():
    made = db.Layout()
    made.dbu = 0.001
    return made


def centroid(boxes):
    return sum(box.left + box.right for box in boxes) / (2 * len(boxes))


# Finger order

@pytest.mark.parametrize("pattern, fingers, ratio, order", [
    ("ABBA", 2, 1, "ABBA"),
    ("ABBA", 4, 1, "ABBAABBA"),
    ("AABBBBAA", 4, 1, "AABBBBAA"),
    ("ABBA", 2, 2, "ABBBBA"),
    ("AB", 1, 1, "AB"),
])
def test_pattern_is_repeated_and_b_scaled(pattern, fingers, ratio, order):
    assert finger_order(pattern, fingers, ratio) == order


@pytest.mark.parametrize("pattern", ["ABAB", "AABB", "ABC", "", "ABB", None, 12])
def test_bad_pattern_is_refused(layout, pattern):
    with pytest.raises(DrawError, match="pattern"):
        pair(layout, "nmos", 2.0, 2.0, 2, pattern=pattern)


def test_fingers_that_do_not_fill_the_pattern_are_refused(layout):
    with pytest.raises(DrawError, match=r"fingers = 3.*multiple of 2"):
        pair(layout, "nmos", 2.0, 2.0, 3)


# Pairs and mirrors

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("fingers", [2, 4])
def test_pair_centroids_meet_to_the_nm(layout, kind, fingers):
    drawn = pair(layout, kind, 2.0, 2.0, fingers)
    assert len(drawn.gates["A"]) == len(drawn.gates["B"]) == fingers
    assert len(drawn.gates["D"]) == 2
    assert centroid(drawn.gates["A"]) == centroid(drawn.gates["B"])


@pytest.mark.parametrize("ratio", [1, 2, 3])
def test_mirror_centroids_meet_at_any_ratio(layout, ratio):
    drawn = mirror(layout, "pmos", 1.0, 0.5, 2, ratio=ratio)
    assert len(drawn.gates["B"]) == ratio * len(drawn.gates["A"]) == 2 * ratio
    assert centroid(drawn.gates["A"]) == centroid(drawn.gates["B"])


def test_side_by_side_mirror_draws_single_fingers(layout):
    drawn = mirror(layout, "nmos", 1.0, 2.0, 1, pattern="AB")
    assert drawn.order == "DABD"
    assert gate_sizes(drawn.cell) == [(1.0, 2.0)] * 4


@pytest.mark.parametrize("draw, nets", [
    (lambda layout: pair(layout, "nmos", 2.0, 2.0, 2), {"S", "DA", "DB", "GA", "GB", "B"}),
    (lambda layout: mirror(layout, "pmos", 2.0, 2.0, 2), {"G", "DB", "S", "B"}),
])
def test_pins_lie_on_metal2_at_the_left_edge(layout, draw, nets):
    drawn = draw(layout)
    assert set(drawn.pins) == nets
    metal2 = region(drawn.cell, "Metal2")
    assert drawn.cell.bbox() == db.Box(0, 0, drawn.width, drawn.height)
    for metal, box in drawn.pins.values():
        assert metal == "Metal2"
        assert box.left == 0
        assert (db.Region(box) - metal2).is_empty()
    boxes = [box for _, box in drawn.pins.values()]
    assert all(not one.overlaps(two) for n, one in enumerate(boxes) for two in boxes[n + 1:])


@pytest.mark.parametrize("draw", [
    lambda layout: pair(layout, "pmos", 0.15, 0.13, 2),
    lambda layout: pair(layout, "nmos", 0.295, 0.295, 4, dummies=2),
    lambda layout: mirror(layout, "nmos", 0.5, 0.135, 2, ratio=3),
])
def test_every_shape_is_on_the_grid(layout, draw):
    cell = draw(layout).cell
    for name in LAYERS:
        for polygon in region(cell, name).each():
            assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in polygon.each_point_hull())


def test_gates_have_the_drawn_size(layout):
    drawn = pair(layout, "nmos", 2.0, 2.0, 4)
    assert gate_sizes(drawn.cell) == [(2.0, 2.0)] * 10


def test_cell_is_reused_under_its_own_name_and_a_taken_name_is_refused(layout):
    first = pair(layout, "nmos", 1.0, 0.5, 2)
    assert pair(layout, "nmos", 1.0, 0.5, 2).cell is first.cell
    with pytest.raises(DrawError, match="name"):
        pair(layout, "nmos", 1.0, 0.5, 2, name=first.cell.name)


@pytest.mark.parametrize("args, match", [
    (("nokit", 2.0, 2.0, 2), "kind"),
    (("nmos", 2.0, 2.0, 0), "fingers"),
    (("nmos", 2.0, 2.0, 2.0), "fingers"),
    (("nmos", 2.001, 2.0, 2), r"w = 2\.001.*grid"),
    (("nmos", 2.0, 0.1301, 2), r"l = 0\.1301.*grid"),
    (("nmos", "2.0", 2.0, 2), "w"),
    (("nmos", None, 2.0, 2), "w"),
    (("nmos", 0.145, 2.0, 2), r"w = 0\.145.*Act\.a"),
    (("nmos", 2.0, 0.125, 2), r"l = 0\.125.*Gat\.a"),
])
def test_bad_sizes_and_options_are_refused(layout, args, match):
    with pytest.raises(DrawError, match=match):
        pair(layout, *args)


def test_narrowest_and_shortest_device_is_drawn(layout):
    drawn = pair(layout, "nmos", 0.15, 0.13, 2)
    assert gate_sizes(drawn.cell) == [(0.15, 0.13)] * 6


@pytest.mark.parametrize("dummies, ratio, match", [(-1, 1, "dummies"), (1, 0, "ratio"), (1, 1.5, "ratio")])
def test_bad_counts_are_refused(layout, dummies, ratio, match):
    with pytest.raises(DrawError, match=match):
        mirror(layout, "nmos", 1.0, 1.0, 2, dummies=dummies, ratio=ratio)


def test_widest_strip_keeps_latch_up_distance_and_one_step_wider_is_refused(layout):
    def draws(w_nm):
        try:
            pair(layout, "nmos", w_nm / 1000, 0.5, 2)
        except DrawError as error:
            assert "LU.b" in str(error)
            return False
        return True

    low, high = 15000, 20000
    assert draws(low) and not draws(high)
    while high - low > 5:
        middle = (low + high) // 10 * 5
        low, high = (middle, high) if draws(middle) else (low, middle)
    cell = pair(layout, "nmos", low / 1000, 0.5, 2).cell
    strip, tie = sorted(region(cell, "Activ").each_merged(), key=lambda polygon: polygon.bbox().bottom)
    assert tie.bbox().bottom - strip.bbox().bottom <= rule("LU.b")
    with pytest.raises(DrawError, match=r"w = .*LU\.b"):
        pair(layout, "nmos", high / 1000, 0.5, 2)


# Guard rings

def ringed(layout, kind="substrate", width=None):
    drawn = pair(layout, "pmos", 2.0, 2.0, 2)
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))
    inner = drawn.cell.bbox()
    return top, inner, guard_ring(layout, top, inner, kind, width)


@pytest.mark.parametrize("kind, implant", [("substrate", "pSD"), ("nwell", "NWell")])
def test_ring_is_closed(layout, kind, implant):
    top, inner, ring = ringed(layout, kind)
    for name in ("Activ", "Metal1", implant):
        shapes = region(top, name) - db.Region(inner)
        polygons = list(shapes.merged().each())
        assert len(polygons) == 1 and polygons[0].holes() == 1, name
    assert ring.activ.bbox().left == inner.left - CLEARANCE[kind] - rule("Cnt.a") - 2 * rule("Cnt.c")
    assert (db.Region(ring.pin) - ring.metal).is_empty()
    assert (ring.outer & ring.activ.bbox()) == ring.activ.bbox()


@pytest.mark.parametrize("width", [None, 0.7, 2.0])
def test_ring_contacts_are_enclosed_and_spaced(layout, width):
    top, inner, ring = ringed(layout, "substrate", width)
    contacts = region(top, "Cont") - db.Region(inner)
    assert contacts.count() > 8
    assert (contacts - ring.activ.sized(-rule("Cnt.c"))).is_empty()
    assert contacts.space_check(rule("Cnt.b")).is_empty()


@pytest.mark.parametrize("kind, width, match", [
    ("nokit", None, "kind"),
    ("substrate", 0.295, r"width = 0\.295.*Cnt\.a"),
    ("substrate", 0.3001, r"width = 0\.3001.*grid"),
    ("nwell", 30.005, r"width = 30\.005.*Slt\.c"),
    ("substrate", "wide", "width"),
])
def test_bad_ring_options_are_refused(layout, kind, width, match):
    cell = layout.create_cell("top")
    with pytest.raises(DrawError, match=match):
        guard_ring(layout, cell, db.Box(0, 0, 5000, 5000), kind, width)


@pytest.mark.parametrize("inner", [None, (0, 0, 5000, 5000), db.Box(), db.Box(0, 0, 5002, 5000)])
def test_garbled_inner_box_is_refused(layout, inner):
    cell = layout.create_cell("top")
    with pytest.raises(DrawError, match="inner"):
        guard_ring(layout, cell, inner)


def test_content_outside_inner_is_refused(layout):
    drawn = pair(layout, "nmos", 2.0, 2.0, 2)
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))
    with pytest.raises(DrawError, match=r"inner = .*rules"):
        guard_ring(layout, top, drawn.cell.bbox().enlarged(-200, -200))
