"""The cell matrix of gc_array_16x16: mirrored tiles, well and substrate tie rings, and port pins.

Columns alternate between the tile and its mirror image about the vertical axis, rows between the
tile and its mirror image about the horizontal axis, so that neighbours share the stacks and
contacts on the tile's edges. The matrix sits in one NWell ringed by an NWell tie (VDD), which
takes the tiles' Metal1 VDD rails, and a substrate tie (VSS) rings the well. WWL and RWL leave on Metal3 to the left, WBL on Metal2 to the
top and RBL on Metal2 to the bottom, each labelled at its end.
"""

from dataclasses import dataclass

import klayout.db as db

from ..devices import DrawError, layer
from ..tech import rule
from .tile import gc_tile

RING_CLEARANCE = 300   # from the matrix's outermost shape to the NWell tie's Activ
RING_WIDTH = 300       # Activ of each tie ring, one contact wide
PIN_LENGTH = 400       # of each port's metal beyond the substrate tie
CONTACT_PITCH = 500    # along the tie rings


@dataclass
class Matrix:
    cell: db.Cell
    tile: object
    rows: int
    columns: int
    ports: dict            # port: (layer name, db.Box of its pin)
    edge: db.Box = None    # outer edge of the substrate ring's pSD
    rings: dict = None     # "VDD" and "VSS": outer box of each tie ring
    ring_width: int = RING_WIDTH


def tile_transform(tile, row, column):
    """Where tile (row, column) sits: mirrored about x in odd columns and about y in odd rows."""
    mirror_x, mirror_y = column % 2, row % 2
    x = (column + mirror_x) * tile.width
    y = (row + mirror_y) * tile.height
    code = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M90, (0, 1): db.Trans.M0, (1, 1): db.Trans.R180}[mirror_x, mirror_y]
    return db.Trans(code, x, y)


def _ring(layout, cell, outer, width, contact_pitch, implant=None):
    """A contacted Activ ring of the given width inside the box outer, with its Metal1."""
    inner = outer.enlarged(-width, -width)
    ring = db.Region(outer) - db.Region(inner)
    cell.shapes(layer(layout, "Activ")).insert(ring)
    if implant:
        grown = db.Region(outer.enlarged(implant, implant)) - db.Region(inner.enlarged(-implant, -implant))
        cell.shapes(layer(layout, "pSD")).insert(grown)
    inset = rule("Cnt.c")
    metal = db.Region(outer.enlarged(-inset, -inset)) - db.Region(inner.enlarged(inset, inset))
    cell.shapes(layer(layout, "Metal1")).insert(metal)

    # Contacts along each side, kept clear of the corners so that two sides' contacts keep Cnt.b
    size, corner = rule("Cnt.a"), width + rule("Cnt.b")
    sides = [
        (outer.left + corner, outer.right - corner, outer.bottom + inset, True),
        (outer.left + corner, outer.right - corner, outer.top - inset - size, True),
        (outer.bottom + corner, outer.top - corner, outer.left + inset, False),
        (outer.bottom + corner, outer.top - corner, outer.right - inset - size, False),
    ]
    for start, stop, across, horizontal in sides:
        count = (stop - start - size) // contact_pitch + 1
        first = start + ((stop - start) - ((count - 1) * contact_pitch + size)) // 10 * 5
        for n in range(count):
            along = first + n * contact_pitch
            box = db.Box(along, across, along + size, across + size) if horizontal else db.Box(across, along, across + size, along + size)
            cell.shapes(layer(layout, "Cont")).insert(box)


