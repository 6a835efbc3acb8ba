"""Generators for sg13_lv_pmos, sg13_lv_nmos and the rppd resistor, drawn from the rules in tech.py."""

from dataclasses import dataclass, field

import klayout.db as db

from .tech import GRID, LAYERS, rule, snap, up

KINDS = ("pmos", "nmos")
MODELS = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}
STRAP = 310   # poly and Metal1 pad over a gate contact, square, so both meet their area rules


class DrawError(ValueError):
    """A size or option that the rules do not allow."""


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def um_name(value_nm):
    """0.15 um as '0p15', for cell names."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


@dataclass
class Mos:
    """A drawn MOS cell and where its terminals lie, in the cell's own nm.

    The channel runs along x, the narrow Activ strip spans y from 0 to w, and diffusion
    column 0 is at the left. Even columns are sources, odd ones drains.
    """

    cell: db.Cell
    kind: str
    w: int
    l: int
    fingers: int
    columns: list            # centre x of each diffusion column
    gates: list              # db.Box of each gate finger over Activ
    contact_rows: list       # centre y of the contacts in a column
    activ: db.Box            # bounding box of Activ
    poly: list = field(default_factory=list)   # db.Box of each finger's poly
    metal: dict = field(default_factory=dict)  # terminal: list of Metal1 boxes
    dogbone: bool = False


def _check(kind, w, l, fingers):
    if kind not in KINDS:
        raise DrawError(f"kind = {kind!r}: the generators draw {' and '.join(KINDS)} only")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise DrawError(f"fingers = {fingers!r}: a device needs a whole number of fingers, at least 1")
    try:
        w_nm, l_nm = snap(w), snap(l)
    except ValueError as error:
        raise DrawError(str(error)) from None
    if w_nm < rule("Act.a"):
        raise DrawError(f"w = {w} um is narrower than the {rule('Act.a') / 1000} um Activ width of rule Act.a")
    if l_nm < rule("Gat.a"):
        raise DrawError(f"l = {l} um is shorter than the {rule('Gat.a') / 1000} um 1.2 V gate length of rules Gat.a1 and Gat.a2")
    return w_nm, l_nm


def _contact_rows(w_nm, dogbone):
    """Centre y of each contact in a diffusion column."""
    size, space, inset = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c")
    if dogbone:
        return [w_nm // 2 // 5 * 5]
    count = max(1, (w_nm - 2 * inset + space) // (size + space))
    pitch = size + space
    span = count * size + (count - 1) * space
    first = up((w_nm - span) // 2) + size // 2
    return [first + n * pitch for n in range(count)]


def mos(layout, kind, w, l, fingers=1, gate=None, well=True, implant=True, tie=False, areas=True):
    """Draw a multi-finger MOS with shared diffusion and return a Mos.

    w and l are in um, w per finger. gate = "top" or "bottom" adds a poly strap with contacts
    and Metal1 over every finger; None leaves the poly ends bare for the caller to wire. well
    draws the NWell of a pmos and implant its pSD (an nmos needs neither), and tie adds a
    contacted well or substrate tie beside the device, on the side away from the gate strap.
    areas grows each diffusion Metal1 to rule M1.d and bare poly fingers to rule Gat.e; a
    caller that joins them into larger shapes may turn it off.
    """
    w_nm, l_nm = _check(kind, w, l, fingers)
    if gate not in (None, "top", "bottom"):
        raise DrawError(f"gate = {gate!r}: use 'top', 'bottom' or None")
    if tie and kind == "pmos" and not well:
        raise DrawError("tie = True on a pmos needs well = True: an NWell tie lies in the device's NWell (rule NW.e)")

    name = f"{kind}_w{um_name(w_nm)}_l{um_name(l_nm)}_f{fingers}"
    name += {"top": "_gt", "bottom": "_gb", None: ""}[gate]
    name += "_t" * bool(tie) + "_nw" * (kind == "pmos" and well) + "_i" * (kind == "pmos" and implant)
    name += "_m" * (not areas)
    existing = layout.cell(name)

    size, inset = rule("Cnt.a"), rule("Cnt.c")
    dogbone = w_nm < size + 2 * inset
    # A narrow device widens its Activ around each contact, and that widening keeps Gat.d from the gate.
    gap = rule("Gat.d") + inset if dogbone else rule("Cnt.f")
    rows = _contact_rows(w_nm, dogbone)

    columns, gates, x = [], [], inset + size // 2
    for finger in range(fingers + 1):
        columns.append(x)
        if finger < fingers:
            left = x + size // 2 + gap
            gates.append(db.Box(left, 0, left + l_nm, w_nm))
            x = left + l_nm + gap + size // 2
    length = columns[-1] + size // 2 + inset

    result = Mos(existing or layout.create_cell(name), kind, w_nm, l_nm, fingers, columns, gates, rows,
                 db.Box(0, 0, length, w_nm), dogbone=dogbone)
    cell = result.cell
    shapes = {"Cont": [], "Metal1": []}

    activ = db.Region(db.Box(0, 0, length, w_nm))
    if dogbone:
        reach = size // 2 + inset
        for cx in columns:
            activ.insert(db.Box(cx - reach, rows[0] - reach, cx + reach, rows[0] + reach))
    activ.merge()
    result.activ = activ.bbox()

    endcap = rule("Gat.c")
    if areas and gate is None and l_nm * (w_nm + 2 * endcap) < rule("Gat.e"):
        endcap = up((-(-rule("Gat.e") // l_nm) - w_nm) / 2)
    for box in gates:
        result.poly.append(db.Box(box.left, -endcap, box.right, w_nm + endcap))

    # Metal1 over each diffusion column, with the end-cap enclosure along the channel
    endcap_m1 = rule("M1.c1")
    half = size // 2
    metal1 = []
    for index, cx in enumerate(columns):
        bottom, top = rows[0] - half, rows[-1] + half
        box = db.Box(cx - half - endcap_m1, bottom, cx + half + endcap_m1, top)
        if areas and box.area() < rule("M1.d"):
            grow = up(-(-rule("M1.d") // box.width()) - box.height()) // 2 + 5
            box = box.enlarged(0, up(grow))
        metal1.append(box)
        result.metal.setdefault("S" if index % 2 == 0 else "D", []).append(box)

    # Poly strap with contacts over each finger
    strap = db.Region()
    if gate:
        top = gate == "top"
        if top:
            edge = max(result.activ.top + rule("Gat.d"), max(box.top for box in metal1) + rule("M1.b"))
            low = up(max(edge, result.activ.top + rule("Cnt.e") - rule("Cnt.d")))
        else:
            edge = min(result.activ.bottom - rule("Gat.d"), min(box.bottom for box in metal1) - rule("M1.b"))
            low = min(edge, result.activ.bottom - rule("Cnt.e") + rule("Cnt.d")) // 5 * 5 - STRAP
        band = db.Box(min(gates[0].left, gates[0].center().x - STRAP // 2), low,
                      max(gates[-1].right, gates[-1].center().x + STRAP // 2), low + STRAP)
        contact_low = band.bottom + (rule("Cnt.d") if top else STRAP - rule("Cnt.d") - size)
        for box in gates:
            cx = box.center().x
            shapes["Cont"].append(db.Box(cx - half, contact_low, cx + half, contact_low + size))
        if top:
            result.poly = [db.Box(p.left, -endcap, p.right, band.bottom) for p in result.poly]
        else:
            result.poly = [db.Box(p.left, band.top, p.right, w_nm + endcap) for p in result.poly]
        strap.insert(band)
        shapes["Metal1"].append(band)
        result.metal["G"] = [band]

    poly = db.Region(result.poly) + strap
    poly.merge()

    body = result.activ
    gate_span = db.Box(gates[0].left, 0, gates[-1].right, w_nm)
    psd = None
    if kind == "pmos" and implant:
        psd = body.enlarged(rule("pSD.c"), rule("pSD.c")) + gate_span.enlarged(rule("pSD.i"), rule("pSD.i"))
        shapes.setdefault("pSD", []).append(psd)
    if tie:
        strip, band, more = _tie(kind, body, gate_span, psd, metal1, poly.bbox(), 1 if gate == "bottom" else -1)
        activ.insert(strip)
        result.metal["B"] = [band]
        for name, boxes in more.items():
            shapes.setdefault(name, []).extend(boxes)
    if kind == "pmos" and well:
        nwell = body.enlarged(rule("NW.c"), rule("NW.c")) + activ.bbox().enlarged(rule("NW.e"), rule("NW.e"))
        shapes["NWell"] = [nwell]

    if existing:
        return result

    for name, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layer(layout, name)).insert(box)
    cell.shapes(layer(layout, "Activ")).insert(activ)
    cell.shapes(layer(layout, "GatPoly")).insert(poly)
    for cx in columns:
        for cy in rows:
            cell.shapes(layer(layout, "Cont")).insert(db.Box(cx - half, cy - half, cx + half, cy + half))
    for box in metal1:
        cell.shapes(layer(layout, "Metal1")).insert(box)
    return result


def _tie(kind, body, gate_span, psd, metal1, poly, side):
    """A contacted tie strip beside the device: N+ in the NWell of a pmos, P+ in the substrate of an nmos.

    side is -1 for below the device and +1 for above it. Returns the tie's Activ, its Metal1 and
    the other shapes by layer.
    """
    size, inset, height = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.a") + 2 * rule("Cnt.c")

    def edge(box):
        return box.top if side > 0 else box.bottom

    m1_edge = max(box.top for box in metal1) if side > 0 else min(box.bottom for box in metal1)
    gaps = [side * edge(body) + rule("Act.b"), side * m1_edge + rule("M1.b") - inset, side * edge(poly) + rule("Gat.d")]
    if kind == "pmos":
        gaps.append(side * edge(psd if psd else body) + rule("pSD.d1"))
    else:
        # P+ tie: its pSD keeps pSD.j from the gate and pSD.d from the N+ diffusion
        gaps += [side * edge(body) + rule("pSD.d") + rule("pSD.c1"), side * edge(gate_span) + rule("pSD.j") + rule("pSD.c1")]
    near = up(max(gaps))
    strip = db.Box(body.left, near, body.right, near + height)
    if side < 0:
        strip = db.Box(body.left, -near - height, body.right, -near)
    shapes = {"Cont": []}
    if kind == "nmos":
        implant = strip.enlarged(rule("pSD.c1"), rule("pSD.c1"))
        short = rule("pSD.k") // implant.height() + 5 - implant.width()
        if short > 0:
            implant = implant.enlarged(up(short // 2 + 5), 0)
        shapes["pSD"] = [implant]

    pitch = size + rule("Cnt.b") + 20
    count = max(1, (strip.width() - 2 * inset + rule("Cnt.b") + 20) // pitch)
    span = count * pitch - rule("Cnt.b") - 20
    first = strip.left + (strip.width() - span) // 2 // 5 * 5
    for n in range(count):
        x = first + n * pitch
        shapes["Cont"].append(db.Box(x, strip.bottom + inset, x + size, strip.top - inset))
    band = db.Box(first - rule("M1.c1"), strip.bottom + inset, first + span + rule("M1.c1"), strip.top - inset)
    if band.area() < rule("M1.d"):
        band = band.enlarged(up((rule("M1.d") // band.height() - band.width()) // 2 + 5), 0)
    shapes["Metal1"] = [band]
    return strip, band, shapes


HEAD = rule("Rppd.c") + rule("Cnt.a") + rule("Cnt.d")   # 430 nm of poly past each end of the body


@dataclass
class Rppd:
    """A drawn rppd unit, in the cell's own nm.

    The body is the GatPoly under SalBlock and spans x from 0 to w and y from 0 to l. Head "A"
    lies below it and head "B" above it.
    """

    cell: db.Cell
    w: int
    l: int
    heads: dict        # "A", "B": db.Box of the head's Metal1
    body: db.Box
    poly: db.Box
    bbox: db.Box


def rppd(layout, w, l):
    """Draw one sg13g2 rppd unit and return an Rppd.

    w and l are in um. l is the SalBlock length along the body, that is the unsalicided poly
    between the two silicided heads. This is the l of the kit's model (subckt rppd, leff = l for
    b = 0). The model adds the heads by itself, as a contact resistance set by w and an area term
    with lhead = 0.86 um, which matches the two 0.43 um heads drawn here (rule Rppd.c, one Cont and
    rule Cnt.d each). Magic extracts the resistor from GatPoly AND pSD AND SalBlock AND EXTBlock and
    reports w as the poly width and l as the length of that overlap, so the extracted w and l
    equal the schematic's.

    Each head has one row of contacts at rule Rppd.c from the SalBlock edge (a minimum and a
    maximum), under a Metal1 strip as wide as the body. pSD and EXTBlock enclose the whole poly by
    rules Rppd.b and Rppd.d, and SalBlock passes the poly sides by rule Sal.c. Units placed side by
    side at the poly space of rule Gat.b merge their pSD, EXTBlock and SalBlock.
    """
    for key, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise DrawError(f"{key} = {value!r}: give the size as a number of um")
    try:
        w_nm, l_nm = snap(w), snap(l)
    except (ValueError, OverflowError) as error:
        raise DrawError(f"w = {w}, l = {l}: {error}") from None
    if w_nm < rule("Rppd.a"):
        raise DrawError(f"w = {w} um is narrower than the {rule('Rppd.a') / 1000} um rppd body of rule Rppd.a")
    if l_nm < rule("Rppd.e"):
        raise DrawError(f"l = {l} um is shorter than the {rule('Rppd.e') / 1000} um SalBlock length of rule Rppd.e")

    size, space, inset, endcap = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.d"), rule("M1.c1")
    poly = db.Box(0, -HEAD, w_nm, l_nm + HEAD)
    body = db.Box(0, 0, w_nm, l_nm)

    count = max(1, (w_nm - 2 * inset + space) // (size + space))
    span = count * size + (count - 1) * space
    first = (w_nm - span) // 2 // GRID * GRID
    rows = {"A": -rule("Rppd.c") - size, "B": l_nm + rule("Rppd.c")}
    contacts = [db.Box(first + n * (size + space), y, first + n * (size + space) + size, y + size)
                for y in rows.values() for n in range(count)]
    heads = {name: db.Box(0, y - endcap, w_nm, y + size + endcap) for name, y in rows.items()}

    implant = poly.enlarged(rule("Rppd.b"), rule("Rppd.b"))
    block = poly.enlarged(rule("Rppd.d"), rule("Rppd.d"))
    salicide = body.enlarged(rule("Sal.c"), 0)
    bbox = implant + block + salicide

    name = f"rppd_w{um_name(w_nm)}_l{um_name(l_nm)}"
    existing = layout.cell(name)
    result = Rppd(existing or layout.create_cell(name), w_nm, l_nm, heads, body, poly, bbox)
    if existing:
        return result

    cell = result.cell
    shapes = {"GatPoly": [poly], "pSD": [implant], "EXTBlock": [block], "SalBlock": [salicide],
              "Cont": contacts, "Metal1": list(heads.values())}
    for layer_name, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layer(layout, layer_name)).insert(box)
    return result
