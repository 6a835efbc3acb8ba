"""rbl_sense: the read bitline sense path below one column of the matrix."""

from dataclasses import dataclass
from itertools import combinations

import klayout.db as db

from ...devices import DrawError, layer, mos
from ...tech import rule, up
from . import EDGE, EDGE_NWELL, EDGE_PSD, TRACK, Drawn, box, pin, via

ENDCAP = rule("Vn.c1")      # also the end cap of the metal above a via, rules M2.c1 and M3.c1
RAIL = 300                  # rails and ties
PAD = (240, 600)            # Metal2 under a Via2, rule Mn.d
BAR = rule("V1.a") + 2 * rule("V1.c")

# Device: kind, drain, gate, source
DEVICES = {
    "discharge_n": ("nmos", "RBL", "RBL_DIS", "VSS"),
    "sense_n": ("nmos", "S", "RBL", "VSS"),
    "sense_p": ("pmos", "S", "RBL", "VDD"),
    "buffer_p": ("pmos", "SB", "S", "VDD"),
    "buffer_n": ("nmos", "SB", "S", "VSS"),
    "out_n": ("nmos", "DOUT", "SB", "VSS"),
    "out_p": ("pmos", "DOUT", "SB", "VDD"),
}
SUPPLIES = ("VDD", "VSS")

# Top to bottom, gate bars named by their net and rails by their supply. Each device sits between its
# own rail and the gate bar it shares with its inverter partner, so the P and N of an inverter face
# each other across a well edge, and RBL stays within the top three devices. The two VSS rails and
# the two VDD rails are joined on Metal3.
ORDER = ("RBL_DIS", "discharge_n", "VSS", "sense_n", "RBL", "sense_p", "VDD",
         "buffer_p", "S", "buffer_n", "VSS", "out_n", "SB", "out_p", "VDD")

# Spaces kept between stacked parts, by tag. Straps and gate bars touch, so they have no space.
SPACES = {}
for _first, _second, _space in (
        ("Activ", "Activ", rule("Act.b")),
        ("GatPoly", "GatPoly", rule("Gat.b")),
        ("GatPoly", "Activ", rule("Cnt.e")),
        ("Metal1", "Metal1", rule("M1.b")),
        ("Metal1", "Metal1.gate", rule("M1.b")),
        ("Metal1.gate", "Metal1.gate", rule("M1.b")),
        ("Metal1.bar", "Metal1", rule("M1.b")),
        # The rails may be joined to wider metal in the block, so they keep the wide-line space
        ("Metal1.rail", "Metal1", rule("M1.e")),
        ("Metal1.rail", "Metal1.gate", rule("M1.e")),
        ("Metal1.rail", "Metal1.bar", rule("M1.e")),
        ("Metal2", "Metal2", rule("Mn.b")),
        ("Metal3", "Metal3", rule("Mn.b")),
        ("NWell", "Activ.n", rule("NW.d")),
        ("NWell", "Activ.ptie", rule("NW.f")),
        ("pSD", "pSD", rule("pSD.b")),
        ("pSD", "Activ.n", rule("pSD.d")),
        ("pSD", "gate.n", rule("pSD.j")),
        ("pSD", "Activ.ntie", rule("pSD.d1"))):
    SPACES[_first, _second] = SPACES[_second, _first] = _space

MARGINS = {"NWell": EDGE_NWELL, "pSD": EDGE_PSD}


@dataclass
class Part:
    """One device as placed across the column, before it is stacked."""

    name: str
    device: object
    trans: db.Trans
    track: int
    vias: list                 # (x, y) of each drain Via1
    jogs: list                 # Metal1 from drain columns out under the track
    spine: db.Box = None       # joining the source rows of a device turned along the column

    def metal(self, terminal, dy=0):
        return [shape.transformed(self.trans).moved(0, dy) for shape in self.device.metal[terminal]]

    def stubs(self, dy=0):
        """Metal1 from each source row over to the spine."""
        if not self.spine:
            return []
        return [db.Box(min(self.spine.left, row.left), row.bottom, max(self.spine.right, row.right), row.top)
                for row in self.metal("S", dy)]


def _sizes(devices, names):
    return ", ".join(f"{name} (w = {devices[name].w:g}, l = {devices[name].l:g}, fingers = {devices[name].fingers})"
                     for name in names)


