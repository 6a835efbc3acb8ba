"""The array's periphery cells and the frames that they are drawn to.

Row cells (wwl_driver, rwl_driver) are one tile high and sit left of the matrix, mirrored about x
in odd rows as the tiles are. Column cells (wbl_driver above the matrix, rbl_sense below it) are
one tile wide, mirrored about y in odd columns. Each cell is drawn with its origin at its lower
left corner and keeps every shape inside its frame, so that the assembly places it by its frame
alone.

A row cell spans y from 0 to the tile height, and a column cell x from 0 to the tile width. A
shape that does not run from one of those two edges to the other keeps EDGE from both of them,
so that a cell abuts its own mirror image: EDGE is half the widest space among Activ, GatPoly,
Cont, Metal1 to Metal3 and the vias (rule Mn.e, 240 nm), and half of rule pSD.b for pSD. NWell
that stops short of an edge keeps half of rule NW.b from it, and nBuLay half of rule NBL.b.
Supply strips (row cells, Metal2, vertical) and rails (column cells, Metal1, horizontal) run from
edge to edge, so that abutting cells join them.

Metal3 tracks of a row cell, in the cell's own y: WWL and RWL at the tile's wordline tracks, then
WWL_EN and RWL_EN one Metal3 pitch above each other. A row cell uses Metal3 only on its own tracks
and leaves the other row cell's tracks free across its whole width, since the assembly draws the
feedthroughs over it; above HALF_METAL3 it has no Metal3 at all.
"""

from dataclasses import dataclass, field

import klayout.db as db

from ...devices import DrawError, layer
from ...tech import rule

EDGE = rule("Mn.e") // 2                # 120 nm: half the widest space of the routing layers
EDGE_PSD = rule("pSD.b") // 2 + 5       # 160 nm
EDGE_NWELL = rule("NW.b") // 2          # 310 nm
EDGE_NBL = rule("NBL.b") // 2           # 750 nm
TRACK = rule("Mn.a")                    # width of a Metal3 track
TRACK_PITCH = rule("Mn.a") + rule("Mn.b")


@dataclass(frozen=True)
class RowFrame:
    """The frame of a row cell: its height and its Metal3 tracks, in the cell's own nm."""

    height: int
    wwl_y: int
    rwl_y: int
    wwl_en_y: int
    rwl_en_y: int

    @property
    def half_metal3(self):
        """No Metal3 of a row cell lies above this y."""
        return self.height // 2


@dataclass(frozen=True)
class ColumnFrame:
    """The frame of a column cell: its width and its bitline x, in the cell's own nm."""

    width: int
    wbl_x: int
    rbl_x: int


def row_frame(tile):
    """Row cells are as high as the tile and carry its wordline tracks; the enables sit above them."""
    wwl_en = tile.rwl_y + TRACK_PITCH
    frame = RowFrame(tile.height, tile.wwl_y, tile.rwl_y, wwl_en, wwl_en + TRACK_PITCH)
    if frame.rwl_en_y + TRACK // 2 + EDGE > frame.half_metal3:
        raise DrawError(f"tile height = {tile.height} nm: the four Metal3 tracks of a row cell do not fit below "
                        f"half its height at the {TRACK_PITCH} nm pitch of rules Mn.a and Mn.b")
    return frame


def column_frame(tile):
    return ColumnFrame(tile.width, tile.wbl_x, tile.rbl_x)


@dataclass
class Drawn:
    """A drawn periphery cell: its frame size and its port pins as {port: (metal, db.Box)}."""

    cell: db.Cell
    width: int
    height: int
    ports: dict = field(default_factory=dict)


def box(cell, name, left, bottom, right, top):
    """A rectangle on a layer of tech.LAYERS; returns it."""
    shape = db.Box(left, bottom, right, top)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def via(cell, name, x, y):
    """One square cut of the exact width (Cont: rule Cnt.a; Via1 to Via4: rule V1.a) centred at x, y."""
    size = rule("Cnt.a") if name == "Cont" else rule("V1.a")
    return box(cell, name, x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)


def pin(drawn, port, metal, shape):
    """Label a port on metal in the cell: its pin shape and its text, and record it in drawn.ports."""
    cell = drawn.cell
    cell.shapes(layer(cell.layout(), f"{metal}.pin")).insert(shape)
    cell.shapes(layer(cell.layout(), f"{metal}.text")).insert(db.Text(port, db.Trans(shape.center())))
    drawn.ports[port] = (metal, shape)
