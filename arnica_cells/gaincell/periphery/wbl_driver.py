"""The write bitline driver of one column, drawn above the matrix."""

import klayout.db as db

from ...devices import DrawError, mos
from ...tech import rule, up
from . import EDGE, TRACK, TRACK_PITCH, Drawn, box, pin, via

ENDCAP = rule("Vn.c1")      # metal end cap over a via, rules V1.c1, V2.c1, V3.c1 and Mn.c1
REACH = rule("V1.a") // 2 + ENDCAP
TIE = rule("Cnt.a") + 2 * rule("Cnt.c")     # tie Activ and the rail over it, the 300 nm the frame asks for
PAD_H = 330         # Metal1 over a gate contact: one gate pitch less rule M1.b
JOG_H = 290         # Metal2 under a gate pad, short in x so that the landings keep rule Mn.b from it
LANDING = 740       # Metal2 and Metal3 landings along the column, rule Mn.d at the least line width
TURN = 200          # a DB drain's Via2 beyond the end of its stack, so that its Metal3 clears the DIN pad's

# Stacks from the bottom edge up, each a chain of (device, gate net, (first net, second net)), every
# device sharing its second net with the next one
STACKS = (
    ("nmos", (("data_n", "DIN", ("DB", "VSS")), ("enable_n", "WE", ("VSS", "WEB")))),
    ("nmos", (("drive_n", "WE", ("VSS", "NT")), ("drive_n", "DB", ("NT", "WBL")), ("park_n", "WEB", ("WBL", "VPARK")))),
    ("pmos", (("park_p", "WE", ("VPARK", "WBL")), ("drive_p", "DB", ("WBL", "PT")), ("drive_p", "WEB", ("PT", "VDD")))),
    ("pmos", (("enable_p", "WE", ("WEB", "VDD")), ("data_p", "DIN", ("VDD", "DB")))),
)
SUPPLIES = ("VSS", "VSS", "VDD", "VDD")     # each stack's supply, joined on the left edge
GATE_NETS = ("DB", "WEB", "DIN", "WE")      # Metal4 lines up the column, left to right
DRAIN_NETS = ("DB", "WEB")                  # inverter outputs, taken up to Metal4 from the outer stacks


def _runs(devices, chain):
    """Split a chain into runs of one finger size, each a list of diffusion nets and of (device, gate net).

    A device with an even number of fingers ends on the net it began with, so the next device
    starts a run of its own; the last device then begins on its far net, to keep that net on the
    outer end of the stack.
    """
    runs = []
    for number, (key, gate, (first, second)) in enumerate(chain):
        size = devices[key]
        fingers = size.fingers
        if not isinstance(fingers, int) or fingers < 1:
            raise DrawError(f"{key} fingers = {fingers!r}: a device needs a whole number of fingers, at least 1")
        shape = (round(size.w * 1000) / fingers, size.l)
        current = runs[-1] if runs else None
        if not (current and current["shape"] == shape and current["nets"][-1] == first and fingers % 2):
            last = number == len(chain) - 1
            current = {"shape": shape, "nets": [second if last and fingers % 2 == 0 else first], "gates": []}
            runs.append(current)
        for _ in range(fingers):
            current["nets"].append(second if current["nets"][-1] == first else first)
            current["gates"].append((key, gate))
    return runs


def _stack(layout, devices, kind, chain, y, right):
    """Draw one stack from y up, turned so that its gates run across the column, with its Activ ending at right."""
    strips, gates, cells = [], [], []
    half = rule("Cnt.a") // 2
    first = y
    runs = _runs(devices, chain)
    for number, run in enumerate(runs):
        key = run["gates"][0][0]
        size = devices[key]
        try:
            device = mos(layout, kind, run["shape"][0] / 1000, size.l, len(run["gates"]), well=False, implant=False, areas=False)
        except DrawError as error:
            raise DrawError(f"{key} w / fingers = {size.w} / {size.fingers}: {error}") from None
        bottom = y - device.activ.left
        trans = db.Trans(db.Trans.R90, right + device.activ.bottom, bottom)

        # P+Activ keeps NW.c inside the well, which ends at the frame, and the poly end cap keeps EDGE
        rows = [(trans * db.Point(0, row)).x for row in device.contact_rows]
        limits = [(right - device.activ.height(), rule("NW.c") if kind == "pmos" else EDGE, "NW.c" if kind == "pmos" else "Mn.e"),
                  (right + device.activ.bottom - device.w - rule("Gat.c"), EDGE, "Gat.c")]
        for edge, least, name in limits:
            if edge < least:
                raise DrawError(f"{key} w / fingers = {size.w} / {size.fingers} um: a finger is wider than the column "
                                f"leaves it between the gate pads (rules Cnt.e and M1.d) and the left edge (rule {name})")

        for cx, net in zip(device.columns, run["nets"]):
            strip = db.Box(min(rows) - half, bottom + cx - half - rule("M1.c1"), max(rows) + half, bottom + cx + half + rule("M1.c1"))
            strips.append({"net": net, "box": strip, "run": number, "key": key})
        for (key, net), gate in zip(run["gates"], device.gates):
            gates.append({"net": net, "y": bottom + gate.center().x, "key": key})
        cells.append((device.cell, trans))
        y = bottom + device.activ.right + (rule("Act.b") if number < len(runs) - 1 else 0)
    return {"kind": kind, "strips": strips, "gates": gates, "cells": cells, "bottom": first}, y


