"""The gain-cell tile: WT, RT and the storage-node capacitor C_X of one bit, drawn to be mirrored
in both directions.

The tile's pitch box runs from (0, 0) to (width, height). The devices sit in a band along the
bottom edge, which they share with the row mirrored below (WBL and RBL diffusion contacts), with
the WWL stack on the left edge and the RWL stack on the right edge. Above them, C_X fills the rest
of the tile: SN combs on Metal4 and Metal5 between VDD combs, an SN finger between VDD fingers on
Metal1, and a VDD plate on Metal3 that keeps the bitlines out of the combs' field. The NWell tie,
its VDD rail and the VDD via stack lie on the top edge, shared with the row mirrored above.

A WT of several fingers is stacked up the column under the WBL line. Its WBL diffusions take
Via1 to that line, its SN diffusions reach right to the Metal1 SN finger, and a poly spine on the
left edge joins its gates. When the stack needs more than the height key, the tile grows taller
and the capacitor keeps the length that the height key gives it.
"""

from dataclasses import dataclass, field

import klayout.db as db

from ..devices import DrawError, layer, mos
from ..tech import GRID, rule, snap, up

# Contact stacks: Metal1 pad, Metal2 pad and poly pad sizes (nm)
M1_PAD = 310
M2_PAD_W, M2_PAD_H = 240, 600
POLY_PAD = 310

# Storage-node capacitor (nm)
TOOTH = 260          # SN comb teeth and spine on Metal4 and Metal5, at the least
WIDE = 390           # widest line that rule Mn.b still spaces (Mn.e)
WIDE_PLATE = 10000   # widest line that rule Mn.e still spaces (Mn.f)
EDGE_TOOTH = 200     # VDD teeth centred on the left and right edges, shared with the neighbour
M1_FINGER = 300      # Metal1 SN finger and VDD fingers, at most M1.e's 0.3 um
SHIELD_MARGIN = 180  # Metal3 plate and Metal4 plate beyond the RWL track and the SN spine
SN_PAD = (330, 440)  # Metal2 and Metal3 pads of the SN via stack, rule Mn.d
VDD_PAD = (200, 740)  # Metal2 pad of the VDD via stack on the corner


@dataclass
class Tile:
    cell: db.Cell
    width: int
    height: int
    wbl_x: int
    rbl_x: int
    wwl_y: int
    rwl_y: int            # of the RWL track on Metal3
    vdd_y: int
    wt: object
    rt: object
    capacitor: dict = field(default_factory=dict)   # layer: (SN region, VDD region)


def _box(layout, cell, name, *coords):
    box = db.Box(*coords)
    cell.shapes(layer(layout, name)).insert(box)
    return box


def _via_stack(layout, cell, x, y, names):
    half = rule("V1.a") // 2
    for name in names:
        _box(layout, cell, name, x - half, y - half, x + half, y + half)


