import klayout.db as db
import pytest

from arnica_cells.devices import DrawError, rppd
from arnica_cells.primitives.resistors import DUMMY, resistor_array
from arnica_cells.tech import GRID, LAYERS, rule

from layout_tools import region


@pytest.fixture
def layout():
    made = db.Layout()
    made.dbu = 0.001
    return made


def on_grid(cell):
    layout = cell.layout()
    for index in layout.layer_indexes():
        for polygon in db.Region(cell.begin_shapes_rec(index)).each():
            assert all(point.x % GRID == 0 and point.y % GRID == 0 for point in polygon.each_point_hull())


def bodies(cell):
    """Each resistor body (GatPoly under SalBlock), left to right."""
    found = (region(cell, "GatPoly") & region(cell, "SalBlock")).each_merged()
    return sorted((polygon.bbox() for polygon in found), key=lambda box: box.left)


def head_nets(cell):
    """Connectivity with the bodies cut out: a netlist extractor over heads, Cont, Metal1, Via1 and Metal2."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("GatPoly", "SalBlock", "Cont", "Metal1", "Via1", "Metal2")}
    heads = layers["GatPoly"] - layers["SalBlock"]
    l2n.register(heads, "heads")
    chain = [heads, layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"]]
    for conductor in chain:
        l2n.connect(conductor)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    def net(metal, point):
        found = l2n.probe_net(heads if metal == "heads" else layers[metal], point)
        assert found is not None, f"nothing on {metal} at {point}"
        return found.cluster_id

    return net


@pytest.mark.parametrize("w, l", [(0.5, 0.5), (0.5, 10), (1.2, 3.5), (2.005, 1.0)])
def test_unit_body_is_w_by_l_and_on_grid(layout, w, l):
    unit = rppd(layout, w, l)
    assert [(box.width(), box.height()) for box in bodies(unit.cell)] == [(round(w * 1000), round(l * 1000))]
    on_grid(unit.cell)
    assert unit.heads["A"].top < 0 < unit.l < unit.heads["B"].bottom
    assert unit.cell.bbox() == unit.bbox


def test_unit_contacts_sit_exactly_rppd_c_from_salblock(layout):
    unit = rppd(layout, 2.0, 1.0)
    contacts = [polygon.bbox() for polygon in region(unit.cell, "Cont").each()]
    assert len(contacts) > 2
    gaps = {min(abs(box.bottom - unit.l), abs(box.top)) for box in contacts}
    assert gaps == {rule("Rppd.c")}
    assert (region(unit.cell, "Cont") - region(unit.cell, "Metal1")).is_empty()


def test_narrowest_and_shortest_units_are_drawn_and_just_smaller_is_refused(layout):
    rppd(layout, 0.5, 0.5)
    with pytest.raises(DrawError, match=r"w = 0\.495.*Rppd\.a"):
        rppd(layout, 0.495, 1.0)
    with pytest.raises(DrawError, match=r"l = 0\.495.*Rppd\.e"):
        rppd(layout, 0.5, 0.495)


@pytest.mark.parametrize("w, l", [(0.502, 1.0), (0.5, 1.0001), ("0.5", 1.0), (0.5, None), (float("nan"), 1.0), (0.5, float("inf"))])
def test_off_grid_or_garbled_size_is_refused(layout, w, l):
    with pytest.raises(DrawError):
        rppd(layout, w, l)


@pytest.fixture
def array(layout):
    return resistor_array(layout, 0.5, 10, "ABBAABBA", dummies=2)


def test_array_places_its_units_at_the_poly_space(array):
    boxes = bodies(array.cell)
    assert array.placed == "--ABBAABBA--"
    assert len(boxes) == len(array.placed)
    assert {right.left - left.right for left, right in zip(boxes, boxes[1:])} == {rule("Gat.b")}
    assert array.pitch == 500 + rule("Gat.b")
    assert array.cell.bbox() == db.Box(0, 0, array.width, array.height)
    on_grid(array.cell)


def test_array_metal_keeps_its_widths_and_spaces(array):
    for metal, width, space in (("Metal1", rule("M1.a"), rule("M1.b")), ("Metal2", rule("Mn.a"), rule("Mn.b"))):
        shapes = region(array.cell, metal).merged()
        assert shapes.width_check(width).is_empty(), metal
        assert shapes.space_check(space).is_empty(), metal
    vias = region(array.cell, "Via1")
    assert (vias - region(array.cell, "Metal1")).is_empty() and (vias - region(array.cell, "Metal2")).is_empty()


def test_every_chain_runs_through_its_own_units_in_order(array):
    net = head_nets(array.cell)
    boxes = bodies(array.cell)
    ends = [(net("heads", db.Point(box.center().x, box.bottom - 100)),
             net("heads", db.Point(box.center().x, box.top + 100))) for box in boxes]
    assert len({terminal for pair in ends for terminal in pair}) > 2

    for label in "AB":
        start = net("Metal1", array.pins[f"{label}.start"][1].center())
        end = net("Metal1", array.pins[f"{label}.end"][1].center())
        assert start != end
        walked, here = [], start
        while here != end:
            step = [index for index, pair in enumerate(ends) if here in pair and index not in walked]
            assert len(step) == 1, f"{label}: the path forks or stops at unit {walked[-1:]}"
            walked.append(step[0])
            bottom, top = ends[step[0]]
            here = top if here == bottom else bottom
        assert walked == [index for index, char in enumerate(array.placed) if char == label]

    dummy = net("Metal2", array.pins["dummy"][1].center())
    for index, char in enumerate(array.placed):
        assert (set(ends[index]) == {dummy}) == (char == DUMMY)


def test_single_unit_chain_ends_at_the_top(layout):
    array = resistor_array(layout, 0.5, 1.0, "ABA", dummies=0)
    assert array.pins["B.start"][1].bottom == 0
    assert array.pins["B.end"][1].top == array.height
    assert "dummy" not in array.pins


def test_same_arguments_give_one_cell(layout):
    first = resistor_array(layout, 0.5, 1.0, "AB")
    second = resistor_array(layout, 0.5, 1.0, "AB")
    assert first.cell.cell_index() == second.cell.cell_index()
    assert first.pins == second.pins


@pytest.mark.parametrize("order", ["", "AB1", "A B", "AB-", None, 12])
def test_bad_order_is_refused(layout, order):
    with pytest.raises(DrawError, match="order"):
        resistor_array(layout, 0.5, 1.0, order)


@pytest.mark.parametrize("dummies", [-1, 1.5, True, "2"])
def test_bad_dummy_count_is_refused(layout, dummies):
    with pytest.raises(DrawError, match="dummies"):
        resistor_array(layout, 0.5, 1.0, "AB", dummies=dummies)


def test_bad_cell_name_is_refused(layout):
    with pytest.raises(DrawError, match="name"):
        resistor_array(layout, 0.5, 1.0, "AB", name="")


def test_array_of_too_small_units_is_refused(layout):
    with pytest.raises(DrawError, match=r"Rppd\.a"):
        resistor_array(layout, 0.495, 1.0, "AB")
