"""Matched rppd resistor arrays: equal units side by side, joined in series by label."""

import string
from dataclasses import dataclass, field

import klayout.db as db

from ..devices import DrawError, Rppd, layer, rppd, um_name
from ..tech import GRID, rule

DUMMY = "-"
STUB = rule("Cnt.a") + 2 * rule("M1.c1")    # 260 nm, as wide as a contact's Metal1
TRACK = rule("Mn.a")
TRACK_PITCH = rule("Mn.a") + rule("Mn.b")
VIA = rule("V1.a")
LANDING = VIA // 2 + rule("Vn.c1")          # via centre to the end of the metal around it


@dataclass
class ResistorArray:
    """A drawn resistor array, in the cell's own nm with its lower left corner at 0, 0.

    pins maps "A.start", "A.end" (one pair a label) and "dummy" to (metal, db.Box). placed is the
    order as drawn, with DUMMY for each dummy unit, and columns the centre x of each unit.
    """

    cell: db.Cell
    width: int
    height: int
    order: str
    placed: str
    pitch: int
    unit: Rppd
    columns: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)


def _check(order, dummies):
    if not isinstance(order, str) or not order:
        raise DrawError(f"order = {order!r}: give one label letter a unit, such as 'ABBA'")
    bad = [char for char in order if char not in string.ascii_letters]
    if bad:
        raise DrawError(f"order = {order!r}: {bad[0]!r} is not a label letter (A to Z, a to z)")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise DrawError(f"dummies = {dummies!r}: give a whole number of dummy units at each end, 0 or more")
    return list(dict.fromkeys(order))


def resistor_array(layout, w, l, order, dummies=2, name=None):
    """Draw rppd units of w by l um side by side in the given order and return a ResistorArray.

    Each letter of order is one unit, and `dummies` dummy units are added at each end. The units
    sit at the smallest pitch the rules allow, the body width plus the poly space of rule Gat.b.
    The units of a label are joined in series from left to right, head to head, first at the top
    and then at the bottom in turn, so a chain starts at the bottom head of its leftmost unit. Two
    neighbouring units are joined on Metal1. Otherwise the two heads are brought out on Metal1 to
    the label's own Metal2 track (one track a label above the units and one below, in the order
    the labels first appear) and joined there. The free head at each end of a chain comes out on
    Metal1 to the bottom or top edge of the cell, which is its pin.

    A dummy has a Metal1 strap over its body joining its two heads, and every dummy is joined on
    the outermost Metal2 track above the units, which is the dummy pin. The caller ties that net
    to the substrate and draws the substrate tie or guard ring around the array, keeping its pSD
    rule EXTB.c from the array's EXTBlock.
    """
    labels = _check(order, dummies)
    unit = rppd(layout, w, l)
    pitch = unit.w + rule("Gat.b")
    placed = DUMMY * dummies + order + DUMMY * dummies
    tracks = {"bottom": len(labels), "top": len(labels) + bool(dummies)}
    heads = {"bottom": unit.heads["A"], "top": unit.heads["B"]}

    def track(side, index):
        if side == "top":
            bottom = heads["top"].top + rule("Mn.b") + index * TRACK_PITCH
        else:
            bottom = heads["bottom"].bottom - rule("Mn.b") - index * TRACK_PITCH - TRACK
        return bottom, bottom + TRACK

    # The Metal1 around the outermost vias reaches past their tracks.
    low = min(unit.bbox.bottom, sum(track("bottom", tracks["bottom"] - 1)) // 2 - LANDING)
    high = max(unit.bbox.top, sum(track("top", tracks["top"] - 1)) // 2 + LANDING)
    x0, y0 = -unit.bbox.left, -low
    width = (len(placed) - 1) * pitch + unit.bbox.width()
    height = high - low

    def column(index):
        return x0 + index * pitch + unit.w // 2 // GRID * GRID

    def head(index, side):
        return heads[side].moved(x0 + index * pitch, y0)

    shapes = {"Metal1": [], "Via1": [], "Metal2": []}

    def to_track(index, side, track_index):
        """Metal1 from a head out to a track, with its Via1; returns the via's x and the track's y span."""
        x = column(index)
        bottom, top = (value + y0 for value in track(side, track_index))
        y = (bottom + top) // 2
        box = head(index, side)
        if side == "top":
            shapes["Metal1"].append(db.Box(x - STUB // 2, box.bottom, x + STUB // 2, y + LANDING))
        else:
            shapes["Metal1"].append(db.Box(x - STUB // 2, y - LANDING, x + STUB // 2, box.top))
        shapes["Via1"].append(db.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
        return x, bottom, top

    result = ResistorArray(None, width, height, order, placed, pitch, unit,
                           [column(index) for index in range(len(placed))])

    # Series chains
    for track_index, label in enumerate(labels):
        units = [index for index, char in enumerate(placed) if char == label]
        for step, (left, right) in enumerate(zip(units, units[1:])):
            side = "top" if step % 2 == 0 else "bottom"
            if right == left + 1:
                shapes["Metal1"].append(head(left, side) + head(right, side))
                continue
            x_left, bottom, top = to_track(left, side, track_index)
            x_right, _, _ = to_track(right, side, track_index)
            shapes["Metal2"].append(db.Box(x_left - LANDING, bottom, x_right + LANDING, top))

        ends = {"start": (units[0], "bottom"), "end": (units[-1], "top" if len(units) % 2 else "bottom")}
        for end, (index, side) in ends.items():
            x, box = column(index), head(index, side)
            if side == "top":
                pin = db.Box(x - STUB // 2, box.top, x + STUB // 2, height)
            else:
                pin = db.Box(x - STUB // 2, 0, x + STUB // 2, box.bottom)
            shapes["Metal1"].append(pin + db.Box(x - STUB // 2, box.bottom, x + STUB // 2, box.top))
            result.pins[f"{label}.{end}"] = ("Metal1", pin)

    # Dummies
    spare = [index for index, char in enumerate(placed) if char == DUMMY]
    if spare:
        for index in spare:
            x = column(index)
            shapes["Metal1"].append(db.Box(x - STUB // 2, head(index, "bottom").bottom,
                                           x + STUB // 2, head(index, "top").top))
            _, bottom, top = to_track(index, "top", len(labels))
        strap = db.Box(column(spare[0]) - LANDING, bottom, column(spare[-1]) + LANDING, top)
        shapes["Metal2"].append(strap)
        result.pins["dummy"] = ("Metal2", strap)

    if name is None:
        name = f"rppd_array_w{um_name(unit.w)}_l{um_name(unit.l)}_{order}_d{dummies}"
    elif not isinstance(name, str) or not name:
        raise DrawError(f"name = {name!r}: a cell name is a non-empty string")
    existing = layout.cell(name)
    result.cell = existing or layout.create_cell(name)
    if existing:
        return result

    cell = result.cell
    for index in range(len(placed)):
        cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(x0 + index * pitch, y0)))
    for layer_name, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layer(layout, layer_name)).insert(box)
    return result