def gc_matrix(layout, params, name="gc_matrix_16x16"):
    """Draw the matrix of params.rows x params.columns tiles with its rings and pins."""
    rows, columns = params.rows, params.columns
    if rows < 2 or columns < 2 or rows % 2 or columns % 2:
        raise DrawError(f"rows = {rows}, columns = {columns}: the mirrored tiles come in pairs, so both must be even and at least 2")
    tile = gc_tile(layout, params)
    cell = layout.create_cell(name)

    # One 2x2 block of mirrored tiles, stepped over the matrix
    block = layout.create_cell(f"{tile.cell.name}_block")
    for row in range(2):
        for column in range(2):
            block.insert(db.CellInstArray(tile.cell.cell_index(), tile_transform(tile, row, column)))
    cell.insert(db.CellInstArray(block.cell_index(), db.Trans(), db.Vector(2 * tile.width, 0),
                                 db.Vector(0, 2 * tile.height), columns // 2, rows // 2))

    matrix = cell.bbox()
    n_outer = matrix.enlarged(RING_CLEARANCE + RING_WIDTH, RING_CLEARANCE + RING_WIDTH)
    _ring(layout, cell, n_outer, RING_WIDTH, CONTACT_PITCH)
    nwell = n_outer.enlarged(rule("NW.e"), rule("NW.e"))
    cell.shapes(layer(layout, "NWell")).insert(nwell)
    p_outer = nwell.enlarged(rule("NW.f") + RING_WIDTH, rule("NW.f") + RING_WIDTH)
    _ring(layout, cell, p_outer, RING_WIDTH, CONTACT_PITCH, implant=rule("pSD.c1"))
    edge = p_outer.enlarged(rule("pSD.c1"), rule("pSD.c1"))

    ports = {}
    half = rule("Mn.a") // 2
    for column in range(columns):
        mirror = column % 2
        for port, x_tile, upward in (("WBL", tile.wbl_x, True), ("RBL", tile.rbl_x, False)):
            x = (column + mirror) * tile.width + (-x_tile if mirror else x_tile)
            if upward:
                wire = db.Box(x - half, rows * tile.height, x + half, edge.top + PIN_LENGTH)
                pin = db.Box(wire.left, wire.top - PIN_LENGTH // 2, wire.right, wire.top)
            else:
                wire = db.Box(x - half, edge.bottom - PIN_LENGTH, x + half, 0)
                pin = db.Box(wire.left, wire.bottom, wire.right, wire.bottom + PIN_LENGTH // 2)
            cell.shapes(layer(layout, "Metal2")).insert(wire)
            ports[f"{port}{column}"] = ("Metal2", pin)
    ring_inner = n_outer.enlarged(-rule("Cnt.c"), -rule("Cnt.c"))
    for row in range(rows):
        mirror = row % 2
        y = (row + mirror) * tile.height + (-tile.vdd_y if mirror else tile.vdd_y)
        for left, right in ((ring_inner.left, 0), (columns * tile.width, ring_inner.right)):
            cell.shapes(layer(layout, "Metal1")).insert(db.Box(left, y - rule("M1.a") // 2, right, y + rule("M1.a") // 2))
        for port, y_tile in (("WWL", tile.wwl_y), ("RWL", tile.rwl_y)):
            y = (row + mirror) * tile.height + (-y_tile if mirror else y_tile)
            wire = db.Box(edge.left - PIN_LENGTH, y - half, 0, y + half)
            pin = db.Box(wire.left, wire.bottom, wire.left + PIN_LENGTH // 2, wire.top)
            cell.shapes(layer(layout, "Metal3")).insert(wire)
            ports[f"{port}{row}"] = ("Metal3", pin)

    # Supply pins on the left side of each ring's Metal1
    inset = rule("Cnt.c")
    for port, outer in (("VDD", n_outer), ("VSS", p_outer)):
        middle = outer.center().y
        ports[port] = ("Metal1", db.Box(outer.left + inset, middle - 500, outer.left + RING_WIDTH - inset, middle + 500))

    for port, (metal, pin) in ports.items():
        cell.shapes(layer(layout, f"{metal}.pin")).insert(pin)
        cell.shapes(layer(layout, f"{metal}.text")).insert(db.Text(port, db.Trans(pin.center())))
    return Matrix(cell, tile, rows, columns, ports, edge, {"VDD": n_outer, "VSS": p_outer})
