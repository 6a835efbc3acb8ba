"""Read wordline driver of one row: the two-stage buffer from RWL_EN to RWL."""

import klayout.db as db

from ...devices import DrawError, mos
from ...tech import rule, snap, up
from . import EDGE, EDGE_NWELL, EDGE_PSD, TRACK, Drawn, RowFrame, box, pin, via

STRIP = 400         # VDD and VSS strips on Metal2
TIE = rule("Cnt.a") + 2 * rule("Cnt.c")
BUS = 300           # source buses on Metal1, not wider than the 0.3 um of rule M1.e
RWL_BAR = 390       # RWL bar on Metal2, not wider than the 0.39 um of rule Mn.e
VIA_PITCH = rule("V1.a") + rule("V1.b")


def _devices(layout, devices):
    drawn = {}
    for name, device in devices.items():
        kind = "pmos" if name.endswith("_p") else "nmos"
        try:
            finger = snap(device.w / device.fingers) / 1000
            drawn[name] = mos(layout, kind, finger, device.l, device.fingers, gate="top", well=False, implant=False)
        except (DrawError, ValueError) as error:
            raise DrawError(f"{name} w / fingers = {device.w} / {device.fingers}: {error}") from None
    return drawn


def _column_vias(cell, name, x, metal, top):
    """Via1 up a diffusion column's Metal1, up to a centre at top; returns the lowest and highest centre."""
    low, high = metal.bottom + rule("V1.a") // 2 + rule("Vn.c1"), min(metal.top - rule("V1.a") // 2 - rule("Vn.c1"), top)
    if high < low:
        raise DrawError(f"{name}: its drain Metal1 at x = {x} nm has no room for a Via1 below the gate strap "
                        f"(rules V1.c1 and Mn.b)")
    count = (high - low) // VIA_PITCH + 1
    for n in range(count):
        via(cell, "Via1", x, low + n * VIA_PITCH)
    return low, low + (count - 1) * VIA_PITCH


