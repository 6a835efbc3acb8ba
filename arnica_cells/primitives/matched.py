"""Matched MOS pairs and current mirrors in one shared-diffusion strip, in common-centroid order."""

import re
from dataclasses import dataclass, field

import klayout.db as db

from ..devices import KINDS, DrawError, layer, mos, um_name
from ..tech import GRID, rule, up

HALF = rule("Cnt.a") // 2
LINE = rule("Cnt.a") + 2 * rule("M1.c1")    # Metal1 gate line, column strip and dummy pad, 260 nm
LINE_PITCH = LINE + rule("M1.b")
HEAD = rule("Cnt.a") + 2 * rule("Cnt.d")    # poly under a gate contact, 300 nm
TRACK = rule("Mn.a")
TRACK_PITCH = rule("Mn.a") + rule("Mn.b")
VIA_HALF = rule("V1.a") // 2
VIA_REACH = VIA_HALF + rule("Vn.c1")         # Vn.c1 is also the Metal2 end cap of rule M2.c1
TIE = rule("Cnt.a") + 2 * rule("Cnt.c")
CONTACT_PITCH = rule("Cnt.a") + rule("Cnt.b")
PIN_LENGTH = up(rule("Mn.d") / TRACK)       # a Metal2 stub this long meets rule M2.d at the track width


@dataclass
class Matched:
    """A drawn pair or mirror, with its origin at the lower left corner of its bounding box.

    pins maps each net to (metal, db.Box) on the cell's left edge. order is the finger order
    from left to right with D for a dummy, and gates holds the gate boxes over Activ of A, B and
    the dummies (D), in the cell's own nm.
    """

    cell: db.Cell
    width: int
    height: int
    pins: dict = field(default_factory=dict)
    kind: str = ""
    order: str = ""
    gates: dict = field(default_factory=dict)


def pair(layout, kind, w, l, fingers, pattern="ABBA", dummies=1, name=None):
    """A common-centroid pair with sources joined (S), drains DA and DB, gates GA and GB and body B.

    w (per finger) and l are in um, and fingers counts each device's fingers; finger_order()
    gives the order. Both devices lie in one Activ strip with the channel along x and meet only
    on source diffusion. The gates are contacted on Metal1 lines above the strip (GA nearest),
    the dummy gates above those on the body tie, and the drains and the source run on Metal2
    tracks below it. An nmos pair has a substrate tie and a pmos pair an NWell with its tie, both
    on B. Every pin is a Metal2 line ending on the cell's left edge.

    The dummies' diffusions take the net of the end column they share, which is DA for ABBA, and
    their gates go to B. LVS still counts such a dummy, so the schematic lists each one (for an
    nmos ABBA pair, XD1 DA VSS DA VSS sg13_lv_nmos w=2u l=2u ng=1).
    """
    return _draw(layout, "pair", kind, w, l, fingers, pattern, dummies, 1, name)


def mirror(layout, kind, w, l, fingers, pattern="ABBA", dummies=1, ratio=1, name=None):
    """A common-centroid mirror: A diode-connected on G, B with ratio times A's fingers on DB.

    Drawn as pair() is, with one gate line G that A's drains join from below. Pins G, DB, S and
    B. fingers counts A's fingers.
    """
    return _draw(layout, "mirror", kind, w, l, fingers, pattern, dummies, ratio, name)