def _jog(x, y, track):
    """Metal2 from a Via1 at x over to the track line."""
    half = TRACK // 2
    if x == track:
        return None
    if x < track:
        return db.Box(x - rule("V1.a") // 2 - ENDCAP, y - half, track + half, y + half)
    return db.Box(track - half, y - half, x + rule("V1.a") // 2 + ENDCAP, y + half)


def _middle(low, high):
    return (low + high) // 10 * 5


def _part(layout, name, size, rail_above, track, width):
    """Draw a device and turn it to fit the column, with its drain as near its track as it goes."""
    kind = DEVICES[name][0]
    # P+Activ keeps rule NW.c inside the NWell band, which stops at the frame
    inset = rule("NW.c") if kind == "pmos" else EDGE

    def shift(extent, activ, target):
        """The x shift nearest target that keeps the device inside its bounds, or None."""
        low = max(EDGE - extent.left, inset - activ.left)
        high = min(width - EDGE - extent.right, width - inset - activ.right)
        return min(max(target, low), high) if low <= high else None

    def draw_mos(gate):
        try:
            return mos(layout, kind, size.w / size.fingers, size.l, size.fingers, gate=gate, well=False, implant=False)
        except DrawError as error:
            raise DrawError(f"{name}: {error}") from None

    # Channel across the column where it fits, so that a wide finger only makes the cell taller
    before = {cell.name for cell in layout.each_cell()}
    flat = draw_mos("bottom" if rail_above else "top")
    choices = []
    for code in (db.Trans.R0, db.Trans.M90):
        turn = db.Trans(code, 0, 0)
        drains = [(turn * db.Point(x, 0)).x for x in flat.columns[1::2]]
        drain = sum(drains) // len(drains)
        dx = shift(flat.cell.bbox().transformed(turn), flat.activ.transformed(turn), track - drain)
        if dx is not None:
            choices.append((abs(track - drain - dx), db.Trans(dx, 0) * turn))
    if choices:
        trans = min(choices, key=lambda choice: choice[0])[1]
        return Part(name, flat, trans, track, *_flat_drains(flat, trans, track))
    if flat.cell.name not in before:
        layout.delete_cell(flat.cell.cell_index())

    # Channel along the column, source rows toward the rail and the strap on the right
    upright = draw_mos("top")
    turn = db.Trans(db.Trans.R270 if rail_above else db.Trans.M45, 0, 0)
    extent = upright.cell.bbox().transformed(turn)
    drains = [shape.transformed(turn) for shape in upright.metal["D"]]
    sources = [shape.transformed(turn) for shape in upright.metal["S"]]
    spine = None
    if len(sources) > 1:
        right = min(row.left for row in drains) - rule("M1.b")
        spine = db.Box(right - rule("M1.a"), min(row.bottom for row in sources), right, max(row.top for row in sources))
        extent += spine
    row = drains[0]
    dx = shift(extent, upright.activ.transformed(turn), track - _middle(row.left, row.right))
    if dx is None:
        rules = "rules Mn.e and NW.c" if kind == "pmos" else "rule Mn.e"
        raise DrawError(f"{name}: w / fingers = {size.w:g} / {size.fingers} um with l = {size.l:g} um fits the "
                        f"{width} nm column neither across nor along it, inside the frame's edge spaces ({rules})")
    reach = rule("V1.a") // 2 + ENDCAP
    via_x = _middle(row.left, row.right) + dx
    if row.width() >= 2 * reach:
        via_x = min(max(track, row.left + dx + reach), row.right + dx - reach)
    vias = [(via_x, _middle(drain.bottom, drain.top)) for drain in drains]
    return Part(name, upright, db.Trans(dx, 0) * turn, track, vias, [], spine.moved(dx, 0) if spine else None)


def _flat_drains(device, trans, track):
    """Drain vias of a device across the column: on its track over a Metal1 jog where that keeps clear of the
    sources and the strap, else on the drain column."""
    half, reach = rule("V1.a") // 2, rule("V1.a") // 2 + ENDCAP
    others = db.Region([shape.transformed(trans) for shape in device.metal["S"] + device.metal["G"]])
    vias, jogs = [], []
    for column in (shape.transformed(trans) for shape in device.metal["D"]):
        y = _middle(column.bottom, column.top)
        jog = db.Box(min(column.left, track - reach), y - half - rule("V1.c"),
                     max(column.right, track + reach), y + half + rule("V1.c"))
        if column.left + rule("V1.c") <= track - half and track + half + rule("V1.c") <= column.right:
            vias.append((track, y))
        elif (others & db.Region(jog.enlarged(rule("M1.b"), rule("M1.b")))).is_empty():
            vias.append((track, y))
            jogs.append(jog)
        else:
            vias.append((_middle(column.left, column.right), y))
    return vias, jogs


def _device_shapes(part, width):
    device, trans = part.device, part.trans
    activ = device.activ.transformed(trans)
    gates = [gate.transformed(trans) for gate in device.gates]
    strap = part.metal("G")[0]
    shapes = [("Activ", activ), ("Metal1.gate", strap), ("GatPoly", strap)]
    shapes += [("GatPoly", poly.transformed(trans)) for poly in device.poly]
    shapes += [("Metal1", shape) for shape in part.metal("S") + part.metal("D") + part.stubs() + part.jogs]
    if part.spine:
        shapes.append(("Metal1", part.spine))
    reach = rule("V1.a") // 2 + ENDCAP
    for x, y in part.vias:
        jog = _jog(x, y, part.track)
        shapes.append(("Metal2", jog or db.Box(x - TRACK // 2, y - reach, x + TRACK // 2, y + reach)))
    if device.kind == "nmos":
        return shapes + [("Activ.n", activ)] + [("gate.n", gate) for gate in gates]
    low = min(activ.bottom - rule("pSD.c"), min(gate.bottom for gate in gates) - rule("pSD.i"))
    high = max(activ.top + rule("pSD.c"), max(gate.top for gate in gates) + rule("pSD.i"))
    return shapes + [("pSD", db.Box(0, low, width, high)),
                     ("NWell", db.Box(0, activ.bottom - rule("NW.c"), width, activ.top + rule("NW.c")))]


def _rail_shapes(net, x, width):
    band = db.Box(0, -RAIL // 2, width, RAIL // 2)
    # Ties stop short of the frame, inside the NWell band and the pSD band that run through it
    tie = band.enlarged(-(rule("NW.e") if net == "VDD" else EDGE), 0)
    reach = rule("V1.a") // 2 + ENDCAP
    shapes = [("Metal1.rail", band), ("Activ", tie),
              ("Metal2", db.Box(x - PAD[0] // 2, -PAD[1] // 2, x + PAD[0] // 2, PAD[1] // 2)),
              ("Metal3", db.Box(x - TRACK // 2, -reach, x + TRACK // 2, reach))]
    if net == "VSS":
        return shapes + [("Activ.ptie", tie), ("pSD", band.enlarged(0, rule("pSD.c1")))]
    return shapes + [("Activ.ntie", tie), ("NWell", band.enlarged(0, rule("NW.e")))]


def _bar_shapes(net, x, straps, width):
    reach = rule("V1.a") // 2 + ENDCAP
    bar = db.Box(min([strap.left for strap in straps] + [x - reach]), 0,
                 max([strap.right for strap in straps] + [x + reach]), BAR)
    shapes = [("Metal1.bar", bar)]
    if net == "RBL_DIS":
        y = BAR // 2
        shapes += [("Metal2", db.Box(x - PAD[0] // 2, y - PAD[1] // 2, x + PAD[0] // 2, y + PAD[1] // 2)),
                   ("Metal3", db.Box(0, y - TRACK // 2, width, y + TRACK // 2))]
    return shapes


def _below(placed, shapes):
    """How far shapes must move down to keep their spaces from everything placed."""
    shift = None
    for tag, new in shapes:
        for other, old in placed:
            space = SPACES.get((tag, other))
            if space is None or new.left >= old.right + space or old.left >= new.right + space:
                continue
            limit = old.bottom - space - new.top
            shift = limit if shift is None else min(shift, limit)
    return 0 if shift is None else shift // 5 * 5


def draw(layout, devices, frame):
    """Draw rbl_sense to a ColumnFrame from the sizes of load_periphery()["rbl_sense"]."""
    if layout.cell("rbl_sense"):
        raise DrawError("a cell named rbl_sense already exists in this layout")
    width = frame.width
    middle = _middle(frame.wbl_x, frame.rbl_x)
    if (middle - frame.wbl_x < PAD[0] // 2 + rule("Mn.b") + TRACK // 2 or frame.wbl_x - PAD[0] // 2 < EDGE
            or frame.rbl_x + PAD[0] // 2 > width - EDGE):
        raise DrawError(f"frame wbl_x = {frame.wbl_x}, rbl_x = {frame.rbl_x} nm in a {width} nm column leave no "
                        f"Metal2 track between the bitlines (rules Mn.a and Mn.b)")
    # S passes buffer_p and SB passes out_n on the far track from their drains, so that those drains reach
    # their own tracks with the Metal2 jogs of a device turned along the column
    tracks = {"RBL": frame.rbl_x, "S": frame.wbl_x, "SB": frame.rbl_x, "DOUT": frame.wbl_x,
              "RBL_DIS": middle, "VSS": middle, "VDD": frame.rbl_x}

    # Devices across the column
    parts = {name: _part(layout, name, devices[name], ORDER[index - 1] in SUPPLIES, tracks[DEVICES[name][1]], width)
             for index, name in enumerate(ORDER) if name in DEVICES}

    # Stack, top down
    placed, shifts, stacked = [], [], []
    for index, name in enumerate(ORDER):
        if name in parts:
            shapes = _device_shapes(parts[name], width)
        elif name in SUPPLIES:
            shapes = _rail_shapes(name, tracks[name], width)
        else:
            straps = [parts[other].metal("G")[0] for other in ORDER[max(index - 1, 0):index + 2] if other in parts]
            shapes = _bar_shapes(name, tracks[name], straps, width)
        shift = _below(placed, shapes)
        shifts.append(shift)
        stacked.append([(tag, shape.moved(0, shift)) for tag, shape in shapes])
        placed += stacked[-1]

    cell = layout.create_cell("rbl_sense")
    routes = {}
    points = {net: [] for net in tracks}

    def wire(metal, net, shape):
        cell.shapes(layer(layout, metal)).insert(shape)
        routes.setdefault((metal, net), []).append(shape)
        return shape

    def tagged(index, tag):
        return [shape for other, shape in stacked[index] if other == tag]

    for index, name in enumerate(ORDER):
        shift = shifts[index]

        # Rail over its tie, with the via stack to the other rail of its supply
        if name in SUPPLIES:
            wire("Metal1", name, tagged(index, "Metal1.rail")[0])
            tie = tagged(index, "Activ")[0]
            cell.shapes(layer(layout, "Activ")).insert(tie)
            size, pitch = rule("Cnt.a"), rule("Cnt.a") + rule("Cnt.b") + 20
            count = (tie.width() - 2 * rule("Cnt.c") - size) // pitch + 1
            first = (width - (count - 1) * pitch - size) // 10 * 5
            for n in range(count):
                box(cell, "Cont", first + n * pitch, shift - size // 2, first + n * pitch + size, shift + size // 2)
            x = tracks[name]
            via(cell, "Via1", x, shift)
            via(cell, "Via2", x, shift)
            wire("Metal2", name, tagged(index, "Metal2")[0])
            wire("Metal3", name, tagged(index, "Metal3")[0])
            points[name].append((x, shift))

        # Gate bar, with the Via1 to its net's track
        elif name not in parts:
            bar = wire("Metal1", name, tagged(index, "Metal1.bar")[0])
            x, y = tracks[name], _middle(bar.bottom, bar.top)
            via(cell, "Via1", x, y)
            points[name].append((x, y))
            if name == "RBL_DIS":
                via(cell, "Via2", x, y)
                wire("Metal2", name, tagged(index, "Metal2")[0])
                rbl_dis = wire("Metal3", name, tagged(index, "Metal3")[0])

        # Device, its sources down to the rail, its strap to the bar and its drains to the track
        else:
            part = parts[name]
            _, drain, gate, source = DEVICES[name]
            cell.insert(db.CellInstArray(part.device.cell.cell_index(), db.Trans(0, shift) * part.trans))
            rail_index = index - 1 if ORDER[index - 1] in SUPPLIES else index + 1
            bar_index = 2 * index - rail_index
            rail_y = shifts[rail_index]
            bar = tagged(bar_index, "Metal1.bar")[0]
            for terminal, net in (("S", source), ("D", drain), ("G", gate)):
                routes.setdefault(("Metal1", net), []).extend(part.metal(terminal, shift))
            sources = part.metal("S", shift)
            if part.spine:
                spine = wire("Metal1", source, part.spine.moved(0, shift))
                for stub in part.stubs(shift):
                    wire("Metal1", source, stub)
                sources = [spine]
            for row in sources:
                middle = _middle(row.bottom, row.top)
                wire("Metal1", source, db.Box(row.left, min(middle, rail_y), row.right, max(middle, rail_y)))
            strap = part.metal("G", shift)[0]
            middle, bar_y = _middle(strap.bottom, strap.top), _middle(bar.bottom, bar.top)
            wire("Metal1", gate, db.Box(strap.left, min(middle, bar_y), strap.right, max(middle, bar_y)))
            for jog in part.jogs:
                wire("Metal1", drain, jog.moved(0, shift))
            for x, y in part.vias:
                y += shift
                via(cell, "Via1", x, y)
                jog = _jog(x, y, part.track)
                if jog:
                    wire("Metal2", drain, jog)
                points[drain].append((part.track, y))
            activ = part.device.activ.transformed(db.Trans(0, shift) * part.trans)
            if max(abs(activ.top - rail_y), abs(activ.bottom - rail_y)) > rule("LU.a"):
                raise DrawError(f"{_sizes(devices, [name])}: Activ more than {rule('LU.a') / 1000:g} um from the tie "
                                f"under its rail (rules LU.a and LU.b)")

    # Wells and implants
    for tag, name in (("NWell", "NWell"), ("pSD", "pSD")):
        shapes = db.Region([shape for index in range(len(ORDER)) for shape in tagged(index, tag)])
        closing = (rule("NW.b") if tag == "NWell" else rule("pSD.b")) // 2
        cell.shapes(layer(layout, name)).insert(shapes.sized(0, closing, 2).sized(0, -closing, 2))

    # Frame
    top, bottom = None, None
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3", "Via1", "Via2", "pSD", "NWell"):
        extent = cell.bbox(layer(layout, name))
        if extent.empty():
            continue
        margin = MARGINS.get(name, EDGE)
        top = extent.top + margin if top is None else max(top, extent.top + margin)
        bottom = extent.bottom - margin if bottom is None else min(bottom, extent.bottom - margin)
    height = up(top - bottom)
    top = bottom + height

    # Tracks on Metal2, RBL from the top edge and DOUT to the bottom edge, and the supply joins on Metal3
    reach = rule("V1.a") // 2 + ENDCAP
    for net in ("RBL", "S", "SB", "DOUT"):
        ys = [y for _, y in points[net]]
        high = top if net == "RBL" else max(ys) + reach
        low = bottom if net == "DOUT" else min(ys) - reach
        wire("Metal2", net, db.Box(tracks[net] - TRACK // 2, low, tracks[net] + TRACK // 2, high))
    for net in SUPPLIES:
        ys = [y for _, y in points[net]]
        x = tracks[net]
        wire("Metal3", net, db.Box(x - TRACK // 2, min(ys) - reach, x + TRACK // 2, max(ys) + reach))

    # Notches between the pieces of a net, filled
    for (metal, net), shapes in list(routes.items()):
        pieces = db.Region(shapes).merged()
        half = (rule("M1.b") if metal == "Metal1" else rule("Mn.b")) // 2
        fill = pieces.sized(half).sized(-half) - pieces
        cell.shapes(layer(layout, metal)).insert(fill)
        routes[metal, net] = list((pieces + fill).merged().each())

    # Nets kept apart on every metal
    for metal, space, rule_name in (("Metal1", rule("M1.b"), "M1.b"), ("Metal2", rule("Mn.b"), "Mn.b"),
                                    ("Metal3", rule("Mn.b"), "Mn.b")):
        nets = {net: db.Region(shapes) for (name, net), shapes in routes.items() if name == metal}
        for (one, first), (two, second) in combinations(nets.items(), 2):
            if not (first & second).is_empty() or not first.separation_check(second, space).is_empty():
                names = [name for name, nets in DEVICES.items() if {one, two} & set(nets)]
                raise DrawError(f"{_sizes(devices, names)}: {metal} of {one} and {two} would come closer than "
                                f"{space} nm (rule {rule_name})")

    # Origin on the lower left corner, and the pins
    cell.transform(db.Trans(0, -bottom))
    drawn = Drawn(cell, width, height)

    def moved(shape):
        return shape.moved(0, -bottom)

    rails = {net: moved(tagged(ORDER.index(net), "Metal1.rail")[0]) for net in SUPPLIES}
    pin(drawn, "RBL", "Metal2", db.Box(frame.rbl_x - TRACK // 2, height - TRACK, frame.rbl_x + TRACK // 2, height))
    pin(drawn, "RBL_DIS", "Metal3", moved(rbl_dis))
    pin(drawn, "DOUT", "Metal2", db.Box(frame.wbl_x - TRACK // 2, 0, frame.wbl_x + TRACK // 2, TRACK))
    pin(drawn, "VDD", "Metal1", rails["VDD"])
    pin(drawn, "VSS", "Metal1", rails["VSS"])
    return drawn