def draw(layout, devices, frame):
    """Draw rwl_driver to a RowFrame from the sizes of load_periphery()["rwl_driver"].

    We place the devices side by side with their fingers across the row: XN1 and XN2 next to a P+ tie
    under the VSS strip, then XP2 and XP1 in one NWell next to an N+ tie under the VDD strip. XP1 is
    mirrored, so that both first-stage drains face the second stage. Every gate strap is on top and
    the sources reach their tie by a Metal1 bus along the bottom. RWLB runs on Metal2 over the
    second-stage straps, and the RWL drains join a Metal2 bar under the RWL track.
    """
    if not isinstance(frame, RowFrame):
        raise DrawError(f"frame = {type(frame).__name__}: rwl_driver is a row cell and is drawn to a RowFrame")
    if layout.cell("rwl_driver"):
        raise DrawError("a cell named rwl_driver already exists in this layout")
    mos_cells = _devices(layout, devices)
    cell = layout.create_cell("rwl_driver")
    height = frame.height
    half_v, half_mn = rule("V1.a") // 2, rule("Mn.a") // 2
    wide = rule("V1.a") + 2 * rule("Vn.c1")          # Metal2 with the Via1 end caps on its sides

    # Zones from the left
    p_tie = EDGE_PSD + rule("pSD.c1")
    vss_x = p_tie + TIE // 2
    start = max(p_tie + TIE + rule("pSD.c1") + rule("pSD.d"),
                vss_x + STRIP // 2 + rule("Mn.e") + half_mn - mos_cells["first_n"].columns[0])
    lefts = {"first_n": up(start)}
    lefts["second_n"] = lefts["first_n"] + mos_cells["first_n"].activ.width() + rule("Act.b")
    nwell_left = lefts["second_n"] + mos_cells["second_n"].activ.width() + rule("NW.d")
    lefts["second_p"] = nwell_left + rule("NW.c")
    lefts["first_p"] = lefts["second_p"] + mos_cells["second_p"].activ.width() + rule("Act.b")
    p_right = lefts["first_p"] + mos_cells["first_p"].activ.width()
    n_tie = p_right + max(rule("pSD.c") + rule("pSD.d1"),
                          STRIP // 2 - TIE // 2 + rule("Mn.e") + half_mn - mos_cells["first_p"].columns[0])
    vdd_x = n_tie + TIE // 2
    nwell_right = n_tie + TIE + rule("NW.e")
    width = up(max(nwell_right + EDGE_NWELL, vdd_x + STRIP // 2 + EDGE))

    # Devices on a common baseline, clear of the source buses and the row edges
    bus_top = EDGE + BUS
    y0 = up(max(max(EDGE - min(p.bottom for p in m.poly), EDGE - m.activ.bottom,
                    bus_top + rule("M1.b") - min(b.bottom for b in m.metal["D"])) for m in mos_cells.values()))
    placed = {}
    for name, device in mos_cells.items():
        top = y0 + device.cell.bbox().top
        if top > height - EDGE:
            spec = devices[name]
            raise DrawError(f"{name} w / fingers = {spec.w} / {spec.fingers}: its gate strap reaches y = {top} nm, past the "
                            f"{height - EDGE} nm that the row's edge clearance of rule Mn.e leaves in a {height} nm row")
        # XP1 is mirrored so that its drain faces XP2 and its source the N+ tie
        if name == "first_p":
            trans = db.Trans(db.Trans.M90, lefts[name] + device.activ.right, y0)
        else:
            trans = db.Trans(db.Trans.R0, lefts[name] - device.activ.left, y0)
        cell.insert(db.CellInstArray(device.cell.cell_index(), trans))
        placed[name] = (device, trans)

    def columns(name, terminal):
        device, trans = placed[name]
        first = 0 if terminal == "S" else 1
        xs = [(trans * db.Point(x, 0)).x for x in device.columns[first::2]]
        return xs, [metal.transformed(trans) for metal in device.metal[terminal]]

    def strap(name):
        device, trans = placed[name]
        return device.metal["G"][0].transformed(trans)

    if max(lefts["second_n"] + mos_cells["second_n"].activ.width() - p_tie, n_tie - lefts["second_p"]) > rule("LU.a"):
        raise DrawError(f"second_n and second_p widths: the devices lie more than {rule('LU.a') / 1000:g} um from their "
                        f"ties (rules LU.a and LU.b)")

    # Ties under the supply strips. Their Activ stops short of the row edges, because the NWell and pSD
    # that run from edge to edge must still enclose it when the cell is checked on its own.
    via_count = (height - 2 * EDGE - rule("V1.a")) // (VIA_PITCH + 90) + 1
    via_step = (height - 2 * EDGE - rule("V1.a")) // max(via_count - 1, 1) // 5 * 5
    supplies = {}
    for port, left, x, inset in (("VSS", p_tie, vss_x, EDGE), ("VDD", n_tie, vdd_x, rule("NW.e"))):
        box(cell, "Activ", left, inset, left + TIE, height - inset)
        box(cell, "Metal1", left, 0, left + TIE, height)
        span = height - 2 * inset - 2 * rule("Cnt.c") - rule("Cnt.a")
        count = span // (rule("Cnt.a") + rule("Cnt.b") + 20) + 1
        pitch = span // max(count - 1, 1) // 5 * 5
        for n in range(count):
            via(cell, "Cont", x, inset + rule("Cnt.c") + rule("Cnt.a") // 2 + n * pitch)
        for n in range(via_count):
            via(cell, "Via1", x, EDGE + half_v + n * via_step)
        supplies[port] = box(cell, "Metal2", x - STRIP // 2, 0, x + STRIP // 2, height)
    box(cell, "pSD", p_tie - rule("pSD.c1"), 0, p_tie + TIE + rule("pSD.c1"), height)
    box(cell, "pSD", lefts["second_p"] - rule("pSD.c"), 0, p_right + rule("pSD.c"), height)
    box(cell, "NWell", nwell_left, 0, nwell_right, height)

    # Source buses to the ties
    for names, tie_edge in ((("first_n", "second_n"), p_tie), (("second_p", "first_p"), n_tie + TIE)):
        sources = [metal for name in names for metal in columns(name, "S")[1]]
        for metal in sources:
            box(cell, "Metal1", metal.left, EDGE, metal.right, metal.top)
        reach = [metal.left for metal in sources] + [metal.right for metal in sources] + [tie_edge]
        box(cell, "Metal1", min(reach), EDGE, max(reach), bus_top)

    # RWLB bar over the second-stage straps
    straps = {name: strap(name) for name in ("second_n", "second_p")}
    rwlb_y = max(s.center().y for s in straps.values())
    first_n_drains, _ = columns("first_n", "D")
    first_p_drains, _ = columns("first_p", "D")
    box(cell, "Metal2", min(first_n_drains) - wide // 2, rwlb_y - half_mn, max(first_p_drains) + wide // 2, rwlb_y + half_mn)
    for s in straps.values():
        y = s.center().y
        count = (s.width() - 2 * rule("V1.c") - rule("V1.a")) // VIA_PITCH + 1
        first = s.left + (s.width() - (count - 1) * VIA_PITCH) // 10 * 5
        for n in range(count):
            via(cell, "Via1", first + n * VIA_PITCH, y)
        box(cell, "Metal2", first - wide // 2, y - half_mn, first + (count - 1) * VIA_PITCH + wide // 2, rwlb_y + half_mn)

    # First-stage drains down from the RWLB bar
    for name in ("first_n", "first_p"):
        for x, metal in zip(*columns(name, "D")):
            low, high = _column_vias(cell, name, x, metal, metal.top)
            box(cell, "Metal2", x - wide // 2, min(low, rwlb_y) - half_v - rule("Mn.c"),
                x + wide // 2, max(high, rwlb_y) + half_v + rule("Mn.c"))

    # RWL: second-stage drains onto a bar under the track, then Metal3 to the right edge
    bar = db.Box(0, frame.rwl_y - RWL_BAR // 2, 0, frame.rwl_y + RWL_BAR // 2)
    drains = []
    for name in ("second_n", "second_p"):
        ceiling = straps[name].center().y - half_mn - rule("Mn.b") - half_v - rule("Mn.c")
        for x, metal in zip(*columns(name, "D")):
            low, high = _column_vias(cell, name, x, metal, ceiling)
            box(cell, "Metal2", x - wide // 2, min(low - half_v - rule("Mn.c"), bar.center().y),
                x + wide // 2, high + half_v + rule("Mn.c"))
            drains.append(x)
    if min(s.center().y for s in straps.values()) - half_mn - rule("Mn.b") < bar.top:
        raise DrawError(f"frame.rwl_y = {frame.rwl_y} nm puts the RWL bar within rule Mn.b of the RWLB straps")
    bar = box(cell, "Metal2", min(drains) - wide // 2, bar.bottom, max(drains) + wide // 2, bar.top)
    count = (bar.width() - wide) // VIA_PITCH + 1
    first = bar.left + (bar.width() - (count - 1) * VIA_PITCH) // 10 * 5
    for n in range(count):
        via(cell, "Via2", first + n * VIA_PITCH, frame.rwl_y)
    rwl = box(cell, "Metal3", first - wide // 2, frame.rwl_y - TRACK // 2, width, frame.rwl_y + TRACK // 2)

    # RWL_EN: Metal3 track to a via stack over each first-stage source column, on its strap
    stacks = []
    for name in ("first_n", "first_p"):
        (x, *_), _ = columns(name, "S")
        gate = strap(name)
        box(cell, "Metal1", min(gate.left, x - half_v - rule("V1.c")), gate.bottom,
            max(gate.right, x + half_v + rule("V1.c")), gate.top)
        via(cell, "Via1", x, gate.center().y)
        via(cell, "Via2", x, frame.rwl_en_y)
        low, high = sorted((gate.center().y, frame.rwl_en_y))
        length = max(high - low + 2 * (half_v + rule("Vn.c1")), -(-rule("Mn.d") // rule("Mn.a")))
        length = -(-length // 10) * 10
        middle = (low + high) // 10 * 5
        box(cell, "Metal2", x - half_mn, middle - length // 2, x + half_mn, middle + length - length // 2)
        stacks.append(x)
    rwl_en = box(cell, "Metal3", 0, frame.rwl_en_y - TRACK // 2, max(stacks) + half_v + rule("Vn.c1"),
                 frame.rwl_en_y + TRACK // 2)

    # Pins
    drawn = Drawn(cell, width, height)
    pin(drawn, "RWL_EN", "Metal3", db.Box(0, rwl_en.bottom, TRACK, rwl_en.top))
    pin(drawn, "RWL", "Metal3", db.Box(width - TRACK, rwl.bottom, width, rwl.top))
    pin(drawn, "VDD", "Metal2", supplies["VDD"])
    pin(drawn, "VSS", "Metal2", supplies["VSS"])
    return drawn
