"""The gain-cell tile: WT and RT of one bit, drawn to be mirrored in both directions.

The tile's pitch box runs from (0, 0) to (width, height). Structures that neighbours share are
centred on the pitch box's edges: the WWL contact stack on the left edge (shared with the tile
mirrored to the left), the RWL stack on the right edge, and the WBL and RBL diffusion contacts on
the bottom edge (shared with the row mirrored below). Nothing else comes within half a spacing of
an edge, so every mirrored neighbour is clean.
"""

from dataclasses import dataclass

import klayout.db as db

from ..devices import DrawError, layer, mos
from ..tech import rule, snap, up

# Contact stacks: Metal1 pad, Metal2 pad and poly pad sizes (nm)
M1_PAD = 310
M2_PAD_W, M2_PAD_H = 240, 600
POLY_PAD = 310


@dataclass
class Tile:
    cell: db.Cell
    width: int
    height: int
    wbl_x: int
    rbl_x: int
    wwl_y: int
    rwl_y: int
    vdd_y: int
    wt: object
    rt: object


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
    for key in ("wt_w", "wt_l", "rt_w", "rt_l"):
        try:
            snap(getattr(params, key))
        except ValueError as error:
            raise DrawError(f"{key}: {error}") from None

    wt = mos(layout, "pmos", params.wt_w, params.wt_l, well=False, implant=False, areas=False)
    rt = mos(layout, "pmos", params.rt_w, params.rt_l, well=False, implant=False, areas=False)
    if len(wt.contact_rows) > 1 or len(rt.contact_rows) > 1:
        raise DrawError(f"wt_w = {params.wt_w} or rt_w = {params.rt_w} um: the tile has room for one "
                        f"contact per diffusion, so each width must stay below {(2 * rule('Cnt.a') + rule('Cnt.b') + 2 * rule('Cnt.c')) / 1000} um (rules Cnt.b and Cnt.c)")
    cell = layout.create_cell(name)

    half_v, half_c, half_m1, half_mn = rule("V1.a") // 2, rule("Cnt.a") // 2, rule("M1.a") // 2, rule("Mn.a") // 2
    wt_half = max(wt.activ.height(), 300) // 2      # Activ half-width across the contacts
    rt_half = rt.w // 2

    # Metal1 landing under each bitline Via1, as tall as the WT drain's Metal1 allows
    drain_m1 = wt.columns[1] - wt.columns[0] - wt.metal["D"][0].width() // 2
    landing_h = min(430, (drain_m1 - rule("M1.b")) // 5 * 10)
    landing_w = max(rule("V1.a") + 2 * rule("V1.c"), -(-rule("M1.d") // landing_h // 10) * 10)

    # Columns, left to right
    wbl_x = up(max(M1_PAD // 2 + rule("M1.b") + landing_w // 2,
                   M2_PAD_W // 2 + rule("Mn.b") + half_mn,
                   half_c + rule("Cnt.e") + wt_half,
                   POLY_PAD // 2 + rule("Gat.d") + wt_half))
    wt_gate_end = wbl_x + wt.w // 2 + rule("Gat.c")
    sn_contact_left = wbl_x + wt_half + rule("Cnt.e")
    rt_poly_left = wt_gate_end + rule("Gat.b")
    rbl_x = up(max(rt_poly_left + rule("Gat.c"), sn_contact_left + rule("Cnt.a") + rule("Cnt.e")) + rt_half)
    rt_poly_right = rbl_x + rt_half + rule("Gat.c")
    width = up(max(rbl_x + rule("Mn.a") // 2 + rule("Mn.b") + M2_PAD_W // 2,
                   rt_poly_right + rule("Gat.b") // 2,
                   rbl_x + rt_half + rule("Act.b") // 2))

    # Devices, turned so that the channel runs up the column, with diffusion 0 on the bottom edge
    def place(device, x):
        centre = device.w // 2 // 5 * 5 if not device.dogbone else device.contact_rows[0]
        trans = db.Trans(db.Trans.R90, x + centre, -device.columns[0])
        cell.insert(db.CellInstArray(device.cell.cell_index(), trans))
        return trans

    wt_trans, rt_trans = place(wt, wbl_x), place(rt, rbl_x)
    wt_gate = wt.gates[0].transformed(wt_trans)
    rt_gate = rt.gates[0].transformed(rt_trans)
    sn_y = wt.columns[1] - wt.columns[0]
    rwl_y = rt.columns[1] - rt.columns[0]
    wwl_y = wt_gate.center().y
    wt_activ = wt.activ.transformed(wt_trans)
    rt_activ = rt.activ.transformed(rt_trans)

    height = up(max(rt_activ.top + rule("Act.b") // 2,
                    rwl_y + M1_PAD // 2 + rule("M1.b") // 2,
                    rwl_y + half_v + rule("Vn.c1") + rule("Mn.b") // 2))

    # WWL: poly from the stack on the left edge to past the WT gate
    _box(layout, cell, "GatPoly", -POLY_PAD // 2, wwl_y - POLY_PAD // 2, POLY_PAD // 2, wwl_y + POLY_PAD // 2)
    _box(layout, cell, "GatPoly", 0, wt_gate.bottom, wt_gate_end, wt_gate.top)
    _box(layout, cell, "Cont", -half_c, wwl_y - half_c, half_c, wwl_y + half_c)
    _box(layout, cell, "Metal1", -M1_PAD // 2, wwl_y - M1_PAD // 2, M1_PAD // 2, wwl_y + M1_PAD // 2)
    _via_stack(layout, cell, 0, wwl_y, ("Via1", "Via2"))
    m2_bottom = max(rule("Mn.b") // 2 + 5, wwl_y - half_v - rule("Vn.c1"))
    _box(layout, cell, "Metal2", -M2_PAD_W // 2, m2_bottom, M2_PAD_W // 2, m2_bottom + M2_PAD_H)
    wwl = _box(layout, cell, "Metal3", -half_v - rule("Vn.c1"), wwl_y - half_mn, width, wwl_y + half_mn)

    # SN: WT drain to a poly contact on the RT gate, which reaches over above the WT gate
    sn_pad_bottom = up(wt_gate.top + rule("Gat.b"))
    sn_contact = db.Box(sn_contact_left, sn_pad_bottom + rule("Cnt.d"),
                        sn_contact_left + 2 * half_c, sn_pad_bottom + rule("Cnt.d") + 2 * half_c)
    if sn_contact.top + rule("Cnt.d") > rt_gate.top:
        raise DrawError(f"rt_l = {params.rt_l} um is too short to take the storage-node contact beside the write gate "
                        f"(rules Gat.b and Cnt.d need {(sn_contact.top + rule('Cnt.d') - rt_gate.bottom) / 1000} um)")
    _box(layout, cell, "GatPoly", sn_contact.left - rule("Cnt.d"), sn_pad_bottom, rt_activ.left, sn_contact.top + rule("Cnt.d"))
    cell.shapes(layer(layout, "Cont")).insert(sn_contact)
    wt_drain_x = wbl_x
    _box(layout, cell, "Metal1", wt_drain_x - half_m1, sn_contact.bottom, sn_contact.right + rule("M1.c1"), sn_contact.top)
    if abs(sn_y - sn_contact.center().y) > 0:
        low, high = sorted((sn_y, sn_contact.center().y))
        _box(layout, cell, "Metal1", wt_drain_x - half_m1, low, wt_drain_x + half_m1, high)

    # Bitline landings on the bottom edge, shared with the row below
    for x in (wbl_x, rbl_x):
        _box(layout, cell, "Metal1", x - landing_w // 2, -landing_h // 2, x + landing_w // 2, landing_h // 2)
        _via_stack(layout, cell, x, 0, ("Via1",))
    wbl = _box(layout, cell, "Metal2", wbl_x - half_mn, -half_v - rule("Vn.c1"), wbl_x + half_mn, height)
    rbl = _box(layout, cell, "Metal2", rbl_x - half_mn, -half_v - rule("Vn.c1"), rbl_x + half_mn, height)

    # RWL: RT source to the stack on the right edge
    _box(layout, cell, "Metal1", rbl_x - half_m1, rwl_y - half_m1, width, rwl_y + half_m1)
    _box(layout, cell, "Metal1", width - M1_PAD // 2, rwl_y - M1_PAD // 2, width + M1_PAD // 2, rwl_y + M1_PAD // 2)
    _via_stack(layout, cell, width, rwl_y, ("Via1", "Via2"))
    m2_top = rwl_y + half_v + rule("Vn.c1")
    _box(layout, cell, "Metal2", width - M2_PAD_W // 2, m2_top - M2_PAD_H, width + M2_PAD_W // 2, m2_top)
    rwl = _box(layout, cell, "Metal3", 0, rwl_y - half_mn, width + half_v + rule("Vn.c1"), rwl_y + half_mn)

    # NWell tie under a Metal1 VDD rail, in the free space beside RT above the SN contact
    size, inset = rule("Cnt.a"), rule("Cnt.c")
    tie_right = rt_activ.left - rule("pSD.i") - rule("pSD.d1")
    tie_bottom = up(max(wt_activ.top + rule("pSD.c"), sn_contact.top + rule("Cnt.d"), wt_gate.top + rule("pSD.i"))
                    + rule("pSD.d1"))
    tie_width = size + 2 * inset
    tie = db.Box(tie_right - tie_width, tie_bottom, tie_right, tie_bottom + max(tie_width, up(-(-rule("Act.d") // tie_width))))
    if tie.bottom - wt_activ.top < rule("Act.b") or tie.top + rule("Cnt.c") > rt_gate.top:
        raise DrawError(f"rt_l = {params.rt_l} um leaves no room for the NWell tie beside RT (rules Act.b, pSD.i and pSD.d1)")
    cell.shapes(layer(layout, "Activ")).insert(tie)
    vdd_y = tie.center().y
    _box(layout, cell, "Cont", tie.center().x - size // 2, vdd_y - size // 2, tie.center().x + size // 2, vdd_y + size // 2)
    vdd = _box(layout, cell, "Metal1", 0, vdd_y - size // 2, width, vdd_y + size // 2)

    # Implant over both devices, open over the tie; the opening keeps rule pSD.l's area
    activ = wt_activ + rt_activ
    opening = tie.enlarged(rule("pSD.d1"), rule("pSD.d1"))
    opening = db.Box(opening.left, opening.bottom, opening.right,
                     max(opening.top, opening.bottom + up(-(-rule("pSD.l") // opening.width()))))
    psd = db.Region(activ.enlarged(rule("pSD.i"), rule("pSD.i"))) - db.Region(opening)
    cell.shapes(layer(layout, "pSD")).insert(psd)
    nwell = activ.enlarged(rule("NW.c"), rule("NW.c")) + db.Box(0, 0, width, height)
    _box(layout, cell, "NWell", *_coords(nwell))

    if labels:
        for text, where, name in (("WBL", wbl, "Metal2.text"), ("RBL", rbl, "Metal2.text"),
                                  ("WWL", wwl, "Metal3.text"), ("RWL", rwl, "Metal3.text"),
                                  ("VDD", vdd, "Metal1.text")):
            cell.shapes(layer(layout, name)).insert(db.Text(text, db.Trans(where.center())))

    return Tile(cell, width, height, wbl_x, rbl_x, wwl_y, rwl_y, vdd_y, wt, rt)


def _coords(box):
    return box.left, box.bottom, box.right, box.top
