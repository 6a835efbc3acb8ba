"""Closed, contacted guard rings: a P+ substrate ring or an N+ ring in an NWell ring."""

from dataclasses import dataclass

import klayout.db as db

from ..devices import DrawError, layer
from ..tech import GRID, rule

KINDS = ("substrate", "nwell")
WIDTH = rule("Cnt.a") + 2 * rule("Cnt.c")    # the narrowest ring, one contact across
CONTACT_PITCH = rule("Cnt.a") + rule("Cnt.b1")
CORNER = rule("Cnt.b") - rule("Cnt.c")       # side contacts keep Cnt.b from the contacts across a corner

# Space that a shape on each layer needs from the ring's Activ
SPACES = {
    "substrate": {
        "Activ": rule("Act.b"),
        "GatPoly": rule("pSD.j") + rule("pSD.c1"),
        "Cont": rule("Cnt.b") - rule("Cnt.c"),
        "Metal1": rule("M1.e"),
        "pSD": rule("pSD.b") + rule("pSD.c1"),
        "NWell": rule("NW.f"),
        "nBuLay": rule("NBL.f"),
    },
    "nwell": {
        "Activ": rule("NW.d") + rule("NW.e"),
        "GatPoly": rule("Gat.d"),
        "Cont": rule("Cnt.b") - rule("Cnt.c"),
        "Metal1": rule("M1.e"),
        "pSD": rule("pSD.d1"),
        "NWell": rule("NW.b1") + rule("NW.e"),
        "nBuLay": rule("NBL.d") + rule("NW.e"),
    },
}
CLEARANCE = {kind: max(space for name, space in spaces.items() if name != "nBuLay") for kind, spaces in SPACES.items()}
RULE_NAMES = {"Activ": "Act.b, NW.d", "GatPoly": "pSD.j, Gat.d", "Cont": "Cnt.b", "Metal1": "M1.e",
              "pSD": "pSD.b, pSD.d1", "NWell": "NW.f, NW.b1", "nBuLay": "NBL.f, NBL.d"}


@dataclass
class GuardRing:
    """A drawn ring in the cell's nm: the box around all its shapes, its Activ and Metal1, and a pin on Metal1."""

    outer: db.Box
    activ: db.Region
    metal: db.Region
    pin: db.Box


def _width(width):
    if width is None:
        return WIDTH
    if isinstance(width, bool) or not isinstance(width, (int, float)):
        raise DrawError(f"width = {width!r}: give the ring's width in um")
    nm = round(width * 1000)
    if abs(nm - width * 1000) > 1e-6 or nm % GRID:
        raise DrawError(f"width = {width} um is off the {GRID} nm drawing grid (SG13G2 Layout Rules, section 3.1)")
    if nm < WIDTH:
        raise DrawError(f"width = {width} um is narrower than the {WIDTH / 1000:g} um a contact needs in Activ "
                        f"(rules Cnt.a and Cnt.c)")
    if nm > rule("Slt.c"):
        raise DrawError(f"width = {width} um is wider than the {rule('Slt.c') / 1000:g} um of Metal1 allowed without "
                        f"slits (rule Slt.c)")
    return nm


def _contacts(band, horizontal, along, across):
    """Contacts in a band, inset `along` from its ends and `across` from its sides."""
    size = rule("Cnt.a")
    length, depth = (band.width(), band.height()) if horizontal else (band.height(), band.width())
    count = (length - 2 * along + rule("Cnt.b1")) // CONTACT_PITCH
    rows = (depth - 2 * across + rule("Cnt.b1")) // CONTACT_PITCH
    start = along + (length - 2 * along - count * CONTACT_PITCH + rule("Cnt.b1")) // 2 // GRID * GRID
    side = across + (depth - 2 * across - rows * CONTACT_PITCH + rule("Cnt.b1")) // 2 // GRID * GRID
    boxes = []
    for n in range(count):
        for m in range(rows):
            a, b = start + n * CONTACT_PITCH, side + m * CONTACT_PITCH
            x, y = (a, b) if horizontal else (b, a)
            boxes.append(db.Box(band.left + x, band.bottom + y, band.left + x + size, band.bottom + y + size))
    return boxes


def guard_ring(layout, cell, inner, kind="substrate", width=None):
    """Draw a closed contacted ring in cell around the db.Box inner (nm) and return a GuardRing.

    kind "substrate" is P+ Activ in pSD, the substrate tie; "nwell" is N+ Activ in an NWell
    ring. width is the ring's Activ and Metal1 width in um, by default one contact across.

    The ring's Activ keeps CLEARANCE[kind] from inner on every side, the widest space that a
    shape at the edge of inner can need, so everything the ring surrounds must lie inside inner
    on every layer, wells and implants included. A substrate ring keeps 340 nm (rule pSD.b
    beyond its own pSD), so inner may hold Activ, gates, pSD and NWell of any net up to its
    edge. An nwell ring keeps 2.04 um (rule NW.b1 beyond its own NWell), so inner may hold NWell
    of another net. Shapes outside keep the same clearance from the ring's Activ. Neither ring
    may surround nBuLay (rules NBL.d and NBL.f need more room). Shapes already in the cell are
    checked against these spaces, so a ring drawn around finished content refuses any that
    strays out of inner.
    """
    if kind not in KINDS:
        raise DrawError(f"kind = {kind!r}: a guard ring is {' or '.join(KINDS)}")
    if not isinstance(inner, db.Box) or inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise DrawError(f"inner = {inner!r}: give a db.Box in nm with a width and a height")
    if any(value % GRID for value in (inner.left, inner.bottom, inner.right, inner.top)):
        raise DrawError(f"inner = {inner}: its edges are off the {GRID} nm drawing grid "
                        f"(SG13G2 Layout Rules, section 3.1)")
    width_nm = _width(width)

    hole = inner.enlarged(CLEARANCE[kind], CLEARANCE[kind])
    outside = hole.enlarged(width_nm, width_nm)
    activ = db.Region(outside) - db.Region(hole)

    # Content already in the cell keeps its space from the ring
    for name, space in SPACES[kind].items():
        near = db.Region(cell.begin_shapes_rec(layer(layout, name))) & activ.sized(space)
        if not near.is_empty():
            box = near.bbox()
            raise DrawError(f"inner = {inner}: {name} of the cell at {box} lies within {space} nm of the ring's "
                            f"Activ (rules {RULE_NAMES[name]}); inner must hold all that the ring surrounds")

    if kind == "substrate":
        margin, well = rule("pSD.c1"), "pSD"
    else:
        margin, well = rule("NW.e"), "NWell"
    cover = db.Region(outside.enlarged(margin, margin)) - db.Region(hole.enlarged(-margin, -margin))

    inset = rule("Cnt.c")
    bands = [db.Box(outside.left, outside.bottom, outside.right, hole.bottom),
             db.Box(outside.left, hole.top, outside.right, outside.top)]
    contacts = [box for band in bands for box in _contacts(band, True, inset, inset)]
    sides = (db.Box(outside.left, hole.bottom, hole.left, hole.top), db.Box(hole.right, hole.bottom, outside.right, hole.top))
    for band in sides:
        contacts += _contacts(band, False, CORNER, inset)

    cell.shapes(layer(layout, "Activ")).insert(activ)
    cell.shapes(layer(layout, "Metal1")).insert(activ)
    cell.shapes(layer(layout, well)).insert(cover)
    for box in contacts:
        cell.shapes(layer(layout, "Cont")).insert(box)
    return GuardRing(cover.bbox(), activ.dup(), activ.dup(), bands[0])