def finger_order(pattern, fingers, ratio=1):
    """The order of A and B fingers from left to right, or a DrawError naming what can't be drawn.

    The pattern is repeated until A has `fingers` fingers, and each B of it is drawn `ratio`
    times: ABBA gives ABBA for 2 fingers and ABBAABBA for 4, and ABBBBA at ratio 2. The order
    must put the centroids of A and B at one point, and every run of fingers between the two
    ends must be even, since an odd one would put a drain between A and B. AB is the one
    exception: it places two single-finger devices side by side, where no one-row order can
    share a centroid, so their centroids lie one gate pitch apart.
    """
    letters = isinstance(pattern, str) and pattern and not set(pattern) - set("AB")
    if not letters or pattern.count("A") != pattern.count("B"):
        raise DrawError(f"pattern = {pattern!r}: a pattern is a string of A and B with as many of each, such as 'ABBA'")
    unit = pattern.count("A")
    if fingers % unit:
        raise DrawError(f"fingers = {fingers}: pattern {pattern} gives A {unit} fingers a repeat, so fingers "
                        f"must be a multiple of {unit}")
    order = "".join("B" * ratio if letter == "B" else "A" for letter in pattern) * (fingers // unit)
    runs = [len(run) for run in re.findall("A+|B+", order)]
    if any(length % 2 for length in runs[1:-1]):
        raise DrawError(f"pattern = {pattern!r}: gives {order}, where a run of odd length between the ends would "
                        f"put a drain between A and B, which share only source diffusion")
    if pattern != "AB":
        a = [n for n, letter in enumerate(order) if letter == "A"]
        b = [n for n, letter in enumerate(order) if letter == "B"]
        if sum(a) * len(b) != sum(b) * len(a):
            raise DrawError(f"pattern = {pattern!r}: gives {order}, whose A and B centroids differ")
    return order


def _length(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DrawError(f"{name} = {value!r}: give a length in um")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID:
        raise DrawError(f"{name} = {value} um is off the {GRID} nm drawing grid (SG13G2 Layout Rules, section 3.1)")
    return nm


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise DrawError(f"{name} = {value!r}: give a whole number, at least {least}")


def _draw(layout, role, kind, w, l, fingers, pattern, dummies, ratio, name):
    if kind not in KINDS:
        raise DrawError(f"kind = {kind!r}: the generators draw {' and '.join(KINDS)} only")
    w_nm, l_nm = _length("w", w), _length("l", l)
    _count("fingers", fingers, 1)
    _count("dummies", dummies, 0)
    _count("ratio", ratio, 1)
    order = finger_order(pattern, fingers, ratio)
    if name is None:
        name = f"{role}_{kind}_w{um_name(w_nm)}_l{um_name(l_nm)}_f{fingers}_{pattern}_d{dummies}"
        name += f"_r{ratio}" * (ratio > 1)
        existing = layout.cell(name)
    elif not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise DrawError(f"name = {name!r}: a cell name is letters, digits and underscores")
    elif layout.cell(name):
        raise DrawError(f"name = {name!r}: a cell of that name already exists in this layout")
    else:
        existing = None

    full = "D" * dummies + order + "D" * dummies
    device = mos(layout, kind, w_nm / 1000, l_nm / 1000, len(full), well=False, implant=False, areas=False)
    drains = {"A": "DA", "B": "DB"} if role == "pair" else {"A": "G", "B": "DB"}
    gate_nets = {"A": "GA", "B": "GB", "D": "B"} if role == "pair" else {"A": "G", "B": "G", "D": "B"}
    rows = ["GA", "GB"] if role == "pair" else ["G"]

    # Column nets: sources wherever A meets B, drains between them
    source = next(n for n in range(1, len(order)) if order[n] != order[n - 1]) % 2
    strip = ["S" if n % 2 == source else drains[order[min(n, len(order) - 1)]] for n in range(len(order) + 1)]
    nets = [strip[0]] * dummies + strip + [strip[-1]] * dummies
    tracks = [net for net in ("S", "DA", "DB") if net in nets]

    shapes = {}

    def put(layer_name, box):
        shapes.setdefault(layer_name, []).append(box)
        return box

    activ = device.activ
    columns = device.metal["S"] + device.metal["D"]
    metal_top = max(box.top for box in columns)
    metal_bottom = min(box.bottom for box in columns)

    # Gate lines above the strip, then the dummy row and the body tie
    row_y = {}
    y = up(max(activ.top + rule("Cnt.e") + HALF, metal_top + rule("M1.b") + LINE // 2))
    for net in rows:
        row_y[net] = y
        y += LINE_PITCH
    last = y - LINE_PITCH
    if dummies:
        row_y["B"] = y
        tie_bottom = up(y + HALF + rule("Cnt.e"))
    else:
        tie_bottom = up(last + max(LINE // 2 + rule("M1.b"), HEAD // 2 + rule("Gat.d")))
    if kind == "pmos":
        tie_bottom = max(tie_bottom, up(activ.top + rule("pSD.i") + rule("pSD.d1")))
    tie = put("Activ", db.Box(activ.left, tie_bottom, activ.right, tie_bottom + TIE))
    put("Metal1", tie)
    count = (tie.width() - 2 * rule("Cnt.c") + rule("Cnt.b")) // CONTACT_PITCH
    first = tie.left + (tie.width() - count * CONTACT_PITCH + rule("Cnt.b")) // 2 // GRID * GRID
    for n in range(count):
        x = first + n * CONTACT_PITCH
        put("Cont", db.Box(x, tie.bottom + rule("Cnt.c"), x + rule("Cnt.a"), tie.top - rule("Cnt.c")))

    # Latch-up: the far edge of the strip from its own tie
    latch = "LU.a" if kind == "pmos" else "LU.b"
    if tie.bottom - activ.bottom > rule(latch):
        raise DrawError(f"w = {w} um puts the strip's far edge more than {rule(latch) / 1000:g} um from the body tie "
                        f"(rule {latch})")

    # Poly up to each finger's row, with a contact under its line or on the tie
    spans = {}
    for letter, gate in zip(full, device.gates):
        net = gate_nets[letter]
        y_row = row_y[net]
        cx = gate.left + gate.width() // 2 // GRID * GRID
        spread = up(max(0, HEAD - gate.width()) / 2)
        put("GatPoly", db.Box(gate.left, w_nm, gate.right, y_row + HEAD // 2))
        put("GatPoly", db.Box(gate.left - spread, y_row - HEAD // 2, gate.right + spread, y_row + HEAD // 2))
        put("Cont", db.Box(cx - HALF, y_row - HALF, cx + HALF, y_row + HALF))
        if net == "B":
            put("Metal1", db.Box(cx - LINE // 2, y_row - LINE // 2, cx + LINE // 2, tie.top))
        else:
            spans.setdefault(net, []).append(cx)

    # Diffusion columns up to a gate line or down to a Metal2 track
    track_y = {net: activ.bottom - TRACK // 2 - n * TRACK_PITCH for n, net in enumerate(tracks)}
    vias = {net: [] for net in tracks}
    for cx, net in zip(device.columns, nets):
        if net in row_y:
            put("Metal1", db.Box(cx - LINE // 2, metal_bottom, cx + LINE // 2, row_y[net]))
            spans[net].append(cx)
        else:
            y_track = track_y[net]
            put("Metal1", db.Box(cx - LINE // 2, y_track - VIA_REACH, cx + LINE // 2, metal_top))
            put("Via1", db.Box(cx - VIA_HALF, y_track - VIA_HALF, cx + VIA_HALF, y_track + VIA_HALF))
            vias[net].append(cx)

    lines = {}
    for net, points in spans.items():
        lines[net] = put("Metal1", db.Box(min(points) - LINE // 2, row_y[net] - LINE // 2,
                                          max(points) + LINE // 2, row_y[net] + LINE // 2))

    # Implant and well
    gate_span = db.Box(device.gates[0].left, 0, device.gates[-1].right, w_nm)
    if kind == "pmos":
        implant = activ.enlarged(rule("pSD.c"), rule("pSD.c")) + gate_span.enlarged(rule("pSD.i"), rule("pSD.i"))
        put("pSD", implant)
        put("NWell", activ.enlarged(rule("NW.c"), rule("NW.c")) + tie.enlarged(rule("NW.e"), rule("NW.e")))
    else:
        implant = tie.enlarged(rule("pSD.c1"), rule("pSD.c1"))
        short = -(-rule("pSD.k") // implant.height()) - implant.width()
        if short > 0:
            implant = implant.enlarged(up(short / 2), 0)
        put("pSD", implant)

    # Metal2 to the left edge: tracks, and a stub from each gate line and the tie
    bounds = device.cell.bbox()
    for boxes in shapes.values():
        for box in boxes:
            bounds += box
    left = bounds.left
    pins = {}
    for net in tracks:
        y_track = track_y[net]
        right = max(max(vias[net]) + VIA_REACH, left + PIN_LENGTH)
        put("Metal2", db.Box(left, y_track - TRACK // 2, right, y_track + TRACK // 2))
        pins[net] = db.Box(left, y_track - TRACK // 2, left + PIN_LENGTH, y_track + TRACK // 2)
    stubs = [(net, box.left + VIA_REACH, box.center().y) for net, box in lines.items()]
    stubs.append(("B", tie.left + VIA_REACH, tie.center().y))
    for net, x, y_stub in stubs:
        put("Via1", db.Box(x - VIA_HALF, y_stub - VIA_HALF, x + VIA_HALF, y_stub + VIA_HALF))
        put("Metal2", db.Box(left, y_stub - TRACK // 2, max(x + VIA_REACH, left + PIN_LENGTH), y_stub + TRACK // 2))
        pins[net] = db.Box(left, y_stub - TRACK // 2, left + PIN_LENGTH, y_stub + TRACK // 2)
    for boxes in shapes.values():
        for box in boxes:
            bounds += box

    # Origin to the lower left corner
    shift = db.Trans(-bounds.left, -bounds.bottom)
    gates = {}
    for letter, gate in zip(full, device.gates):
        gates.setdefault(letter, []).append(gate.transformed(shift))
    result = Matched(existing or layout.create_cell(name), bounds.width(), bounds.height(),
                     {net: ("Metal2", box.transformed(shift)) for net, box in pins.items()}, kind, full, gates)
    if existing:
        return result
    cell = result.cell
    cell.insert(db.CellInstArray(device.cell.cell_index(), shift))
    for layer_name, boxes in shapes.items():
        region = db.Region(boxes).merged()
        cell.shapes(layer(layout, layer_name)).insert(region.transformed(shift))
    return result
