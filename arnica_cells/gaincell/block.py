"""gc_array_16x16: the matrix with its row drivers on the left, write drivers above and sense path below,
and the park generator above the row drivers.

Row cells follow the tiles' rows and column cells the tiles' columns, mirrored as the tiles are. The
supply strips of the row cells (Metal2) run past the matrix's rings to the rails of the column cells
(Metal1), which are drawn out past the matrix's left edge to meet them; Metal2 jumpers join the
matrix's two rings to those rails.

park_gen stands above the top ends of the strips, turned about y so that its ports come down
between the row drivers' strips: VDD and VSS on Metal2 to the write drivers' rails, VPARK on
Metal2 to a Metal3 line that joins the write drivers' VPARK, and PARK_EN on Metal2 to a Metal3
line that runs out to the block's left edge.
"""

from dataclasses import dataclass

import klayout.db as db

from ..devices import DrawError, layer
from ..tech import rule, up
from . import park_gen as park_generator
from .array import PIN_LENGTH, gc_matrix
from .periphery import TRACK, column_frame, row_frame, via
from .periphery import rbl_sense, rwl_driver, wbl_driver, wwl_driver

ROW_CELLS = {"wwl_driver": wwl_driver, "rwl_driver": rwl_driver}
COLUMN_CELLS = {"wbl_driver": wbl_driver, "rbl_sense": rbl_sense}

ROW_GAP = 2500      # matrix's substrate ring to the row drivers, and between the two row drivers
COLUMN_GAP = 1000   # end of the matrix's bitline stubs to the column cells
RAIL_REACH = 1000   # strips and rails beyond the last one they meet
JUMPER = 400        # Metal2 width of the jumpers from the rings
PARK_GAP = 1500     # top ends of the strips to park_gen's substrate ring


@dataclass
class Block:
    cell: db.Cell
    matrix: object
    ports: dict            # port: (metal, db.Box)


def _box(cell, name, box):
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def periphery_cell(layout, name, tile, devices):
    """Draw one periphery cell in its frame."""
    if name in ROW_CELLS:
        return ROW_CELLS[name].draw(layout, devices[name], row_frame(tile))
    return COLUMN_CELLS[name].draw(layout, devices[name], column_frame(tile))


