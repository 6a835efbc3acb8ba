"""Write wordline driver of one row, with its NMOS at VNEG in an isolated p-well."""

from types import SimpleNamespace

import klayout.db as db

from ...devices import DrawError, layer, mos
from ...tech import GRID, rule, snap, up
from . import EDGE, EDGE_NBL, EDGE_NWELL, EDGE_PSD, TRACK, Drawn, box, pin, via

STRIP = 400          # width of the VDD, VSS and VNEG strips on Metal2
RING_OUTSIDE = 400   # NWell ring past the nBuLay edge, as the kit's isolbox draws it
# The kit's DRC derives nBuLay under NWell that is 2.99 um wide both ways, and that nBuLay would
# come within rule NBL.b of ours, so the PMOS well stays narrower than that.
NBL_FROM_NWELL = 2990

KINDS = {"input_p": "pmos", "input_n": "nmos", "shift_p": "pmos", "latch_n": "nmos", "out_p": "pmos", "out_n": "nmos",
         "cap_n": "nmos"}


def draw(layout, devices, frame):
    """Draw wwl_driver in a RowFrame from the sizes of load_periphery()["wwl_driver"].

    The devices stand in one line with their gate straps on a common band: the VSS tie and XNI in
    the substrate, XPI, XPS1, XPS2, XPO and the VDD tie in NWell, then the VNEG tie, XNL1, XNL2,
    XNO and the latch capacitors XC1 and XC2 in the isolated p-well. Sources rise to a Metal1 rail per zone at the top, and gates and
    drains take Metal2 risers down to two Metal1 tracks along the bottom or to the Metal3 tracks.
    """
    missing = sorted(set(KINDS) - set(devices))
    if missing:
        raise DrawError(f"devices: no size for {', '.join(missing)}")
    if layout.cell("wwl_driver"):
        raise DrawError("a cell named wwl_driver already exists in this layout")
    height = frame.height
    clear = frame.rwl_en_y - TRACK // 2 - rule("Mn.b")
    for port, y in (("wwl_en_y", frame.wwl_en_y), ("wwl_y", frame.wwl_y)):
        if y + TRACK // 2 > min(clear, frame.half_metal3) or y - TRACK // 2 < EDGE:
            raise DrawError(f"frame {port} = {y} nm: the track leaves no Metal3 space to RWL_EN or the edge (rule Mn.b)")

    half_v, half_c = rule("V1.a") // 2, rule("Cnt.a") // 2
    via_end = half_v + rule("Vn.c1")
    track_half = half_v + rule("V1.c")
    tie_half = half_c + rule("Cnt.c")
    first_column = rule("Cnt.c") + half_c

    # Bottom tracks, and the strap band above them, which rule M1.e spaces since straps are over 0.3 um
    low_y = EDGE + track_half
    high_y = low_y + 2 * track_half + rule("M1.b")
    strap_bottom = high_y + track_half + rule("M1.e")

    cell = layout.create_cell("wwl_driver")

    def device(name):
        size = devices[name]
        try:
            finger = snap(size.w / size.fingers)
        except ValueError as error:
            raise DrawError(f"{name} w / fingers = {size.w:g} / {size.fingers}: {error}") from None
        made = mos(layout, KINDS[name], finger / 1000, size.l, size.fingers, gate="bottom", well=False)
        return SimpleNamespace(name=name, mos=made, dy=strap_bottom - made.metal["G"][0].bottom)

    def place(item, activ_right, activ_gap, m2_right, m2_space):
        """Put item's Activ activ_gap past activ_right, and its first column's riser m2_space past m2_right."""
        left = up(max(activ_right + activ_gap, m2_right + m2_space + via_end - first_column))
        dx = left - item.mos.activ.left
        item.activ = item.mos.activ.moved(dx, item.dy)
        item.columns = [dx + x for x in item.mos.columns]
        item.metal = {key: [b.moved(dx, item.dy) for b in boxes] for key, boxes in item.mos.metal.items()}
        cell.insert(db.CellInstArray(item.mos.cell.cell_index(), db.Trans(dx, item.dy)))
        return item

    def m2_right(item):
        return item.columns[-1] + via_end

    # Substrate: VSS tie under its strip, then XNI
    vss_x = up(max(EDGE + STRIP // 2, EDGE_PSD + rule("pSD.c1") + tie_half))
    p_tie_gap = max(rule("Act.b"), rule("pSD.c1") + rule("pSD.d"))
    xni = place(device("input_n"), vss_x + tie_half, p_tie_gap, vss_x + STRIP // 2, rule("Mn.e"))

    # NWell: the PMOS, then the VDD tie under its strip
    xpi = place(device("input_p"), xni.activ.right, rule("NW.d") + rule("NW.c"), m2_right(xni), rule("Mn.b"))
    pmos = [xpi]
    for name in ("shift_p", "shift_p", "out_p"):
        pmos.append(place(device(name), pmos[-1].activ.right, rule("Act.b"), m2_right(pmos[-1]), rule("Mn.b")))
    xpi, xps1, xps2, xpo = pmos
    vdd_x = up(max(xpo.activ.right + rule("Act.b") + tie_half, m2_right(xpo) + rule("Mn.e") + STRIP // 2))

    # Isolated p-well: nBuLay from the VDD tie on, the VNEG tie, then the latch and XNO
    nbl_left = vdd_x + tie_half
    vneg_x = nbl_left + rule("nmosi.b") + tie_half
    iso = [place(device("latch_n"), vneg_x + tie_half, p_tie_gap, vneg_x + STRIP // 2, rule("Mn.e"))]
    for name in ("latch_n", "out_n", "cap_n", "cap_n"):
        iso.append(place(device(name), iso[-1].activ.right, rule("Act.b"), m2_right(iso[-1]), rule("Mn.b")))
    xnl1, xnl2, xno, xc1, xc2 = iso
    nbl_right = iso[-1].activ.right + rule("nmosi.b")
    width = up(max(nbl_right + RING_OUTSIDE + EDGE_NWELL, nbl_right + EDGE_NBL))

    # Sizes the row height can't take
    nwell_top = min(height - EDGE_NWELL, EDGE_NWELL + NBL_FROM_NWELL - GRID)
    for item in pmos:
        if item.activ.top > nwell_top - rule("NW.c"):
            raise DrawError(f"{_size(devices, item.name)} reaches {item.activ.top - nwell_top + rule('NW.c')} nm past "
                            f"the NWell, which keeps {EDGE_NWELL} nm from the row edge and stays under "
                            f"{NBL_FROM_NWELL / 1000:g} um so that no nBuLay is derived under it (rules NW.b, NW.c and NBL.b)")
    for item in iso:
        if item.activ.top > height - rule("nmosi.b") or item.activ.bottom < rule("nmosi.b"):
            raise DrawError(f"{_size(devices, item.name)} does not fit the {(height - 2 * rule('nmosi.b')) / 1000:g} um "
                            f"of the isolated p-well that nBuLay encloses by {rule('nmosi.b') / 1000:g} um within the "
                            f"row (rule nmosi.b). Split it over more fingers.")
    widest = max([xni] + pmos + iso, key=lambda item: max(b.top for b in item.metal["D"]))
    rail_bottom = up(max(b.top for b in widest.metal["D"]) + rule("M1.b"))
    rail_top = rail_bottom + 2 * track_half
    if rail_top > height - EDGE:
        raise DrawError(f"{_size(devices, widest.name)} leaves no room for the supply rails above it (rules M1.b and V1.c)")
    if vdd_x - tie_half - xpi.activ.left > rule("LU.a"):
        raise DrawError(f"input_p, shift_p and out_p fingers: XPI lies more than {rule('LU.a') / 1000:g} um from the "
                        f"VDD tie (rule LU.a)")
    if iso[-1].activ.right - vneg_x - tie_half > rule("LU.b"):
        raise DrawError(f"latch_n, out_n and cap_n fingers: XC2 lies more than {rule('LU.b') / 1000:g} um from the "
                        f"VNEG tie (rule LU.b)")

    drawn = Drawn(cell, width, height)

    # Ties and their strips
    columns = {}
    psd_top = height - EDGE_PSD - rule("pSD.c1")
    for port, x, bottom, top, p_plus in (("VSS", vss_x, strap_bottom, min(rail_top, psd_top), True),
                                        ("VDD", vdd_x, strap_bottom, min(rail_top, nwell_top - rule("NW.e")), False),
                                        ("VNEG", vneg_x, rule("nmosi.b"), height - rule("nmosi.b"), True)):
        contacts = _tie(cell, x, bottom, top, p_plus)
        columns[port] = box(cell, "Metal1", contacts.left, contacts.bottom, contacts.right, max(contacts.top, rail_top))
        y = contacts.bottom + via_end
        while y <= rail_top - via_end:
            via(cell, "Via1", x, y)
            y += rule("V1.a") + rule("V1.b")
        pin(drawn, port, "Metal2", box(cell, "Metal2", x - STRIP // 2, 0, x + STRIP // 2, height))

    # Supply rails with every source rising to them
    for port, items in (("VSS", [xni]), ("VDD", pmos), ("VNEG", iso)):
        sources = [b for item in items for b in item.metal["S"]]
        if port == "VNEG":
            sources += [b for item in (xc1, xc2) for b in item.metal["D"]]
        for b in sources:
            box(cell, "Metal1", b.left, b.top, b.right, rail_top)
        ends = [b.left for b in sources + [columns[port]]] + [b.right for b in sources + [columns[port]]]
        box(cell, "Metal1", min(ends), rail_bottom, max(ends), rail_top)

    # Risers: a gate from its strap under the first column, a drain from its lowest contact
    tracks = {"ENB": (high_y, []), "XB": (high_y, []), "X": (low_y, [])}
    metal3 = {"WWL_EN": (frame.wwl_en_y, []), "WWL": (frame.wwl_y, [])}

    def riser(x, start, net):
        via(cell, "Via1", x, start)
        if net in metal3:
            y, stops = metal3[net]
            via(cell, "Via2", x, y)
        else:
            y, stops = tracks[net]
            via(cell, "Via1", x, y)
        stops.append(x)
        bottom, top = min(y, start) - half_v - rule("Mn.c"), max(y, start) + half_v + rule("Mn.c")
        short = -(-rule("Mn.d") // (2 * via_end)) - (top - bottom)
        if short > 0:
            bottom, top = bottom - up(short / 2), top + up(short / 2)
        box(cell, "Metal2", x - via_end, bottom, x + via_end, top)

    for item, gate, drain in ((xni, "WWL_EN", "ENB"), (xpi, "WWL_EN", "ENB"), (xps1, "WWL_EN", "X"),
                              (xps2, "ENB", "XB"), (xpo, "XB", "WWL"), (xnl1, "XB", "X"), (xnl2, "X", "XB"),
                              (xno, "XB", "WWL"), (xc1, "X", None), (xc2, "XB", None)):
        strap, x = item.metal["G"][0], item.columns[0]
        box(cell, "Metal1", x - via_end, strap.bottom, strap.left, strap.top)
        riser(x, strap.center().y, gate)
        for b in item.metal["D"] if drain else ():
            riser(b.center().x, b.bottom + via_end, drain)

    # Bottom tracks on Metal1, WWL_EN and WWL on Metal3
    for y, stops in tracks.values():
        box(cell, "Metal1", min(stops) - via_end, y - track_half, max(stops) + via_end, y + track_half)
    half_track = TRACK // 2
    y, stops = metal3["WWL_EN"]
    box(cell, "Metal3", 0, y - half_track, max(stops) + via_end, y + half_track)
    pin(drawn, "WWL_EN", "Metal3", db.Box(0, y - half_track, TRACK, y + half_track))
    y, stops = metal3["WWL"]
    box(cell, "Metal3", min(stops) - via_end, y - half_track, width, y + half_track)
    pin(drawn, "WWL", "Metal3", db.Box(width - TRACK, y - half_track, width, y + half_track))

    # NWell over the PMOS, joined to the ring over the nBuLay's edge
    ring = nbl_left - RING_OUTSIDE
    nwell = db.Region(db.Box(xni.activ.right + rule("NW.d"), EDGE_NWELL, ring, nwell_top))
    nwell += db.Region(db.Box(ring, 0, nbl_right + RING_OUTSIDE, height))
    inside = rule("nmosi.d")
    nwell -= db.Region(db.Box(nbl_left + inside, inside, nbl_right - inside, height - inside))
    cell.shapes(layer(layout, "NWell")).insert(nwell.merged())
    box(cell, "nBuLay", nbl_left, 0, nbl_right, height)

    # Ports in the schematic's order
    drawn.ports = {port: drawn.ports[port] for port in ("WWL_EN", "WWL", "VDD", "VSS", "VNEG")}
    return drawn


def _size(devices, name):
    size = devices[name]
    return f"{name} w / fingers = {size.w:g} / {size.fingers} ({size.w / size.fingers:g} um per finger)"


def _tie(cell, x, bottom, top, p_plus):
    """A vertical tie strip with one column of contacts; returns the Metal1 box that covers them."""
    size, inset, half = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.a") // 2
    activ = box(cell, "Activ", x - half - inset, bottom, x + half + inset, top)
    if p_plus:
        grow = rule("pSD.c1")
        box(cell, "pSD", activ.left - grow, activ.bottom - grow, activ.right + grow, activ.top + grow)
    pitch = size + rule("Cnt.b") + 20
    count = (top - bottom - 2 * inset + rule("Cnt.b") + 20) // pitch
    span = count * pitch - rule("Cnt.b") - 20
    first = bottom + (top - bottom - span) // 10 * 5
    for n in range(count):
        via(cell, "Cont", x, first + n * pitch + half)
    end = rule("M1.c1")
    return db.Box(x - half - end, first - end, x + half + end, first + span + end)
