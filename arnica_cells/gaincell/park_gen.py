"""The write-bitline park generator: a tapped rppd string and a 5-transistor OTA follower onto VPARK.

The OTA devices are stacked on the left with their pins facing a channel of vertical Metal3
trunks, one a net, and the two resistor arrays stand on the right, turned over so that their
chain ends face a band of Metal2 rows along the top. One substrate ring surrounds it all, and
the four ports come down to the bottom edge on Metal2.
"""

import math

import klayout.db as db

from ..devices import DrawError, layer, mos
from ..primitives.guard_ring import CLEARANCE, guard_ring
from ..primitives.matched import mirror, pair
from ..primitives.resistors import resistor_array
from ..tech import GRID, rule, up
from .params import PARK_DEVICES
from .periphery import Drawn, box, pin, via

TRACK = rule("Mn.a")
PITCH = rule("Mn.a") + rule("Mn.b")
WIDE = 1000                 # VPARK and supply trunks and pins
SPACE = rule("Mn.e")        # beside a wide line, and our space between trunks
REACH = rule("V1.a") // 2 + rule("Vn.c1")   # via centre to the end of the metal around it
VIA_PITCH = rule("V1.a") + rule("V1.b")
STUB = rule("Cnt.a") + 2 * rule("M1.c1")    # Metal1 of a resistor pin
PAD = up(math.sqrt(rule("Mn.d")) / 2) * 2   # square Metal2 pad that meets rule Mn.d
ROW_GAP = 400               # between the bounding boxes of the stacked devices
PIN_BAND = 2 * REACH + SPACE                # below the devices, where the pins meet their trunks

# Trunks from left to right, with their width
TRUNKS = (("VPARK", WIDE), ("D1", TRACK), ("TAIL", TRACK), ("TAP", TRACK), ("PARK_EN", TRACK),
          ("BIAS", TRACK), ("RTOP", TRACK), ("VDD", WIDE), ("VSS", WIDE))
PORTS = ("PARK_EN", "VPARK", "VDD", "VSS")

# Nets of the matched pins
PAIR_NETS = {"S": "TAIL", "DA": "D1", "DB": "VPARK", "GA": "TAP", "GB": "VPARK", "B": "VSS"}
LOAD_NETS = {"G": "D1", "DB": "VPARK", "S": "VDD", "B": "VDD"}
TAIL_NETS = {"G": "BIAS", "DB": "TAIL", "S": "VSS", "B": "VSS"}
RESERVOIR_NETS = {"nmos": {"S": "VSS", "DA": "VSS", "DB": "VSS", "GA": "VPARK", "GB": "VPARK", "B": "VSS"},
                  "pmos": {"S": "VDD", "DA": "VDD", "DB": "VDD", "GA": "VPARK", "GB": "VPARK", "B": "VDD"}}


