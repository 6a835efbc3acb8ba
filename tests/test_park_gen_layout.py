import dataclasses
import types

import klayout.db as db
import pytest

from arnica_cells import netlist
from arnica_cells.build import new_layout
from arnica_cells.devices import DrawError
from arnica_cells.gaincell import params, park_gen
from arnica_cells.gaincell.park_gen import string_order
from arnica_cells.tech import rule

from layout_tools import gate_sizes, netlist_sizes, region


@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    yield park_gen.draw(layout, params.load_park())


def with_device(key, **changes):
    park = params.load_park()
    devices = dict(park.devices)
    devices[key] = dataclasses.replace(devices[key], **changes)
    return dataclasses.replace(park, devices=devices)


# String order

def test_eight_units_tapped_at_four_give_abbaabba():
    assert string_order(8, 4) == "ABBAABBA"


@pytest.mark.parametrize("units", range(2, 13))
def test_every_accepted_order_is_a_palindrome_with_centroids_at_one_point(units):
    for tap in range(1, units):
        try:
            order = string_order(units, tap)
        except DrawError:
            continue
        assert order == order[::-1], (units, tap)
        assert (order.count("A"), order.count("B")) == (units - tap, tap), (units, tap)
        a_sum = sum(index for index, letter in enumerate(order) if letter == "A")
        b_sum = sum(index for index, letter in enumerate(order) if letter == "B")
        assert a_sum * tap == b_sum * (units - tap), (units, tap, order)


@pytest.mark.parametrize("units", range(2, 13))
def test_only_an_even_string_with_an_odd_tap_is_refused(units):
    refused = []
    for tap in range(1, units):
        try:
            string_order(units, tap)
        except DrawError:
            refused.append(tap)
    assert refused == [tap for tap in range(1, units) if units % 2 == 0 and tap % 2]


@pytest.mark.parametrize("units, tap, match", [
    (8, 8, "tap = 8"),
    (8, 0, "tap = 0"),
    (1, 1, "units = 1"),
    (True, 1, "units = True"),
    (8, True, "tap = True"),
    (8.0, 4, r"units = 8\.0"),
    (8, 4.0, r"tap = 4\.0"),
    (8, 3, "units = 8, tap = 3"),
])
def test_an_order_just_past_a_limit_is_refused(units, tap, match):
    with pytest.raises(DrawError, match=match):
        string_order(units, tap)


# Drawn cell

def test_ports_come_down_to_the_bottom_edge_on_drawn_metal2(drawn):
    assert set(drawn.ports) == {"PARK_EN", "VPARK", "VDD", "VSS"}
    metal2 = region(drawn.cell, "Metal2")
    for net, (metal, shape) in drawn.ports.items():
        assert metal == "Metal2", net
        assert shape.bottom == 0, net
        assert (db.Region(shape) - metal2).is_empty(), net


def test_origin_is_the_lower_left_corner(drawn):
    assert drawn.cell.bbox() == db.Box(0, 0, drawn.width, drawn.height)


def test_substrate_ring_is_the_outermost_shape(drawn):
    bbox = drawn.cell.bbox()
    assert region(drawn.cell, "pSD").bbox() == bbox
    activ = region(drawn.cell, "Activ")
    margin = rule("pSD.c1")
    assert activ.bbox() == bbox.enlarged(-margin, -margin)
    ring = max(activ.each_merged(), key=lambda polygon: polygon.bbox().area())
    assert ring.bbox() == activ.bbox() and ring.holes() == 1


def test_gate_sizes_equal_the_schematic(drawn):
    assert gate_sizes(drawn.cell) == netlist_sizes(netlist.park_gen(), "park_gen")


def test_every_rppd_unit_is_drawn_dummies_included(drawn):
    park = params.load_park()
    bodies = list((region(drawn.cell, "GatPoly") & region(drawn.cell, "SalBlock")).each_merged())
    assert len(bodies) == 2 * park.dummies + park.units + park.bias_units


def test_the_reservoir_gates_lie_on_vpark_over_their_own_diffusion(drawn):
    # every reservoir device is a MOS capacitor: its drain and source on the body's rail
    text = netlist.park_gen()
    for name, rail in (("XCN", "VSS"), ("XCP", "VDD")):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        assert line.split()[1:5] == [rail, "VPARK", rail, rail]


def test_a_four_finger_reservoir_is_drawn():
    park = with_device("reservoir_n", w=16.0, fingers=4)
    assert park_gen.draw(new_layout(), park).cell


def test_a_one_unit_bias_resistor_is_drawn():
    layout = new_layout()
    park = dataclasses.replace(params.load_park(), bias_units=1)
    cell = park_gen.draw(layout, park).cell
    bodies = list((region(cell, "GatPoly") & region(cell, "SalBlock")).each_merged())
    assert len(bodies) == 2 * park.dummies + park.units + 1


# Refusals

@pytest.mark.parametrize("park, match", [
    (lambda: with_device("input_n", w=6.0, fingers=3), "input_n fingers = 3"),
    (lambda: with_device("mirror_p", w=7.5, fingers=3), "mirror_p fingers = 3"),
    (lambda: with_device("tail_n", w=4.0, fingers=2), "tail_n fingers = 2"),
    (lambda: with_device("input_n", w=4.002), r"input_n w / fingers = 4\.002 / 2 .*grid"),
    (lambda: with_device("enable_p", w=0.502), r"enable_p w / fingers = 0\.502 / 1 .*grid"),
    (lambda: with_device("reservoir_n", w=24.0, fingers=6), "reservoir_n fingers = 6: .*multiple of 4"),
    (lambda: with_device("reservoir_p", w=32.01), r"reservoir_p w / fingers = 32\.01 / 8 .*grid"),
])
def test_a_device_the_strips_cannot_draw_is_refused(park, match):
    with pytest.raises(DrawError, match=match):
        park_gen.draw(new_layout(), park())


def test_a_taken_cell_name_is_refused():
    layout = new_layout()
    layout.create_cell("park_gen")
    with pytest.raises(DrawError, match="name = 'park_gen'"):
        park_gen.draw(layout, params.load_park())


def test_a_park_set_without_a_field_is_refused():
    park = params.load_park()
    fields = {field.name: getattr(park, field.name) for field in dataclasses.fields(park) if field.name != "tap"}
    with pytest.raises(DrawError, match="lacks tap"):
        park_gen.draw(new_layout(), types.SimpleNamespace(**fields))