def gc_array(layout, params, devices, park, name="gc_array_16x16"):
    """Draw the block from the gain-cell parameters, the periphery's device sizes and the park
    generator's parameter set (load_park())."""
    matrix = gc_matrix(layout, params)
    tile, rows, columns = matrix.tile, params.rows, params.columns
    rows_frame, columns_frame = row_frame(tile), column_frame(tile)
    cells = {cell_name: periphery_cell(layout, cell_name, tile, devices)
             for cell_name in {**ROW_CELLS, **COLUMN_CELLS}}
    for cell_name, drawn in cells.items():
        if cell_name in ROW_CELLS and drawn.height != tile.height:
            raise DrawError(f"{cell_name} is {drawn.height} nm high, the tile {tile.height} nm: "
                            "a row cell is one tile high")
        if cell_name in COLUMN_CELLS and drawn.width != tile.width:
            raise DrawError(f"{cell_name} is {drawn.width} nm wide, the tile {tile.width} nm: "
                            "a column cell is one tile wide")

    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(matrix.cell.cell_index(), db.Trans()))
    edge = matrix.edge
    ports = {}
    wwl, rwl, wbl, rbl = (cells[n] for n in ("wwl_driver", "rwl_driver", "wbl_driver", "rbl_sense"))

    # Row cells, right to left, mirrored about x in odd rows as the tiles are
    rwl_x = edge.left - ROW_GAP - rwl.width
    wwl_x = rwl_x - ROW_GAP - wwl.width
    left = wwl_x - PIN_LENGTH
    height = tile.height
    for row in range(rows):
        mirror = row % 2
        for x, drawn in ((wwl_x, wwl), (rwl_x, rwl)):
            trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, x, (row + mirror) * height)
            cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))

        def y_of(local):
            return (row + mirror) * height + (-local if mirror else local)

        half = TRACK // 2
        stub = edge.left - PIN_LENGTH
        for port, start, stop, track in (("WWL_EN", left, wwl_x, rows_frame.wwl_en_y),
                                          ("RWL_EN", left, rwl_x, rows_frame.rwl_en_y),
                                          (None, wwl_x + wwl.width, stub, rows_frame.wwl_y),
                                          (None, rwl_x + rwl.width, stub, rows_frame.rwl_y)):
            y = y_of(track)
            _box(cell, "Metal3", db.Box(start, y - half, stop, y + half))
            if port:
                ports[f"{port}{row}"] = ("Metal3", db.Box(start, y - half, start + PIN_LENGTH // 2, y + half))

    # Column cells, mirrored about y in odd columns
    width = tile.width
    wbl_y = edge.top + PIN_LENGTH + COLUMN_GAP
    rbl_y = edge.bottom - PIN_LENGTH - COLUMN_GAP - rbl.height
    for column in range(columns):
        mirror = column % 2
        for y, drawn in ((wbl_y, wbl), (rbl_y, rbl)):
            trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, (column + mirror) * width, y)
            cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))

        def x_of(local):
            return (column + mirror) * width + (-local if mirror else local)

        half = rule("Mn.a") // 2
        x = x_of(columns_frame.wbl_x)
        _box(cell, "Metal2", db.Box(x - half, edge.top + PIN_LENGTH // 2, x + half, wbl_y))
        x = x_of(columns_frame.rbl_x)
        _box(cell, "Metal2", db.Box(x - half, rbl_y + rbl.height, x + half, edge.bottom - PIN_LENGTH // 2))
        for port, drawn, y0, local in (("DIN", wbl, wbl_y, "DIN"), ("DOUT", rbl, rbl_y, "DOUT")):
            metal, box = drawn.ports[local]
            placed = box.transformed(db.Trans(db.Trans.M90 if mirror else db.Trans.R0, (column + mirror) * width, y0))
            ports[f"{port}{column}"] = (metal, _box(cell, metal, placed))

    # Globals of the column cells, drawn out to the left past the matrix
    for drawn, y0, globals_ in ((wbl, wbl_y, ("WE", "VPARK")), (rbl, rbl_y, ("RBL_DIS",))):
        for port in globals_:
            metal, box = drawn.ports[port]
            wire = _box(cell, metal, db.Box(edge.left - PIN_LENGTH, y0 + box.bottom, 0, y0 + box.top))
            ports[port] = (metal, db.Box(wire.left, wire.bottom, wire.left + PIN_LENGTH // 2, wire.top))

    # Supplies: row strips down and up to the column rails, which reach left to meet them
    strips = {}
    for x0, drawn in ((wwl_x, wwl), (rwl_x, rwl)):
        for port in ("VDD", "VSS", "VNEG"):
            if port in drawn.ports:
                metal, box = drawn.ports[port]
                if metal != "Metal2":
                    raise DrawError(f"{port} of {drawn.cell.name} is on {metal}; "
                                    "the row cells' supply strips are on Metal2")
                strips.setdefault(port, []).append((x0 + box.left, x0 + box.right))
    rails = {}
    for drawn, y0 in ((wbl, wbl_y), (rbl, rbl_y)):
        for port in ("VDD", "VSS"):
            metal, box = drawn.ports[port]
            if metal != "Metal1":
                raise DrawError(f"{port} of {drawn.cell.name} is on {metal}; the column cells' rails are on Metal1")
            rails.setdefault(port, []).append((y0 + box.bottom, y0 + box.top))
    bottom = min(low for spans in rails.values() for low, _ in spans) - RAIL_REACH
    top = max(high for spans in rails.values() for _, high in spans) + RAIL_REACH
    leftmost = min(low for spans in strips.values() for low, _ in spans) - RAIL_REACH
    for port, spans in rails.items():
        for low, high in spans:
            _box(cell, "Metal1", db.Box(leftmost, low, 0, high))
    for port, spans in strips.items():
        for low, high in spans:
            _box(cell, "Metal2", db.Box(low, bottom, high, 0))
            _box(cell, "Metal2", db.Box(low, rows * height, high, top))
            for rail_low, rail_high in rails.get(port, []):
                _vias(cell, db.Box(low, rail_low, high, rail_high))
    for port, spans in strips.items():
        low, high = spans[0]
        ports[port] = ("Metal2", db.Box(low, bottom, high, bottom + PIN_LENGTH))

    # Jumpers from the corners of the matrix's rings down and up to the rails of the same net
    half = JUMPER // 2
    for port, ring in matrix.rings.items():
        x = ring.left + matrix.ring_width // 2
        for rail_low, rail_high in rails[port]:
            y = ring.top - matrix.ring_width // 2 if rail_low > edge.top else ring.bottom + matrix.ring_width // 2
            low, high = sorted((y, (rail_low + rail_high) // 2))
            _box(cell, "Metal1", db.Box(x - half, y - half, x + half, y + half))
            _box(cell, "Metal2", db.Box(x - half, low - half, x + half, high + half))
            _vias(cell, db.Box(x - half, y - half, x + half, y + half))
            _vias(cell, db.Box(x - half, rail_low, x + half, rail_high))

    _place_park(cell, park_generator.draw(layout, park), strips, rails, edge, top, left, ports)

    for port, (metal, box) in ports.items():
        cell.shapes(layer(layout, f"{metal}.pin")).insert(box)
        cell.shapes(layer(layout, f"{metal}.text")).insert(db.Text(port, db.Trans(box.center())))
    return Block(cell, matrix, ports)


def _place_park(cell, park, strips, rails, edge, top, left, ports):
    """park_gen above the strips' top ends, its ports centred in the widest gap between the strips."""
    spans = sorted(span for spans in strips.values() for span in spans)
    gaps = [(b[0] - a[1], a[1], b[0]) for a, b in zip(spans, spans[1:])]
    width, low, high = max(gaps)
    lefts = [box.left for _, box in park.ports.values()]
    rights = [box.right for _, box in park.ports.values()]
    # Turned about y: a port at x in park_gen lies at x0 - x in the block
    need = max(rights) - min(lefts) + 2 * rule("Mn.e")
    if need > width:
        raise DrawError(f"park_gen's ports span {need} nm with their spaces (rule Mn.e), and the widest gap "
                        f"between the row drivers' strips is {width} nm")
    x0 = up((low + high) // 2 + (max(rights) + min(lefts)) // 2)
    y0 = top + PARK_GAP
    cell.insert(db.CellInstArray(park.cell.cell_index(), db.Trans(db.Trans.M90, x0, y0)))
    placed = {net: box.transformed(db.Trans(db.Trans.M90, x0, y0)) for net, (_, box) in park.ports.items()}

    # Supplies down to the write drivers' rails of the same net
    for net in ("VDD", "VSS"):
        above = [(a, b) for a, b in rails[net] if a > edge.top]
        if not above:
            raise DrawError(f"no {net} rail of the write drivers for park_gen's {net}")
        low_rail = min(a for a, _ in above)
        port = placed[net]
        _box(cell, "Metal2", db.Box(port.left, low_rail, port.right, port.bottom))
        for a, b in above:
            _vias(cell, db.Box(port.left, a, port.right, b))

    # VPARK down to a Metal3 line that runs right to the write drivers' VPARK
    metal, line = ports["VPARK"]
    if metal != "Metal3":
        raise DrawError(f"VPARK of the write drivers is on {metal}; the park line joins it on Metal3")
    port = placed["VPARK"]
    y = line.center().y
    _box(cell, "Metal2", db.Box(port.left, y - TRACK // 2 - rule("Vn.c1"), port.right, port.bottom))
    _box(cell, "Metal3", db.Box(port.left, line.bottom, line.right, line.top))
    _via2(cell, db.Box(port.left, line.bottom, port.right, line.top))

    # PARK_EN down to a Metal3 line out to the left edge, where its pin is
    port = placed["PARK_EN"]
    y = top + PARK_GAP // 2
    half = TRACK // 2
    _box(cell, "Metal2", db.Box(port.left, y - half - rule("Vn.c1"), port.right, port.bottom))
    _box(cell, "Metal3", db.Box(left, y - half, port.right + rule("Vn.c1"), y + half))
    _via2(cell, db.Box(port.left, y - half, port.right, y + half))
    ports["PARK_EN"] = ("Metal3", db.Box(left, y - half, left + PIN_LENGTH // 2, y + half))


def _via2(cell, box):
    """A row of Via2 across box, on the pitch of rules V1.a and Vn.b, kept in by rule Mn.c."""
    size, pitch = rule("V1.a"), rule("V1.a") + rule("V1.b")
    count = max(1, (box.width() - 2 * rule("Mn.c") + rule("V1.b")) // pitch)
    x = box.left + (box.width() - count * pitch + rule("V1.b")) // 2 // 5 * 5 + size // 2
    for n in range(count):
        via(cell, "Via2", x + n * pitch, box.center().y)


def _vias(cell, box):
    """Via1 cuts on a grid inside box, kept in by rule V1.c and spaced by rule V1.b."""
    size, space, inset = rule("V1.a"), rule("V1.b"), rule("V1.c") + 5
    pitch = size + space
    counts = [max(1, (span - 2 * inset + space) // pitch) for span in (box.width(), box.height())]
    if min(box.width(), box.height()) < size + 2 * inset:
        raise DrawError(f"a {box.width()} x {box.height()} nm overlap is too small for a Via1 (rules V1.a and V1.c)")
    x0 = box.left + (box.width() - (counts[0] * pitch - space)) // 2 // 5 * 5
    y0 = box.bottom + (box.height() - (counts[1] * pitch - space)) // 2 // 5 * 5
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = x0 + i * pitch, y0 + j * pitch
            _box(cell, "Via1", db.Box(x, y, x + size, y + size))