def string_order(units, tap):
    """Common-centroid order of the reference string: A for the units - tap units from VDD to TAP, B for the rest.

    The order is a palindrome, so both centroids lie at its middle, and each half is built the same
    way where it can be: 8 and 4 give ABBAABBA, 10 and 4 give ABABAABABA. Equal centroids need
    tap * (units - 1) to be even. With an even number of units and an odd tap no order has them.
    """
    for key, value, least in (("units", units, 2), ("tap", tap, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise DrawError(f"{key} = {value!r}: give a whole number, at least {least}")
    if tap >= units:
        raise DrawError(f"tap = {tap}: the tap must lie inside the string of units = {units}")
    if (tap * (units - 1)) % 2:
        raise DrawError(f"units = {units}, tap = {tap}: no order of {units - tap} A and {tap} B units puts "
                        f"their centroids at one point, since the B positions would have to sum to "
                        f"{tap} x {units - 1} / 2")
    return _palindrome(units - tap, tap)


def _palindrome(a, b):
    middle = ""
    if (a + b) % 2:
        middle = "A" if a % 2 else "B"
    half = _half(a // 2, b // 2)
    return half + middle + half[::-1]


def _half(a, b):
    # Halves that can't be palindromes themselves are spread evenly, A first
    if (a + b) % 2 == 0 and a % 2:
        letters, count = [], 0
        for n in range(a + b):
            if -(-(n + 1) * a // (a + b)) > count:
                letters.append("A")
                count += 1
            else:
                letters.append("B")
        return "".join(letters)
    if a + b <= 1:
        return "A" * a + "B" * b
    return _palindrome(a, b)


def _check(park):
    names = ("unit_w", "unit_l", "units", "tap", "dummies", "bias_units", "devices")
    missing = [name for name in names if not hasattr(park, name)]
    if missing:
        raise DrawError(f"park = {park!r}: give the ParkGen of load_park(); it lacks {', '.join(missing)}")
    for key in ("dummies", "bias_units"):
        value, least = getattr(park, key), 1 if key == "bias_units" else 0
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise DrawError(f"{key} = {value!r}: give a whole number, at least {least}")
    devices = park.devices
    if not isinstance(devices, dict) or set(devices) != set(PARK_DEVICES):
        raise DrawError(f"devices: give exactly {', '.join(PARK_DEVICES)}")
    for key, device in devices.items():
        if not all(hasattr(device, name) for name in ("w", "l", "fingers")):
            raise DrawError(f"devices {key} = {device!r}: give w, l and fingers")
        fingers = device.fingers
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise DrawError(f"devices {key} fingers = {fingers!r}: give a whole number, at least 1")
    # Each dummy line of the schematic is one device of the real size, so the strips carry exactly
    # that many dummy fingers: fingers / 2 at each end of the pair and the load, one at each end of the tail.
    for key in ("reservoir_n", "reservoir_p"):
        if devices[key].fingers % 4:
            raise DrawError(f"devices {key} fingers = {devices[key].fingers}: the reservoir is an ABBA strip with "
                            f"half of its fingers on each side, which takes a multiple of 4")
    for key in ("input_n", "mirror_p"):
        if devices[key].fingers % 2:
            raise DrawError(f"devices {key} fingers = {devices[key].fingers}: the ABBA strip needs an even number "
                            f"of fingers, so that its dummies match the schematic's one dummy device")
    if devices["tail_n"].fingers != 1:
        raise DrawError(f"devices tail_n fingers = {devices['tail_n'].fingers}: the tail mirror is drawn side by side "
                        f"(AB) with a dummy on BIAS and one on TAIL, as the schematic lists them, which takes 1 finger")
    for key in ("enable_p", "enable_n", "switch_p", "clamp_n"):
        if devices[key].fingers != 1:
            raise DrawError(f"devices {key} fingers = {devices[key].fingers}: the enable inverter and the bias "
                            f"switches are drawn with one finger each")


def _finger(key, device):
    """w per finger and l in um, on the grid, or a DrawError naming the device."""
    w_nm = device.w * 1000 / device.fingers
    if isinstance(device.w, bool) or abs(w_nm - round(w_nm)) > 1e-6 or round(w_nm) % GRID:
        raise DrawError(f"devices {key} w / fingers = {device.w} / {device.fingers} um is off the {GRID} nm drawing "
                        f"grid (SG13G2 Layout Rules, section 3.1)")
    return round(w_nm) / 1000, device.l


def _wrap(key, call):
    try:
        return call()
    except DrawError as error:
        raise DrawError(f"{key}: {error}") from None


def _enable(layout, devices):
    """The XPI/XNI inverter on the left and the XPS/XNS switches on the right, in their own nm.

    Returns the device placements, the shapes by layer and the exits as (net, via x, y), each a
    Via1 from which Metal2 runs right.
    """
    made = {}
    for key, kind, gate in (("enable_p", "pmos", "bottom"), ("switch_p", "pmos", "bottom"),
                            ("enable_n", "nmos", "top"), ("clamp_n", "nmos", "top")):
        w, l = _finger(key, devices[key])
        made[key] = _wrap(f"devices {key}", lambda: mos(layout, kind, w, l, 1, gate=gate, tie=True))

    # x: the inverter at 0, the switches right of the ENB link
    left = ("enable_p", "enable_n")
    # The gate join is wider than 0.15 um and runs beside the link for over 1 um (rule M1.e)
    link_left = max(made[key].metal["G"][0].right for key in left) + rule("M1.e")
    link_right = link_left + rule("M1.a")
    for key in left:
        if made[key].metal["D"][0].right <= link_left:
            raise DrawError(f"devices {key} w = {devices[key].w} um: its drain Metal1 does not reach the ENB link")
    right_x = link_right + rule("M1.b") - min(made[key].metal["S"][0].left for key in ("switch_p", "clamp_n"))
    right_x = max(right_x, max(made[key].cell.bbox().right for key in left) + rule("Act.b"))
    x = {"enable_p": 0, "enable_n": 0, "switch_p": up(right_x), "clamp_n": up(right_x)}

    # y: the NMOS ties on one line at 0, the PMOS ties on one line above
    y = {key: -made[key].metal["B"][0].bottom for key in ("enable_n", "clamp_n")}
    n_top = {name: max(y[key] + value for key, value in items) for name, items in {
        "gate": [(key, made[key].metal["G"][0].top) for key in y],
        "activ": [(key, made[key].activ.top) for key in y],
        "poly": [(key, max(box.top for box in made[key].poly) if made[key].poly else made[key].activ.top) for key in y],
    }.items()}
    needs = []
    for key in ("enable_p", "switch_p"):
        device = made[key]
        tie = device.metal["B"][0].top
        gate_bottom = device.metal["G"][0].bottom
        nwell = min(shape.bottom for shape in _shapes(device, "NWell"))
        implant = min(shape.bottom for shape in _shapes(device, "pSD"))
        needs += [max(n_top["gate"], n_top["poly"]) + rule("M1.b") - gate_bottom + tie,
                  n_top["activ"] + rule("NW.d") - nwell + tie,
                  n_top["activ"] + rule("pSD.j") - implant + tie]
    tie_top = up(max(needs))
    for key in ("enable_p", "switch_p"):
        y[key] = tie_top - made[key].metal["B"][0].top

    def at(key, shape):
        return shape.moved(x[key], y[key])

    bias_y = at("clamp_n", made["clamp_n"].metal["D"][0]).center().y
    rtop_y = at("switch_p", made["switch_p"].metal["D"][0]).center().y
    gate_n = at("enable_n", made["enable_n"].metal["G"][0])
    gate_p = at("enable_p", made["enable_p"].metal["G"][0])
    park_y = up(max(bias_y + PITCH, gate_n.bottom + REACH))
    if park_y + PITCH > rtop_y or park_y + REACH > gate_p.top:
        shift = up(max(park_y + PITCH - rtop_y, park_y + REACH - gate_p.top))
        for key in ("enable_p", "switch_p"):
            y[key] += shift
        tie_top += shift
        rtop_y += shift
        gate_p = gate_p.moved(0, shift)

    shapes = {}

    def put(name, shape):
        shapes.setdefault(name, []).append(shape)
        return shape

    # Sources to their ties, and the ties joined along each row
    for key in made:
        source, tie = at(key, made[key].metal["S"][0]), at(key, made[key].metal["B"][0])
        low, high = (source.top, tie.bottom) if tie.bottom > source.top else (tie.top, source.bottom)
        put("Metal1", db.Box(source.left, low, source.right, high))
    exits = []
    for pmos_key, nmos_key, net in (("enable_p", "switch_p", "VDD"), ("enable_n", "clamp_n", "VSS")):
        one, two = at(pmos_key, made[pmos_key].metal["B"][0]), at(nmos_key, made[nmos_key].metal["B"][0])
        strip = one + two
        put("Metal1", strip)
        activ_one = at(pmos_key, made[pmos_key].activ)
        tie_activ = db.Box(activ_one.left, strip.center().y - rule("Cnt.a") // 2 - rule("Cnt.c"),
                           at(nmos_key, made[nmos_key].activ).right, strip.center().y + rule("Cnt.a") // 2 + rule("Cnt.c"))
        put("Activ", tie_activ)
        # The pad stands out on the side away from the devices, so that it leaves no notch beside them
        outward = strip.top - PAD // 2 if net == "VSS" else strip.bottom + PAD // 2
        centre = db.Point(strip.right - PAD // 2, outward)
        put("Metal1", db.Box(centre.x - PAD // 2, centre.y - PAD // 2, centre.x + PAD // 2, centre.y + PAD // 2))
        exits.append((net, centre.x, centre.y))

    # PARK_EN joins the inverter gates, ENB its drains to the switch gates
    put("Metal1", db.Box(gate_n.left, gate_n.top, gate_n.right, gate_p.bottom))
    exits.append(("PARK_EN", gate_n.center().x, park_y))
    drain_n = at("enable_n", made["enable_n"].metal["D"][0])
    drain_p = at("enable_p", made["enable_p"].metal["D"][0])
    put("Metal1", db.Box(link_left, drain_n.bottom, link_right, drain_p.top))
    gate_s = at("switch_p", made["switch_p"].metal["G"][0])
    gate_c = at("clamp_n", made["clamp_n"].metal["G"][0])
    put("Metal1", db.Box(gate_c.left, gate_c.top, gate_c.right, gate_s.bottom))
    put("Metal1", db.Box(link_left, gate_c.center().y - rule("M1.a") // 2, gate_c.left, gate_c.center().y + rule("M1.a") // 2))

    for key, net in (("switch_p", "RTOP"), ("clamp_n", "BIAS")):
        drain = at(key, made[key].metal["D"][0])
        exits.append((net, drain.center().x, drain.center().y))

    # One well and one implant over both PMOS, one implant over both NMOS ties
    for name, keys in (("NWell", ("enable_p", "switch_p")), ("pSD", ("enable_p", "switch_p")), ("pSD", ("enable_n", "clamp_n"))):
        cover = db.Box()
        for key in keys:
            for shape in _shapes(made[key], name):
                cover += shape.moved(x[key], y[key])
        put(name, cover)

    ys = sorted(exit[2] for exit in exits)
    if any(b - a < PITCH for a, b in zip(ys, ys[1:])):
        raise DrawError("devices enable_p, enable_n, switch_p, clamp_n: their sizes put two Metal2 exits of the "
                        "enable block closer than rule Mn.b")
    placed = [(made[key].cell, db.Trans(x[key], y[key])) for key in made]
    return placed, shapes, exits


def _shapes(device, name):
    layout = device.cell.layout()
    return [shape.bbox() for shape in db.Region(device.cell.shapes(layer(layout, name))).each()]



def draw(layout, park, name="park_gen"):
    """Draw park_gen from a ParkGen of load_park() and return a Drawn.

    The reference string is one resistor array in string_order(), and the bias resistor a second
    one with no dummies, placed at the unit pitch beside it so that the string's dummies shield
    both. The pair, the PMOS load and the tail mirror are drawn with matched.pair() and
    matched.mirror(), and the enable devices with devices.mos().
    """
    _check(park)
    if not isinstance(name, str) or not name.isidentifier():
        raise DrawError(f"name = {name!r}: a cell name is letters, digits and underscores")
    if layout.cell(name):
        raise DrawError(f"name = {name!r}: a cell of that name already exists in this layout")
    devices = park.devices

    order = string_order(park.units, park.tap)
    string = _wrap("string unit", lambda: resistor_array(layout, park.unit_w, park.unit_l, order, park.dummies))
    bias = _wrap("bias", lambda: resistor_array(layout, park.unit_w, park.unit_l, "A" * park.bias_units, 0))

    w, l = _finger("input_n", devices["input_n"])
    half = devices["input_n"].fingers // 2
    inputs = _wrap("devices input_n", lambda: pair(layout, "nmos", w, l, devices["input_n"].fingers, "ABBA", half))
    w, l = _finger("mirror_p", devices["mirror_p"])
    half = devices["mirror_p"].fingers // 2
    load = _wrap("devices mirror_p", lambda: mirror(layout, "pmos", w, l, devices["mirror_p"].fingers, "ABBA", half))
    w, l = _finger("tail_n", devices["tail_n"])
    tail = _wrap("devices tail_n", lambda: mirror(layout, "nmos", w, l, 1, "AB", 1))
    reservoirs = []
    for key, kind in (("reservoir_p", "pmos"), ("reservoir_n", "nmos")):
        w, l = _finger(key, devices[key])
        side = devices[key].fingers // 2
        reservoirs.append((_wrap(f"devices {key}", lambda: pair(layout, kind, w, l, side, "ABBA", 0)),
                           RESERVOIR_NETS[kind]))
    enable_cells, enable_shapes, enable_exits = _enable(layout, devices)

    cell = layout.create_cell(name)
    shapes = {}

    def put(layer_name, shape):
        shapes.setdefault(layer_name, []).append(shape)
        return shape

    # Enable block, tail, pair and load stacked from the pin band up, right-aligned on the channel
    enable_box = db.Box()
    for shapes_list in enable_shapes.values():
        for shape in shapes_list:
            enable_box += shape
    for device_cell, trans in enable_cells:
        enable_box += device_cell.bbox().transformed(trans)
    column = max(load.width, inputs.width, tail.width, enable_box.width(), *(drawn.width for drawn, _ in reservoirs))
    terminals = []      # (net, left end of the Metal2 that runs right, y)

    shift = db.Trans(column - enable_box.right, PIN_BAND - enable_box.bottom)
    for device_cell, trans in enable_cells:
        cell.insert(db.CellInstArray(device_cell.cell_index(), shift * trans))
    for layer_name, boxes in enable_shapes.items():
        for shape in boxes:
            put(layer_name, shape.transformed(shift))
    for net, x, y in enable_exits:
        point = shift * db.Point(x, y)
        put("Via1", db.Box(point.x - rule("V1.a") // 2, point.y - rule("V1.a") // 2,
                           point.x + rule("V1.a") // 2, point.y + rule("V1.a") // 2))
        terminals.append((net, point.x - REACH, point.y))
    y = PIN_BAND + enable_box.height() + ROW_GAP

    for drawn, nets in ((tail, TAIL_NETS), (inputs, PAIR_NETS), (load, LOAD_NETS), *reservoirs):
        trans = db.Trans(db.Trans.M90, column, y)
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
        for key, (metal, shape) in drawn.pins.items():
            placed = shape.transformed(trans)
            terminals.append((nets[key], placed.left, placed.center().y))
        y += drawn.height + ROW_GAP
    column_top = y - ROW_GAP

    # Trunks
    trunk_x, x = {}, column + SPACE
    for net, width in TRUNKS:
        trunk_x[net] = (x, x + width)
        x += width + SPACE
    channel_right = x - SPACE

    def trunk_vias(net, y_via):
        """Via2 across a trunk at y_via; returns the x of the outermost ones."""
        left, right = trunk_x[net]
        count = max(1, (right - left - 2 * rule("Mn.c") + rule("V1.b")) // VIA_PITCH)
        span = count * VIA_PITCH - rule("V1.b")
        first = left + (right - left - span) // 2 // GRID * GRID + rule("V1.a") // 2
        xs = [first + n * VIA_PITCH for n in range(count)]
        for x_via in xs:
            via(cell, "Via2", x_via, y_via)
        return xs[0], xs[-1]

    reach = {net: [] for net, _ in TRUNKS}
    for net, start, y_stub in terminals:
        _, last = trunk_vias(net, y_stub)
        put("Metal2", db.Box(start, y_stub - TRACK // 2, max(last + REACH, start + up(rule("Mn.d") / TRACK)),
                             y_stub + TRACK // 2))
        reach[net].append(y_stub)

    # Resistor arrays turned over, so that the chain starts face up, the bias array one pitch right of the string
    def origin(array):
        return array.pins["A.start"][1].top - array.unit.heads["A"].bottom

    block_left = channel_right + SPACE
    bias_left = block_left + len(string.placed) * string.pitch
    lift = {"string": string.height, "bias": string.height - origin(string) + origin(bias)}
    arrays = {"string": (string, block_left), "bias": (bias, bias_left)}
    bottom = min(lift[key] - array.height for key, (array, _) in arrays.items())
    far_side = []
    pins = {}
    for key, (array, left) in arrays.items():
        top = lift[key] - bottom
        for label, (metal, shape) in array.pins.items():
            placed = shape.transformed(db.Trans(db.Trans.M0, left, top))
            pins[key, label] = placed
            if label != "dummy" and placed.bottom > top - array.height and placed.top < top:
                raise DrawError(f"{key}: pin {label} lies inside the array")
            if label != "dummy" and placed.bottom == top - array.height:
                far_side.append((key, label))
    floor = PIN_BAND if far_side else 0
    block_top = 0
    for key, (array, left) in arrays.items():
        trans = db.Trans(db.Trans.M0, left, lift[key] - bottom + floor)
        cell.insert(db.CellInstArray(array.cell.cell_index(), trans))
        block_top = max(block_top, lift[key] - bottom + floor)
        for label in array.pins:
            pins[key, label] = pins[key, label].moved(0, floor)

    # Rows along the top, one a net, each from its trunk to its chain ends
    ends = {"VDD": [("string", "A.start")], "TAP": [("string", "A.end"), ("string", "B.start")],
            "RTOP": [("bias", "A.start")], "BIAS": [("bias", "A.end")]}
    row_base = max(block_top, column_top) + SPACE + TRACK // 2
    for index, (net, members) in enumerate(ends.items()):
        row_y = row_base + index * PITCH
        first, _ = trunk_vias(net, row_y)
        xs = []
        for member in members:
            shape = pins[member]
            x = shape.center().x
            xs.append(x)
            if member in far_side:
                # Up over the array on Metal3 from a pad below it
                pad_y = floor - rule("Mn.b") - PAD // 2 - REACH
                put("Metal1", db.Box(shape.left, pad_y - REACH, shape.right, shape.bottom))
                via(cell, "Via1", x, pad_y)
                put("Metal2", db.Box(x - PAD // 2, pad_y - PAD // 2, x + PAD // 2, pad_y + PAD // 2))
                via(cell, "Via2", x, pad_y)
                put("Metal3", db.Box(x - TRACK // 2, pad_y - REACH, x + TRACK // 2, row_y + REACH))
                via(cell, "Via2", x, row_y)
            else:
                put("Metal1", db.Box(shape.left, shape.top, shape.right, row_y + REACH))
                via(cell, "Via1", x, row_y)
        put("Metal2", db.Box(first - REACH, row_y - TRACK // 2, max(xs) + REACH, row_y + TRACK // 2))
        reach[net].append(row_y)

    # Ports meet their trunks in the pin band
    port_y = REACH
    for net in PORTS:
        reach[net].append(port_y)
        trunk_vias(net, port_y)
    for net, width in TRUNKS:
        left, right = trunk_x[net]
        put("Metal3", db.Box(left, min(reach[net]) - REACH, right, max(reach[net]) + REACH))

    for layer_name, boxes in shapes.items():
        region = db.Region(boxes).merged()
        cell.shapes(layer(layout, layer_name)).insert(region)

    # Substrate ring around everything
    inner = cell.bbox()
    inner = db.Box(inner.left // GRID * GRID, inner.bottom // GRID * GRID, up(inner.right), up(inner.top))
    ring = _wrap("guard ring", lambda: guard_ring(layout, cell, inner))
    outer = ring.outer
    ring_box = ring.activ.bbox()
    clear = CLEARANCE["substrate"]
    band_y = ring_box.bottom + (inner.bottom - clear - ring_box.bottom) // 2    # middle of the ring's bottom side
    top_y = ring_box.top - (ring_box.top - inner.top - clear) // 2             # and of its top side

    # String B end and dummies to the ring
    end = pins["string", "B.end"]
    if ("string", "B.end") in far_side:
        box(cell, "Metal1", end.left, band_y, end.right, end.bottom)
    else:
        box(cell, "Metal1", end.left, end.top, end.right, top_y)
    if park.dummies:
        strap = pins["string", "dummy"]
        x = strap.left + REACH
        box(cell, "Metal2", x - TRACK // 2, band_y - REACH, x + TRACK // 2, strap.top)
        via(cell, "Via1", x, band_y)

    drawn = Drawn(cell, outer.width(), outer.height())
    for net in PORTS:
        left, right = trunk_x[net]
        shape = box(cell, "Metal2", left, outer.bottom, right, port_y + REACH)
        if net == "VSS":
            count = max(1, (right - left - 2 * rule("V1.c") - 2 * rule("Vn.c1") + rule("V1.b")) // VIA_PITCH)
            span = count * VIA_PITCH - rule("V1.b")
            first = left + (right - left - span) // 2 // GRID * GRID + rule("V1.a") // 2
            for n in range(count):
                via(cell, "Via1", first + n * VIA_PITCH, band_y)
        pin(drawn, net, "Metal2", shape)

    # Origin to the lower left corner
    cell.transform(db.Trans(-outer.left, -outer.bottom))
    drawn.ports = {net: (metal, shape.moved(-outer.left, -outer.bottom)) for net, (metal, shape) in drawn.ports.items()}
    return drawn