def _put(cell, name, shape):
    return box(cell, name, shape.left, shape.bottom, shape.right, shape.top)


def _landing(x, points, grow=0):
    """A line along the column over vias at x, long enough for rule Mn.d, grown up (1), down (-1) or both (0)."""
    low, high = min(points) - REACH, max(points) + REACH
    short = LANDING - (high - low)
    if short > 0:
        if grow > 0:
            high += short
        elif grow < 0:
            low -= short
        else:
            low, high = low - up(short / 2), high + up(short / 2)
    return db.Box(x - TRACK // 2, low, x + TRACK // 2, high)


def _pads(stacks):
    """Gate pads as (net, y, first gate y, last gate y): gates of one net next to each other share a pad."""
    pads = []
    for stack in stacks:
        for gate in stack["gates"]:
            if pads and pads[-1][0] == gate["net"] and pads[-1][4] == stack["kind"]:
                net, _, first, _, kind = pads[-1]
                pads[-1] = (net, (first + gate["y"]) // 10 * 5, first, gate["y"], kind)
            else:
                pads.append((gate["net"], gate["y"], gate["y"], gate["y"], stack["kind"]))
    return [pad[:4] for pad in pads]


def draw(layout, devices, frame):
    """Draw wbl_driver to a ColumnFrame from the sizes of load_periphery()["wbl_driver"].

    The NMOS stand on the VSS rail at the bottom edge and the PMOS hang from the VDD rail at the
    top edge, turned so that their gates run across the column and are contacted on the right.
    The four gate nets run up the column on Metal4, WBL comes down on Metal2, and WE and VPARK
    cross on Metal3 at the well edge.
    """
    if layout.cell("wbl_driver"):
        raise DrawError("a cell named wbl_driver already exists in this layout")
    width = frame.width
    pad_w = up(rule("M1.d") / PAD_H)
    right = width - EDGE - pad_w - rule("M1.b") + rule("Cnt.c")
    tracks = {net: EDGE + REACH + n * TRACK_PITCH for n, net in enumerate(GATE_NETS)}
    pad_x = width - EDGE - REACH
    landing_x = frame.wbl_x + TRACK + rule("Mn.b")
    jog_left = width - EDGE - up(rule("Mn.d") / JOG_H)
    if landing_x + TRACK // 2 + rule("Mn.b") > jog_left or frame.wbl_x - REACH < EDGE:
        raise DrawError(f"frame wbl_x = {frame.wbl_x} nm: the landings beside WBL do not fit between it and "
                        f"the gate pads (rules Mn.b and Mn.d)")

    # Stacks from the VSS tie up
    stacks, y = [], up(TIE + 2 * rule("pSD.c1") + rule("pSD.d"))
    for index, (kind, chain) in enumerate(STACKS):
        if index:
            y += rule("Act.b") if kind == STACKS[index - 1][0] else rule("NW.c") + rule("NW.d")
        stack, y = _stack(layout, devices, kind, chain, y, right)
        stacks.append(stack)

    # Supply lines on the left edge, from each rail to its farthest diffusion
    line = EDGE + rule("M1.a")
    spans = {}
    for index, stack in enumerate(stacks):
        for strip in stack["strips"]:
            if strip["net"] == SUPPLIES[index]:
                low, high = spans.get(SUPPLIES[index], (strip["box"].bottom, strip["box"].top))
                spans[SUPPLIES[index]] = (min(low, strip["box"].bottom), max(high, strip["box"].top))

    # Diffusion Metal1, drawn out to the left where a line or a via needs it
    vias, groups = [], {}
    for index, stack in enumerate(stacks):
        supply = SUPPLIES[index]
        low, high = spans[supply]
        counts = {}
        for strip in stack["strips"]:
            counts[strip["net"]] = counts.get(strip["net"], 0) + 1
        for strip in stack["strips"]:
            shape, net = strip["box"], strip["net"]
            near = net != supply and (shape.bottom < high if supply == "VSS" else shape.top > low)
            if near and shape.left < line + rule("M1.b"):
                raise DrawError(f"{strip['key']} w / fingers = {devices[strip['key']].w} / {devices[strip['key']].fingers} um: "
                                f"its diffusions come closer than rule M1.b to the {supply} line on the left edge")
            if net == supply:
                shape = db.Box(EDGE, shape.bottom, shape.right, shape.top)
            elif net == "WBL":
                if near:
                    raise DrawError(f"{strip['key']} fingers = {devices[strip['key']].fingers}: a WBL diffusion lies beside "
                                    f"the {supply} line, where WBL cannot reach it (rule M1.b)")
                shape = db.Box(min(shape.left, frame.wbl_x - REACH), shape.bottom, shape.right, shape.top)
                vias.append((frame.wbl_x, shape.center().y))
            elif net == "VPARK" or (net in DRAIN_NETS and index in (0, 3)) or counts[net] > 1:
                shape = db.Box(min(shape.left, landing_x - REACH), shape.bottom, shape.right, shape.top)
                vias.append((landing_x, shape.center().y))
                groups.setdefault((net, None if net == "VPARK" else index), []).append(shape.center().y)
            strip["box"] = db.Box(min(shape.left, shape.right - up(rule("M1.d") / shape.height())), shape.bottom, shape.right, shape.top)

    # WE on Metal3 at the first PMOS pad, VPARK one track below it across the well edge
    pads = _pads(stacks)
    we_y = next(y_pad for net, y_pad, first, last in pads if first >= stacks[2]["gates"][0]["y"])
    park_y = we_y - TRACK_PITCH
    groups["VPARK", None].append(park_y)

    # Drain turns: DB beyond the outer end of its stack, WEB at its first diffusion
    turns = {}
    for index, grow in ((0, -1), (3, 1)):
        ends = stacks[index]["strips"]
        outer = ends[0] if grow < 0 else ends[-1]
        turns["DB", index] = (outer["box"].center().y + grow * TURN, -grow)
        web = next(strip for strip in ends if strip["net"] == "WEB")
        turns["WEB", index] = (web["box"].center().y, 0)
    for (net, index), (y_turn, grow) in turns.items():
        groups[(net, index)].append(y_turn)

    # Landing lines at landing_x, one net each
    landings = {}
    for (net, index), points in groups.items():
        grow = turns.get((net, index), (0, 0))[1]
        landings[net, index] = _landing(landing_x, points, grow)
    placed = sorted(landings.items(), key=lambda item: item[1].bottom)
    for (one, shape), (two, other) in zip(placed, placed[1:]):
        if other.bottom - shape.top < rule("Mn.b"):
            raise DrawError(f"the fingers of the devices put {one[0]} and {two[0]} too close on the Metal2 landing "
                            f"line beside WBL (rule Mn.b)")

    cell = layout.create_cell("wbl_driver")
    for stack in stacks:
        for device_cell, trans in stack["cells"]:
            cell.insert(db.CellInstArray(device_cell.cell_index(), trans))

    # Rails over their ties, VSS on the bottom edge and VDD on the top edge
    vss_tie = box(cell, "Activ", EDGE, rule("pSD.c1"), width - EDGE, rule("pSD.c1") + TIE)
    box(cell, "pSD", 0, 0, width, TIE + 2 * rule("pSD.c1"))
    low = y + max(rule("Act.b"), rule("pSD.c") + rule("pSD.d1"))
    vdd_tie = box(cell, "Activ", rule("NW.e"), low, width - rule("NW.e"), low + TIE)
    height = up(vdd_tie.top + rule("NW.e"))
    rails = {}
    pitch = rule("Cnt.a") + rule("Cnt.b") + 20
    for net, tie in (("VSS", vss_tie), ("VDD", vdd_tie)):
        count = (tie.width() - 2 * rule("Cnt.c") - rule("Cnt.a")) // pitch + 1
        first = tie.left + (tie.width() - (count - 1) * pitch - rule("Cnt.a")) // 10 * 5
        for n in range(count):
            x = first + n * pitch
            box(cell, "Cont", x, tie.bottom + rule("Cnt.c"), x + rule("Cnt.a"), tie.top - rule("Cnt.c"))
        rails[net] = box(cell, "Metal1", 0, tie.bottom, width, tie.top)
    box(cell, "Metal1", EDGE, rails["VSS"].bottom, line, spans["VSS"][1])
    box(cell, "Metal1", EDGE, spans["VDD"][0], line, rails["VDD"].top)

    # Well and implant over the PMOS
    box(cell, "NWell", 0, stacks[2]["bottom"] - rule("NW.c"), width, height)
    box(cell, "pSD", 0, stacks[2]["bottom"] - rule("pSD.c"), width, y + rule("pSD.c"))

    # Diffusion Metal1, joined across the gaps between runs and across the well edge for VPARK
    for index, stack in enumerate(stacks):
        for strip, following in zip(stack["strips"], stack["strips"][1:] + [None]):
            _put(cell, "Metal1", strip["box"])
            if following and following["run"] != strip["run"] and following["net"] == strip["net"]:
                low, high = strip["box"], following["box"]
                box(cell, "Metal1", max(low.left, high.left), low.bottom, min(low.right, high.right), high.top)
    low, high = stacks[1]["strips"][-1]["box"], stacks[2]["strips"][0]["box"]
    box(cell, "Metal1", max(low.left, high.left), low.bottom, min(low.right, high.right), high.top)
    for x, y_via in vias:
        via(cell, "Via1", x, y_via)
    for shape in landings.values():
        _put(cell, "Metal2", shape)

    lines = {net: box(cell, "Metal3", 0, y_line - TRACK // 2, width, y_line + TRACK // 2)
             for net, y_line in (("WE", we_y), ("VPARK", park_y))}
    via(cell, "Via2", landing_x, park_y)
    fourth = {net: [] for net in GATE_NETS}
    fourth["WE"].append(we_y)

    # Gate pads on the right: poly, contact, Metal1, Metal2 and Metal3 over to the net's Metal4 line
    half_pad = (rule("Cnt.a") + 2 * rule("Cnt.d")) // 2
    for net, y_pad, first, last in pads:
        box(cell, "GatPoly", right + rule("Gat.d"), first - half_pad, right + rule("Gat.d") + 2 * half_pad, last + half_pad)
        via(cell, "Cont", right + rule("Cnt.e") + rule("Cnt.a") // 2, y_pad)
        box(cell, "Metal1", right - rule("Cnt.c") + rule("M1.b"), y_pad - PAD_H // 2, width - EDGE, y_pad + PAD_H // 2)
        via(cell, "Via1", pad_x, y_pad)
        box(cell, "Metal2", jog_left, y_pad - JOG_H // 2, width - EDGE, y_pad + JOG_H // 2)
        via(cell, "Via2", pad_x, y_pad)
        fourth[net].append(y_pad)
        # The pad on the WE line lands on the line itself: a taller jog there would notch it against VPARK
        if y_pad == we_y:
            continue
        left = min(tracks[net] - REACH, jog_left)
        tall = JOG_H if width - EDGE - left < LANDING else TRACK
        box(cell, "Metal3", left, y_pad - tall // 2, width - EDGE, y_pad + tall // 2)

    # Inverter drains up to their Metal4 lines
    for (net, index), (y_turn, _) in turns.items():
        via(cell, "Via2", landing_x, y_turn)
        tall = max(TRACK, up(rule("Mn.d") / (landing_x - tracks[net] + 2 * REACH) / 2) * 2)
        box(cell, "Metal3", tracks[net] - REACH, y_turn - tall // 2, landing_x + REACH, y_turn + tall // 2)
        fourth[net].append(y_turn)

    # Metal4 gate lines
    for net, points in fourth.items():
        for y_via in sorted(set(points)):
            via(cell, "Via3", tracks[net], y_via)
        box(cell, "Metal4", tracks[net] - TRACK // 2, min(points) - REACH, tracks[net] + TRACK // 2, max(points) + REACH)

    # WBL down to the bottom edge, DIN from the top edge to its gate pad
    wbl_top = max(y_via for x, y_via in vias if x == frame.wbl_x) + REACH
    wbl = box(cell, "Metal2", frame.wbl_x - TRACK // 2, 0, frame.wbl_x + TRACK // 2, wbl_top)
    din_pad = max(y_pad for net, y_pad, *_ in pads if net == "DIN")
    din = box(cell, "Metal2", frame.rbl_x - TRACK // 2, din_pad - JOG_H // 2, frame.rbl_x + TRACK // 2, height)

    drawn = Drawn(cell, width, height)
    pin(drawn, "DIN", "Metal2", db.Box(din.left, height - TRACK, din.right, height))
    pin(drawn, "WE", "Metal3", lines["WE"])
    pin(drawn, "VPARK", "Metal3", lines["VPARK"])
    pin(drawn, "WBL", "Metal2", db.Box(wbl.left, 0, wbl.right, TRACK))
    pin(drawn, "VDD", "Metal1", rails["VDD"])
    pin(drawn, "VSS", "Metal1", rails["VSS"])
    return drawn