def gc_tile(layout, params, name="gc_tile", labels=True):
    """Draw the tile from a GainCell parameter set and return a Tile."""
    if layout.cell(name):
        raise DrawError(f"a cell named {name} already exists in this layout")
    for key in ("wt_w", "wt_l", "rt_w", "rt_l", "height"):
        try:
            snap(getattr(params, key))
        except ValueError as error:
            raise DrawError(f"{key}: {error}") from None

    # WT's total width split over its fingers
    fingers = params.wt_fingers
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise DrawError(f"wt_fingers = {fingers!r}: WT needs a whole number of fingers, at least 1")
    total = snap(params.wt_w)
    if total % (fingers * GRID):
        raise DrawError(f"wt_w / fingers = {params.wt_w} / {fingers}: {total / fingers:g} nm per finger is off the "
                        f"{GRID} nm drawing grid (SG13G2 Layout Rules, section 3.1)")
    finger_w = total // fingers
    if finger_w < rule("Act.a"):
        raise DrawError(f"wt_w / fingers = {params.wt_w} / {fingers}: {finger_w / 1000:g} um per finger is narrower than "
                        f"the {rule('Act.a') / 1000} um Activ width of rule Act.a")

    wt = mos(layout, "pmos", finger_w / 1000, params.wt_l, fingers, well=False, implant=False, areas=False)
    rt = mos(layout, "pmos", params.rt_w, params.rt_l, well=False, implant=False, areas=False)
    if len(rt.contact_rows) > 1:
        raise DrawError(f"rt_w = {params.rt_w} um: the tile has room for one contact per RT diffusion, so the width "
                        f"must stay below {(2 * rule('Cnt.a') + rule('Cnt.b') + 2 * rule('Cnt.c')) / 1000} um (rules Cnt.b and Cnt.c)")
    cell = layout.create_cell(name)

    half_v, half_c, half_m1, half_mn = rule("V1.a") // 2, rule("Cnt.a") // 2, rule("M1.a") // 2, rule("Mn.a") // 2
    rt_half = rt.w // 2

    # How far WT's Activ, poly and diffusion Metal1 reach either side of the WBL line, once turned
    def centre(device):
        return device.w // 2 // 5 * 5 if not device.dogbone else device.contact_rows[0]

    wt_metal = wt.metal["S"] + wt.metal["D"]
    wt_activ_left = wt.activ.top - centre(wt)
    wt_poly_right = centre(wt) + rule("Gat.c")
    wt_m1_left = max(box.top for box in wt_metal) - centre(wt)
    wt_m1_right = centre(wt) - min(box.bottom for box in wt_metal)

    # Metal1 landing under each bitline Via1, as tall as the Metal1 on the devices' far contacts allows
    drain_m1 = min(device.columns[1] - device.columns[0] - device.metal["D"][0].width() // 2 for device in (wt, rt))
    landing_h = min(430, (drain_m1 - rule("M1.b")) // 5 * 10)
    landing_w = max(rule("V1.a") + 2 * rule("V1.c"), -(-rule("M1.d") // landing_h // 10) * 10)

    # Columns, left to right: WWL stack, WT, the SN contact on RT's gate, RT, RWL stack
    wbl_x = up(max(M1_PAD // 2 + rule("M1.b") + max(landing_w // 2, wt_m1_left),
                   M2_PAD_W // 2 + rule("Mn.b") + half_mn,
                   VDD_PAD[0] // 2 + rule("Mn.b") + half_mn,
                   half_c + rule("Cnt.e") + wt_activ_left,
                   POLY_PAD // 2 + rule("Gat.d") + wt_activ_left))
    wt_gate_end = wbl_x + wt_poly_right
    sn_poly_left = wt_gate_end + rule("Gat.b")
    sn_contact_left = sn_poly_left + rule("Cnt.d")
    # The SN finger, halfway between the bitlines, keeps a Metal1 space from WT's WBL diffusions
    wbl_metal_right = wbl_x + max(landing_w // 2, wt_m1_right)
    # A narrow RT with a short gate brings its widened Activ level with the SN poly pad
    square = half_c + rule("Cnt.c")
    pad_reach = half_c + rule("Cnt.d") + rule("Gat.d")
    gate_y, source_y = rt.gates[0].center().x - rt.columns[0], rt.columns[1] - rt.columns[0]
    beside = rt.dogbone and (gate_y - pad_reach < square or gate_y + pad_reach > source_y - square)
    rbl_x = up(max(sn_contact_left + rule("Cnt.a") + rule("Cnt.e") + rt_half,
                   sn_contact_left + rule("Cnt.a") + rule("Cnt.d") + rule("Gat.d") + (square if beside else 0),
                   sn_contact_left + rule("Cnt.a") + rule("M1.b") + landing_w // 2,
                   wbl_x + 2 * half_mn + 2 * rule("Mn.b") + SN_PAD[0],
                   2 * (wbl_metal_right + rule("M1.b") + M1_FINGER // 2) + 2 * GRID - wbl_x))
    rt_poly_right = rbl_x + rt_half + rule("Gat.c")
    width = up(max(rbl_x + half_mn + rule("Mn.b") + M2_PAD_W // 2,
                   rt_poly_right + rule("Gat.b") // 2,
                   rbl_x + rt_half + rule("Act.b") // 2))

    # Devices, turned so that the channel runs up the column, with diffusion 0 on the bottom edge
    def place(device, x):
        trans = db.Trans(db.Trans.R90, x + centre(device), -device.columns[0])
        cell.insert(db.CellInstArray(device.cell.cell_index(), trans))
        return trans

    wt_trans, rt_trans = place(wt, wbl_x), place(rt, rbl_x)
    wt_gates = [gate.transformed(wt_trans) for gate in wt.gates]
    rt_gate = rt.gates[0].transformed(rt_trans)
    diffusion_y = [column - wt.columns[0] for column in wt.columns]
    sn_y = diffusion_y[1]
    wwl_y = wt_gates[0].center().y
    wt_activ = wt.activ.transformed(wt_trans)
    rt_activ = rt.activ.transformed(rt_trans)
    wt_m1 = wt.metal["D"][0].transformed(wt_trans)
    rt_m1 = rt.metal["D"][0].transformed(rt_trans)

    # Height: the tie's pSD space and the VDD rail's Metal1 space above WT's stack
    landings = [db.Box(wbl_x - landing_w // 2, y - landing_h // 2, wbl_x + landing_w // 2, y + landing_h // 2)
                for y in diffusion_y[2::2]]
    wt_top = max(box.top for box in [box.transformed(wt_trans) for box in wt_metal] + landings)
    rail_half = half_v + rule("V1.c")
    height = max(snap(params.height),
                 up(wt_activ.top + rule("pSD.i") + rule("pSD.d1") + half_c + rule("Cnt.c")),
                 up(wt_top + rule("M1.b") + rail_half))
    grow = height - snap(params.height)
    if height - half_c - rule("Cnt.c") > rule("LU.a"):
        cause = f"wt_w / fingers = {params.wt_w} / {fingers} with wt_l = {params.wt_l} um" if grow else f"height = {params.height} um"
        raise DrawError(f"{cause}: a tile {height / 1000:g} um tall leaves the devices more than {rule('LU.a') / 1000:g} um "
                        f"from the NWell tie on its top edge (rule LU.a)")

    # WWL: poly from the stack on the left edge to past the WT gates, with a spine joining them
    _box(layout, cell, "GatPoly", -POLY_PAD // 2, wwl_y - POLY_PAD // 2, POLY_PAD // 2, wwl_y + POLY_PAD // 2)
    for gate in wt_gates:
        _box(layout, cell, "GatPoly", 0, gate.bottom, wt_gate_end, gate.top)
    if fingers > 1:
        _box(layout, cell, "GatPoly", -POLY_PAD // 2, wwl_y, POLY_PAD // 2, wt_gates[-1].top)
    _box(layout, cell, "Cont", -half_c, wwl_y - half_c, half_c, wwl_y + half_c)
    _box(layout, cell, "Metal1", -M1_PAD // 2, wwl_y - M1_PAD // 2, M1_PAD // 2, wwl_y + M1_PAD // 2)
    _via_stack(layout, cell, 0, wwl_y, ("Via1", "Via2"))
    m2_bottom = max(rule("Mn.b") // 2 + 5, wwl_y - half_v - rule("Vn.c1"))
    _box(layout, cell, "Metal2", -M2_PAD_W // 2, m2_bottom, M2_PAD_W // 2, m2_bottom + M2_PAD_H)
    wwl = _box(layout, cell, "Metal3", -half_v - rule("Vn.c1"), wwl_y - half_mn, width, wwl_y + half_mn)

    # SN: WT drain to a poly contact on RT's gate, drawn out to the left of RT
    gate_middle = rt_gate.center().y
    sn_contact = db.Box(sn_contact_left, gate_middle - half_c, sn_contact_left + 2 * half_c, gate_middle + half_c)
    sn_pad = sn_contact.enlarged(rule("Cnt.d"), rule("Cnt.d"))
    if sn_pad.bottom < rule("Gat.b") // 2:
        raise DrawError(f"rt_l = {params.rt_l} um puts the storage-node contact too close to the row mirrored below (rule Gat.b)")
    cell.shapes(layer(layout, "GatPoly")).insert(sn_pad)
    _box(layout, cell, "GatPoly", sn_pad.left, rt_gate.bottom, rt_activ.left, rt_gate.top)
    cell.shapes(layer(layout, "Cont")).insert(sn_contact)
    sn_bar = _box(layout, cell, "Metal1", wt_m1.left, sn_y - half_c, sn_contact.right, sn_y + half_c)
    _box(layout, cell, "Metal1", sn_contact.left, sn_contact.bottom - rule("M1.c1"), sn_contact.right, sn_bar.top)

    # Bitline landings on the bottom edge, shared with the row below, and on WT's other WBL diffusions
    for x in (wbl_x, rbl_x):
        _box(layout, cell, "Metal1", x - landing_w // 2, -landing_h // 2, x + landing_w // 2, landing_h // 2)
        _via_stack(layout, cell, x, 0, ("Via1",))
    for box in landings:
        cell.shapes(layer(layout, "Metal1")).insert(box)
        _via_stack(layout, cell, wbl_x, box.center().y, ("Via1",))
    wbl = _box(layout, cell, "Metal2", wbl_x - half_mn, -half_v - rule("Vn.c1"), wbl_x + half_mn, height)
    rbl = _box(layout, cell, "Metal2", rbl_x - half_mn, -half_v - rule("Vn.c1"), rbl_x + half_mn, height)

    # RWL: RT source to the stack on the right edge, with its Metal3 track clear of WWL's
    rwl_y = up(max(source_y, wwl_y + 2 * half_mn + rule("Mn.b")))
    _box(layout, cell, "Metal1", rbl_x - half_m1, source_y - half_m1, width, source_y + half_m1)
    _box(layout, cell, "Metal1", width - M1_PAD // 2, source_y - M1_PAD // 2, width + M1_PAD // 2, source_y + M1_PAD // 2)
    _via_stack(layout, cell, width, source_y, ("Via1",))
    _via_stack(layout, cell, width, rwl_y, ("Via2",))
    m2_top = max(rwl_y + half_v + rule("Vn.c1"), source_y - half_v - rule("Vn.c1") + M2_PAD_H)
    m2_bottom = min(m2_top - M2_PAD_H, source_y - half_v - rule("Vn.c1"))
    _box(layout, cell, "Metal2", width - M2_PAD_W // 2, m2_bottom, width + M2_PAD_W // 2, m2_top)
    rwl = _box(layout, cell, "Metal3", 0, rwl_y - half_mn, width + half_v + rule("Vn.c1"), rwl_y + half_mn)

    # NWell tie under the Metal1 VDD rail on the top edge, shared with the row above
    size, inset = rule("Cnt.a"), rule("Cnt.c")
    tie = db.Box(0, height - half_c - inset, width, height + half_c + inset)
    cell.shapes(layer(layout, "Activ")).insert(tie)
    pitch = size + rule("Cnt.b") + 20
    # Half a contact space at each end, so that the row keeps Cnt.b across the mirrored neighbour's
    count = (width - rule("Cnt.b") - size) // pitch + 1
    first = (width - (count - 1) * pitch - size) // 10 * 5
    for n in range(count):
        x = first + n * pitch
        _box(layout, cell, "Cont", x, height - half_c, x + size, height + half_c)
    vdd = _box(layout, cell, "Metal1", -half_v - rule("Vn.c1"), height - rail_half, width, height + rail_half)

    # VDD via stack on the top-left corner, shared by four tiles
    _via_stack(layout, cell, 0, height, ("Via1", "Via2", "Via3", "Via4"))
    _box(layout, cell, "Metal2", -VDD_PAD[0] // 2, height - VDD_PAD[1] // 2, VDD_PAD[0] // 2, height + VDD_PAD[1] // 2)

    # Heights of the capacitor: the Metal3 plate keeps a strip between this SN pad and the mirrored one above
    shield_top = rwl_y + half_mn + SHIELD_MARGIN
    stack_y = height - half_mn - rule("Mn.b") - SN_PAD[1] // 2
    stack_x = (wbl_x + rbl_x) // 10 * 5

    # A tall or wide tile leaves the plate solid over more than 10 um both ways, below the SN pads' holes or
    # between them, and rule Mn.f then spaces it further from the RWL track
    plate_bottom = rwl_y + half_mn + rule("Mn.e")
    hole_bottom = stack_y - SN_PAD[1] // 2 - rule("Mn.b")
    between_holes = 2 * max(stack_x, width - stack_x) - SN_PAD[0] - 2 * rule("Mn.b")
    solid = 2 * (height - plate_bottom) if between_holes > WIDE_PLATE else hole_bottom - plate_bottom
    if solid > WIDE_PLATE:
        plate_bottom = rwl_y + half_mn + rule("Mn.f")
    if min(between_holes, 2 * (height - plate_bottom)) > rule("Slt.c"):
        raise DrawError(f"wt_w / fingers = {params.wt_w} / {fingers} and height = {params.height} um: the Metal3 plate between "
                        f"the SN pads would be wider than {rule('Slt.c') / 1000:g} um both ways (rule Slt.c)")

    # SN via stack from the Metal1 finger up to the comb spines, between the bitlines
    pad = db.Box(stack_x - SN_PAD[0] // 2, stack_y - SN_PAD[1] // 2, stack_x + SN_PAD[0] // 2, stack_y + SN_PAD[1] // 2)
    if pad.left - rule("Mn.b") < wbl_x + half_mn or pad.right + rule("Mn.b") > rbl_x - half_mn:
        raise DrawError(f"wt_w = {params.wt_w}, rt_w = {params.rt_w} um leave no room for the storage-node "
                        f"Metal2 pad between the bitlines (rules Mn.b and Mn.d)")
    _via_stack(layout, cell, stack_x, stack_y, ("Via1", "Via2", "Via3", "Via4"))
    for metal in ("Metal2", "Metal3"):
        cell.shapes(layer(layout, metal)).insert(pad)

    # Metal1: the SN finger up the middle, narrow beside the RWL wire, VDD fingers under the bitlines into the rail
    finger_top = vdd.bottom - rule("M1.b")
    # The SN bar comes above RT's source when WT's gate is long
    finger_bottom = up(max(rt_m1.top, source_y + M1_PAD // 2, sn_bar.top) + rule("M1.b"))
    sn_finger = db.Box(stack_x - M1_FINGER // 2, sn_bar.bottom, stack_x + M1_FINGER // 2, finger_top)
    # In a grown tile the VDD fingers keep their length, so C_X does not grow with the WT stack
    vdd_fingers = [
        db.Box(sn_finger.left - rule("M1.b") - M1_FINGER, max(wt_top, sn_bar.top) + rule("M1.b"),
               sn_finger.left - rule("M1.b"), vdd.bottom),
        db.Box(sn_finger.right + rule("M1.b"), finger_bottom + grow,
               sn_finger.right + rule("M1.b") + M1_FINGER, vdd.bottom),
    ]
    vdd_fingers = [box for box in vdd_fingers if box.height() >= M1_FINGER]
    neck = db.Box(sn_finger.left, sn_bar.bottom, sn_finger.left + rule("M1.a"), finger_bottom)
    sn_finger = db.Box(sn_finger.left, finger_bottom, sn_finger.right, finger_top)
    if sn_finger.right + rule("M1.b") > rt_m1.left or finger_top - sn_finger.bottom < SN_PAD[1]:
        raise DrawError(f"rt_w = {params.rt_w} um or height = {params.height} um: the Metal1 SN finger does not fit "
                        f"between the RWL wire and the VDD rail (rule M1.b)")
    # WT's upper SN diffusions reach right to the SN finger
    stubs = [db.Box(box.left, box.bottom, sn_finger.left + rule("M1.a"), box.top)
             for box in [box.transformed(wt_trans) for box in wt.metal["D"][1:]]]
    for box in (sn_finger, neck, *vdd_fingers, *stubs):
        cell.shapes(layer(layout, "Metal1")).insert(box)

    # Metal3: VDD plate over the capacitor, with a hole around the SN pad
    plate = db.Region(db.Box(-half_v - rule("Vn.c1"), plate_bottom, width, height + half_mn)) - db.Region(
        pad.enlarged(rule("Mn.b"), rule("Mn.b")))
    cell.shapes(layer(layout, "Metal3")).insert(plate)

    # Metal4 and Metal5: SN comb hanging from its spine, VDD comb rising from a plate over the wordlines
    spine = db.Box(EDGE_TOOTH // 2 + rule("Mn.b"), stack_y - TOOTH // 2, width - EDGE_TOOTH // 2 - rule("Mn.b"), stack_y + TOOTH // 2)
    # In a grown tile the teeth keep their length and the plate its height, which keeps it under the 30 um of rule Slt.c
    comb_bottom = shield_top + rule("Mn.b") + grow
    # Teeth stay at or below the wide-line width of rule Mn.e, so that Mn.b spaces them
    free = spine.width() - 2 * rule("Mn.b")
    tooth = min(WIDE, max(TOOTH, (free - WIDE) // 10 * 5))
    middle_width = min(WIDE, free - 2 * tooth)
    gap = (free - 2 * tooth - middle_width) // 10 * 5
    teeth = [db.Box(spine.left, comb_bottom, spine.left + tooth, spine.top),
             db.Box(spine.right - tooth, comb_bottom, spine.right, spine.top)]
    middle_left = teeth[0].right + rule("Mn.b") + gap
    middle = db.Box(middle_left, 0, middle_left + middle_width, spine.bottom - rule("Mn.b"))
    if middle_width < rule("Mn.a") or spine.bottom - comb_bottom < TOOTH + rule("Mn.b") or pad.bottom - rule("Mn.b") - rule("Mn.a") < plate_bottom:
        raise DrawError(f"height = {params.height} um leaves no room for the storage-node comb above the devices "
                        f"(rules Mn.a, Mn.b and Mn.e)")
    sn_comb = db.Region(spine) + db.Region(teeth)
    vdd_comb = db.Region([
        db.Box(-EDGE_TOOTH // 2, 0, EDGE_TOOTH // 2, height + half_mn),
        db.Box(width - EDGE_TOOTH // 2, 0, width + EDGE_TOOTH // 2, height + half_mn),
        db.Box(-half_v - rule("Vn.c1"), height - half_mn, width + EDGE_TOOTH // 2, height + half_mn),
        db.Box(-EDGE_TOOTH // 2, 0, width + EDGE_TOOTH // 2, shield_top),
        middle,
    ]).merged()
    for metal in ("Metal4", "Metal5"):
        cell.shapes(layer(layout, metal)).insert(sn_comb)
        cell.shapes(layer(layout, metal)).insert(vdd_comb)

    # Implant over both devices
    activ = wt_activ + rt_activ
    cell.shapes(layer(layout, "pSD")).insert(activ.enlarged(rule("pSD.i"), rule("pSD.i")))
    nwell = activ.enlarged(rule("NW.c"), rule("NW.c")) + db.Box(0, 0, width, height) + tie.enlarged(rule("NW.e"), rule("NW.e"))
    _box(layout, cell, "NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)

    if labels:
        for text, where, name in (("WBL", wbl, "Metal2.text"), ("RBL", rbl, "Metal2.text"),
                                  ("WWL", wwl, "Metal3.text"), ("RWL", rwl, "Metal3.text"),
                                  ("VDD", vdd, "Metal1.text")):
            cell.shapes(layer(layout, name)).insert(db.Text(text, db.Trans(where.center())))

    m1_sn = (db.Region(sn_finger) + db.Region(neck) + db.Region(sn_bar) + db.Region(stubs)).merged()
    capacitor = {"Metal1": (m1_sn, db.Region(vdd_fingers) + db.Region(vdd)),
                 "Metal4": (sn_comb, vdd_comb), "Metal5": (sn_comb, vdd_comb)}
    return Tile(cell, width, height, wbl_x, rbl_x, wwl_y, rwl_y, height, wt, rt, capacitor)
