#!/usr/bin/env python3
import argparse
import sys

from primitives import (ACTIV, METAL, NWELL, PSD, TRACK, Drawing, cascode_gate, contacts_along, contacts_up,
                        make_devices, mirror_gate, snap, source_gate, strip_via, substrate_tap, switch_gate, um,
                        via_stack, dummy_pair, side_dummy, print_centroids)

# DEVICE SIZES
# keyed by the instance names of ip/hq_int.sp, w and l in um
SIZES = {
    "xm1p": dict(w=10, l=0.3, ng=5), "xm3p": dict(w=40, l=0.5, ng=5),
    "xmxp": dict(w=10, l=0.3, ng=5), "xmxcp": dict(w=40, l=0.5, ng=5),
    "xtap": dict(w=10, l=0.3, ng=5), "xtacp": dict(w=40, l=0.5, ng=5),
    "xtbp": dict(w=14, l=0.3, ng=7), "xtbcp": dict(w=56, l=0.5, ng=7),
    "xm1n": dict(w=10, l=0.3, ng=5), "xm3n": dict(w=40, l=0.5, ng=5),
    "xmxn": dict(w=10, l=0.3, ng=5), "xmxcn": dict(w=40, l=0.5, ng=5),
    "xtan": dict(w=10, l=0.3, ng=5), "xtacn": dict(w=40, l=0.5, ng=5),
    "xtbn": dict(w=14, l=0.3, ng=7), "xtbcn": dict(w=56, l=0.5, ng=7),
    "xc1": dict(w=29.5, l=29.5), "xc2": dict(w=29.5, l=29.5),
    "xclp": dict(w=1, l=0.13, ng=1), "xcln": dict(w=1, l=0.13, ng=1),
}
for half in "pn":
    for fixed in ("", "2"):
        SIZES[f"xsf{half}{fixed}"] = dict(w=32, l=1, ng=4)
        SIZES[f"xwf{half}{fixed}"] = dict(w=8, l=0.13, ng=1)
    for bit in range(1, 16):
        SIZES[f"xs{half}{bit}"] = dict(w=32, l=1, ng=4)
        SIZES[f"xw{half}{bit}"] = dict(w=8, l=0.13, ng=1)
    # the codeb0 unit in two halves, each drawn as a full unit with half its fingers dummies
    SIZES[f"xs{half}1"] = SIZES[f"xs{half}1b"] = dict(w=16, l=1, ng=2)
    SIZES[f"xw{half}1b"] = dict(w=8, l=0.13, ng=1)
HALF_UNITS = {"xsp1", "xsp1b", "xsn1", "xsn1b"}
EDGE_FINGER = "xsedge"   # the one source finger that stands for a side dummy unit next to a live one

# CONNECTIONS
# mirror, its cascode, the mirror's gate and the cascode's drain
FAMILY = {
    "p": [("xm1p", "xm3p", "ap", "ap"), ("xmxp", "xmxcp", "an", "ap"),
          ("xtap", "xtacp", "ap", "oap"), ("xtbp", "xtbcp", "ap", "obp")],
    "n": [("xm1n", "xm3n", "an", "an"), ("xmxn", "xmxcn", "ap", "an"),
          ("xtan", "xtacn", "an", "oan"), ("xtbn", "xtbcn", "an", "obn")],
}
CLAMPS = {"p": ("xclp", "ap"), "n": ("xcln", "an")}
NODE = {"p": "ap", "n": "an"}

# array switch gates
SWITCH_GATE = {
    "xwfp": "pd", "xwp1": "codeb0", "xwp2": "codeb1", "xwp3": "codeb1",
    "xwp4": "codeb2", "xwp5": "codeb2", "xwp6": "codeb2", "xwp7": "codeb2",
    "xwp8": "codeb3", "xwp9": "codeb3", "xwp10": "codeb3", "xwp11": "codeb3",
    "xwp12": "codeb3", "xwp13": "codeb3", "xwp14": "codeb3", "xwp15": "codeb3",
    "xwfn": "pd", "xwn1": "codeb0", "xwn2": "codeb1", "xwn3": "codeb1",
    "xwn4": "codeb2", "xwn5": "codeb2", "xwn6": "codeb2", "xwn7": "codeb2",
    "xwn8": "codeb3", "xwn9": "codeb3", "xwn10": "codeb3", "xwn11": "codeb3",
    "xwn12": "codeb3", "xwn13": "codeb3", "xwn14": "codeb3", "xwn15": "codeb3",
    "xwfp2": "pd", "xwfn2": "pd", "xwp1b": "codeb0", "xwn1b": "codeb0",
}


def array_units(half):
    """Current source, switch and switch gate of every array unit of one half, by weight."""
    units = {"f": [(f"xsf{half}{fixed}", f"xwf{half}{fixed}", SWITCH_GATE[f"xwf{half}{fixed}"]) for fixed in ("", "2")]}
    for number in range(1, 16):
        weight = str(number.bit_length() - 1)
        switch = f"xw{half}{number}"
        units.setdefault(weight, []).append((f"xs{half}{number}", switch, SWITCH_GATE[switch]))
    units["0"].append((f"xs{half}1b", f"xw{half}1b", SWITCH_GATE[f"xw{half}1b"]))
    return units


# COMMON-CENTROID ARRAY
# groups are (half, weight), dd a dummy; the two lower rows repeat the upper two
# turned by 180 degrees, so every group of each half sits about the array centre. The
# codeb0 groups are half units, whose live fingers sit left in the upper rows and right
# in the lower ones, so the turn carries their centroid too. Four rows of nine rather
# than six of six, because the 8u fingers make each row 4 um taller
ARRAY_TOP = [
    "p3 n3 p2 n3 p3 n2 p3 n3 p3",
    "n3 p2 n1 p0 nf pf n0 p1 n2",
]

CENTRE = 80.0        # symmetry axis of the core
TAP_PINS = ["oap", "obp", "oan", "obn"]
TAP_REACH = 2.2      # tap lines past the family's ends, for their pin stubs
POWER_PIN = 2.0      # width of the vdd and vss stubs
SWITCH_GAP = 0.6     # current source to its switch
UNIT_GAP = 1.0       # switch to the next unit, room for the switch's gate contact


def wanted_devices():
    """The PCell and parameters of every instance in SIZES."""
    wanted = {EDGE_FINGER: ("pmos", {"w": um(SIZES["xsp2"]["w"] / SIZES["xsp2"]["ng"]), "l": um(SIZES["xsp2"]["l"]), "ng": "1"})}
    for name, size in SIZES.items():
        if name.startswith("xc") and "ng" not in size:
            wanted[name] = ("cmim", {"w": um(size["w"]), "l": um(size["l"])})
            continue
        kind = "pmos" if name.startswith(("xs", "xw")) else "nmos"
        fingers = size["ng"]
        if name in HALF_UNITS:
            wanted[name] = (kind, {"w": um(2 * size["w"]), "l": um(size["l"]), "ng": str(2 * fingers)})
        elif name.startswith(("xs", "xw")):
            wanted[name] = (kind, {"w": um(size["w"]), "l": um(size["l"]), "ng": str(fingers)})
        else:
            # mirror family and clamps are split into single fingers for interdigitation
            wanted[name] = (kind, {"w": um(round(size["w"] / fingers, 4)), "l": um(size["l"]), "ng": "1"})
    return wanted


# NMOS MIRROR FAMILY
def family_order():
    """Columns of the mirror row, left to right, as (half, pair index, finger)."""
    kinds = range(len(FAMILY["p"]))
    count = [SIZES[FAMILY["p"][k][0]]["ng"] for k in kinds]
    for k in kinds:
        for half in "pn":
            mirror, cascode = FAMILY[half][k][:2]
            if SIZES[mirror]["ng"] != count[k] or SIZES[cascode]["ng"] != count[k]:
                sys.exit(f"{mirror} and {cascode} need the finger count of their family ({count[k]})")

    # left half from the centre out: odd leftovers nearest the centre, halves
    # alternating, then the remaining fingers in P-N and N-P pairs
    left = []
    extra = "p"
    for k in kinds:
        if count[k] % 2:
            left.append((extra, k))
            extra = "n" if extra == "p" else "p"
    pairs = {k: count[k] // 2 for k in kinds}
    flip = False
    while any(pairs.values()):
        for k in kinds:
            if pairs[k]:
                left.extend([("n", k), ("p", k)] if flip else [("p", k), ("n", k)])
                pairs[k] -= 1
                flip = not flip
    right = [("n" if half == "p" else "p", k) for half, k in left]
    columns = list(reversed(left)) + right

    used = {}
    order = []
    for half, k in columns:
        finger = used.get((half, k), 0)
        used[(half, k)] = finger + 1
        order.append((half, k, finger))
    return order


def draw_family(top, devices, y0):
    order = family_order()
    mirror_cells = [devices[FAMILY[h][k][0]] for h, k, _ in order]
    cascode_cells = [devices[FAMILY[h][k][1]] for h, k, _ in order]
    dummy_m = mirror_cells[0]
    dummy_c = cascode_cells[0]

    # column pitch from the widest mirror and cascode, cascode source over mirror drain
    offsets = {m.strip_x(1) - c.strip_x(0) for m, c in zip(mirror_cells, cascode_cells)}
    if len(offsets) > 1:
        sys.exit("every mirror finger must have the same drain-to-source offset to its cascode")
    offset = offsets.pop()
    pitch = snap(max(m.width for m in mirror_cells + cascode_cells + [devices["xclp"]]) + 0.42)
    columns = ["clamp p", "dummy"] + order + ["dummy", "clamp n"]
    x_first = CENTRE - pitch * (len(columns) - 1) / 2 - pitch / 2

    mirror_top = y0 + max(m.height for m in mirror_cells)
    rail = (mirror_top + 0.68, mirror_top + 1.08)             # vss rail over the substrate tap
    cascode_y = rail[1] + 0.62
    cascode_top = cascode_y + max(c.height for c in cascode_cells)
    gate_rail = (cascode_top + 0.20, cascode_top + 0.52)      # vbi
    # ap and an side by side, each with a like neighbour, so both see the same wiring load
    lower = {"ap": y0 - 1.2, "an": y0 - 1.8, "pd": y0 - 3.0}
    upper = {net: gate_rail[1] + 0.7 + TRACK * i for i, net in enumerate(["oap", "ap", "an", "oan", "obp", "obn"])}

    # node B of each mirror and cascode pair, one line over the cascode row
    pairs = [("p", k) for k in reversed(range(len(FAMILY["p"])))] + [("n", k) for k in range(len(FAMILY["n"]))]
    node_y = {pair: cascode_y + 0.8 + TRACK * i for i, pair in enumerate(pairs)}
    if max(node_y.values()) > cascode_top - 0.5:
        sys.exit("the cascode row is too short for the node-B lines")
    node_x = {}

    fingers = {}
    gate_span = []
    for index, column in enumerate(columns):
        x = x_first + pitch * index
        if column == "clamp p" or column == "clamp n":
            half = column[-1]
            name, node = CLAMPS[half]
            device = devices[name]
            top.place(device, x, y0)
            mirror_gate(top, device, x, y0, down_to=lower["pd"])
            top.vwire(1, x + device.strip_x(0), y0 + device.height, rail[0], width=0.16)
            drain_x = x + device.strip_x(1)
            strip_via(top, drain_x, y0 + device.height - 0.2)
            top.vwire(2, drain_x, y0 + device.height - 0.2, upper[node])
            top.via(2, drain_x, upper[node])
            continue
        if column == "dummy":
            cx = x + offset
            top.place(dummy_m, x, y0)
            top.place(dummy_c, cx, cascode_y)
            dummy_pair(top, dummy_m, dummy_c, x, cx, y0, cascode_y, rail, gate_rail)
            continue

        half, k, _ = column
        mirror_name, cascode_name, gate_net, drain_net = FAMILY[half][k]
        mirror, cascode = devices[mirror_name], devices[cascode_name]
        cx = x + offset
        top.place(mirror, x, y0)
        top.place(cascode, cx, cascode_y)
        gx = mirror_gate(top, mirror, x, y0, down_to=lower[gate_net])
        fingers.setdefault(mirror_name, []).append(gx)
        top.vwire(1, x + mirror.strip_x(0), y0 + mirror.height, rail[0], width=0.16)
        jumper_x = x + mirror.strip_x(1)
        line_y = node_y[(half, k)]
        node_x.setdefault((half, k), []).append(jumper_x)
        strip_via(top, jumper_x, y0 + mirror.height - 0.2)
        strip_via(top, jumper_x, cascode_y + 0.2)
        top.vwire(2, jumper_x, y0 + mirror.height - 0.2, line_y)
        top.via(2, jumper_x, line_y)
        gx = cascode_gate(top, cascode, cx, cascode_y, gate_rail)
        gate_span.append(gx)
        drain_x = cx + cascode.strip_x(1)
        strip_via(top, drain_x, cascode_y + cascode.height - 0.2)
        top.vwire(2, drain_x, cascode_y + cascode.height - 0.2, upper[drain_net])
        top.via(2, drain_x, upper[drain_net])

    # substrate tap under the vss rail
    left = x_first - 0.5
    right = x_first + pitch * len(columns) + 0.5
    substrate_tap(top, left, rail[0], right, rail[1])

    for pair, xs in node_x.items():
        top.hwire(3, min(xs) - 0.15, max(xs) + 0.15, node_y[pair])

    top.box(METAL[1], min(gate_span) - 0.16, gate_rail[0], max(gate_span) + 0.16, gate_rail[1])

    family_left = x_first + pitch * 2
    family_right = x_first + pitch * (len(columns) - 2)
    for net in ("ap", "an"):
        top.hwire(3, family_left - 1, family_right + 1, lower[net])
    for net, y in upper.items():
        top.hwire(3, x_first - 1 - TAP_REACH, x_first + pitch * len(columns) + 1 + TAP_REACH, y)
    # vbi leaves between the first two live columns at each end, where no drain crosses the rail
    drains = [x_first + pitch * i + offset + cascode_cells[0].strip_x(1) for i in (2, 3, len(columns) - 4, len(columns) - 3)]
    return {"lower": lower, "upper": upper, "top": upper["obn"] + 0.15,
            "left": x_first, "right": x_first + pitch * len(columns), "fingers": fingers,
            "rail": rail, "gate_rail": gate_rail,
            "vbi_x": [(drains[0] + drains[1]) / 2, (drains[2] + drains[3]) / 2]}


# PMOS ARRAY
def array_slots():
    """Instance pairs per slot of the active rows, bottom row first."""
    groups = {half: array_units(half) for half in "pn"}
    top_rows = [row.split() for row in ARRAY_TOP]
    width = len(top_rows[0])
    turned = [list(reversed(row)) for row in top_rows]
    grid = turned + list(reversed(top_rows))
    slots = []
    for row in grid:
        if len(row) != width:
            sys.exit("every array row needs the same number of units")
        line = []
        for tag in row:
            line.append(None if tag == "dd" else groups[tag[0]][tag[1]].pop(0) + (NODE[tag[0]], tag))
        slots.append(line)
    left = [unit for half in groups.values() for group in half.values() for unit in group]
    if left:
        sys.exit(f"array units without a slot: {left}")
    return slots


def draw_array(top, devices, y0, trunks):
    slots = array_slots()
    units = [unit for row in slots for unit in row if unit]
    source = devices[units[0][0]]
    switch = devices[units[0][1]]
    for unit in units:
        if devices[unit[0]].cell is not source.cell or devices[unit[1]].cell is not switch.cell:
            sys.exit("every array unit must have the same size")

    unit_pitch = array_pitch(source, switch)
    columns = len(slots[0]) + 2
    rows = len(slots) + 2
    lines = ["codeb0", "ap", "an", "codeb1", "codeb2", "codeb3", "pd", "vbp"]
    channel0 = max(source.height, switch.height) + 1.3
    row_pitch = snap(channel0 + TRACK * (len(lines) - 1) + 0.15 + 0.9)
    x_first = CENTRE - unit_pitch * columns / 2

    def line_y(row, net):
        return y0 + row * row_pitch + channel0 + TRACK * lines.index(net)

    active_left = x_first
    active_right = x_first + unit_pitch * columns
    ntap = (active_left - 1.6, active_left - 1.0), (active_right - UNIT_GAP + 1.0, active_right - UNIT_GAP + 1.6)
    centres = {}
    for row in range(rows):
        y = y0 + row * row_pitch
        vdd_y = y + 0.75 * source.height
        sp_y = y + 0.25 * source.height
        for column in range(columns):
            x = x_first + column * unit_pitch
            sx = x + source.width + SWITCH_GAP
            dummy = row in (0, rows - 1) or column in (0, columns - 1) or not slots[row - 1][column - 1]
            if dummy and 0 < row < rows - 1 and column in (0, columns - 1):
                side_dummy(top, devices[EDGE_FINGER], switch, x, sx, y, vdd_y, left=column == 0)
                continue
            top.place(source, x, y)
            top.place(switch, sx, y)
            switch_gx = switch_gate(top, switch, sx, y)
            if dummy:
                gate_x = source_gate(top, source, x, y)
                for strip in range(len(source.strips)):
                    strip_via(top, x + source.strip_x(strip), vdd_y)
                for strip in range(len(switch.strips)):
                    strip_via(top, sx + switch.strip_x(strip), vdd_y)
                top.vwire(2, gate_x, y - 0.36, vdd_y)
                top.vwire(2, switch_gx, vdd_y, y + switch.height + 0.36)
                continue

            name, _, code, node, tag = slots[row - 1][column - 1]
            live = list(range(len(source.fingers)))
            if name in HALF_UNITS:
                live = half_unit_fingers(top, source, x, y, upper=row - 1 >= len(slots) // 2)
            gate_x = source_gate(top, source, x, y, live)
            centres.setdefault(tag, []).append((x + sum(source.finger_x(i) for i in live) / len(live),
                                                y + source.height / 2))
            drains = [strip for strip in range(live[0] + 1, live[-1] + 1, 2)]
            for strip in range(len(source.strips)):
                if strip not in drains:
                    strip_via(top, x + source.strip_x(strip), vdd_y)
            sp_x = [x + source.strip_x(strip) for strip in drains]
            for strip in range(0, len(switch.strips), 2):
                sp_x.append(sx + switch.strip_x(strip))
            for strip_x in sp_x:
                strip_via(top, strip_x, sp_y)
            top.hwire(2, min(sp_x) - 0.15, max(sp_x) + 0.15, sp_y, width=0.36)

            top.vwire(2, gate_x, line_y(row - 1, "vbp"), y - 0.36)
            top.via(2, gate_x, line_y(row - 1, "vbp"))
            top.vwire(2, switch_gx, y + switch.height + 0.36, line_y(row, code))
            top.via(2, switch_gx, line_y(row, code))
            for strip in range(1, len(switch.strips), 2):
                drain_x = sx + switch.strip_x(strip)
                top.vwire(1, drain_x, y + switch.height, y + switch.height + 0.9, width=0.16)
                strip_via(top, drain_x, y + switch.height + 0.75)
                top.vwire(2, drain_x, y + switch.height + 0.75, line_y(row, node))
                top.via(2, drain_x, line_y(row, node))

        # vdd strap, row pSD
        top.hwire(2, ntap[0][0], ntap[1][1], vdd_y, width=0.36)
        for tap in ntap:
            top.via(1, (tap[0] + tap[1]) / 2, vdd_y)
        top.box(PSD, x_first - 0.18, y - 0.3, active_right - UNIT_GAP + 0.18, y + source.height + 0.3)

    # channel lines: row r's switches below, row r + 1's gates above
    for row in range(0, rows - 1):
        for net in lines:
            if net == "vbp" and row + 1 > rows - 2:
                continue
            if net != "vbp" and row == 0:
                continue
            if net in ("ap", "an"):
                top.hwire(3, x_first + unit_pitch - 0.5, active_right - unit_pitch + 0.5, line_y(row, net))
            else:
                trunk = trunks[net]
                top.hwire(3, trunk - 0.15, active_right - unit_pitch + 0.5, line_y(row, net))
                top.via(3, trunk, line_y(row, net))

    # well ties
    bottom = y0 - 1.2
    ceiling = y0 + (rows - 1) * row_pitch + source.height + 1.0
    for x0, x1 in ntap:
        top.box(ACTIV, x0, bottom, x1, ceiling)
        contacts_up(top, (x0 + x1) / 2, bottom + 0.1, ceiling - 0.1)
        top.box(METAL[1], x0, bottom, x1, ceiling)
    # a tie between every two rows keeps each device within the latch-up distance
    for row in range(1, rows):
        y = y0 + row * row_pitch
        top.box(ACTIV, ntap[0][0], y - 1.3, ntap[1][1], y - 0.9)
        contacts_along(top, ntap[0][1] + 0.4, ntap[1][0] - 0.4, y - 1.1)
        top.box(METAL[1], ntap[0][0], y - 1.3, ntap[1][1], y - 0.9)
    top.box(NWELL, ntap[0][0] - 0.5, bottom - 0.5, ntap[1][1] + 0.5, ceiling + 0.5)

    return {
        "bottom": bottom - 0.5, "top": ceiling + 0.5,
        "lines": {row: {net: line_y(row, net) for net in lines} for row in range(rows - 1)},
        "left": ntap[0][0] - 0.5, "right": ntap[1][1] + 0.5, "centres": centres, "ntap": ntap,
    }


# INTEGRATION CAPACITOR
def draw_capacitors(top, devices, y0, trunk):
    """C1 left (top plate on ap), C2 right (top plate on an), mirrored about the centre."""
    c1, c2 = devices["xc1"], devices["xc2"]
    gap = 10.0
    placed = {}
    for name, device, side in (("xc1", c1, -1), ("xc2", c2, 1)):
        _, _, bx1, _ = device.bottom
        bx0 = device.bottom[0]
        if side < 0:
            x = CENTRE - gap / 2 - bx1
        else:
            x = CENTRE + gap / 2 - bx0
        top.place(device, x, y0)
        placed[name] = (x, device)

    height = c1.bottom[3] - c1.bottom[1]
    lead_top = y0 + c1.top[3] - 3.0          # top-plate leads
    for name, side, top_net in (("xc1", -1, "ap"), ("xc2", 1, "an")):
        x, device = placed[name]
        plate_edge = x + (device.top[2] if side < 0 else device.top[0])
        land = CENTRE + side * 3.4
        top.box(METAL[6], plate_edge, lead_top, land - side * 0.85, lead_top + 2.6)
        top.via(5, land, lead_top + 1.3)
        top.via(4, land, lead_top + 1.3)
        top.hwire(4, land, trunk[top_net], lead_top + 1.3, width=0.4)

    for name, side, bottom_net, row in (("xc1", -1, "an", 0), ("xc2", 1, "ap", 1)):
        x, device = placed[name]
        edge = x + (device.bottom[2] if side < 0 else device.bottom[0])
        y = y0 + device.bottom[1] + 3.0 + 2.0 * row
        target = trunk[bottom_net]
        top.hwire(5, edge + side * 0.5, target - side * 0.3, y, width=0.6)
        top.via(4, target, y)
    return {"bottom": y0 + c1.bottom[1], "top": y0 + c1.bottom[1] + height}


# TOP LEVEL
def build(out):
    devices = make_devices(wanted_devices(), "hq")
    top = Drawing("hq_int")

    family_y = 4.0
    trunk = {"ap": CENTRE - 1.0, "an": CENTRE + 1.0}
    family = draw_family(top, devices, family_y)

    cap_y = family["top"] + 3.0 - devices["xc1"].bottom[1]
    caps = draw_capacitors(top, devices, cap_y, trunk)

    side = ["codeb0", "codeb1", "codeb2", "codeb3", "pd", "vbp"]
    array_y = caps["top"] + 3.5
    # trunks left of the array's well, one track apart
    span = array_pitch(devices["xsfp"], devices["xwfp"]) * (len(ARRAY_TOP[0].split()) + 2)
    well_left = CENTRE - span / 2 - 2.1
    trunks = {net: well_left - 1.0 - TRACK * (len(side) - 1 - i) for i, net in enumerate(side)}
    array = draw_array(top, devices, array_y, trunks)

    # central node-A trunks, NMOS buses to the last array channel
    last = max(array["lines"])
    for net, x in trunk.items():
        y_end = array["lines"][last][net]
        top.vwire(4, x, family["lower"][net] - 0.2, y_end + 0.2, width=0.4)
        for y in (family["lower"][net], family["upper"][net]):
            top.via(3, x, y)
        for row in array["lines"]:
            if row > 0:
                top.via(3, x, array["lines"][row][net])

    # side trunks, pd down to the clamps
    for net, x in trunks.items():
        rows = [array["lines"][row][net] for row in array["lines"] if net in array["lines"][row]]
        y_low = min(rows)
        if net == "pd":
            y_low = family["lower"]["pd"]
            top.hwire(3, x - 0.15, family["right"], y_low)
            top.via(3, x, y_low)
        top.vwire(4, x, y_low - 0.2, max(rows) + 0.2)

    draw_pins(top, family, array, trunk, trunks)
    top.write(out, limit=(160, 160))
    report_centroids(family["fingers"], array["centres"])


# PINS
# Every port leaves on a Metal4 stub that ends on the cell's bottom edge (y = 0), where the
# macro's channel picks it up, and is labelled there. The tap outputs leave at both ends of
# their lines, so either end can serve the macro, and vbi, vss and vdd at both sides or wide.
def draw_pins(top, family, array, trunk, trunks):
    labels = []
    for net, x in trunk.items():
        top.vwire(4, x, 0, family["lower"][net], width=0.4)
        labels.append((net, x))
    for net, x in trunks.items():
        top.vwire(4, x, 0, family["lower"]["pd"] if net == "pd" else trunk_bottom(array, net))
        labels.append((net, x))

    for side, edge in ((-1, family["left"] - 1), (1, family["right"] + 1)):
        for i, net in enumerate(TAP_PINS):
            x = edge + side * (0.2 + TRACK * i)
            top.via(3, x, family["upper"][net])
            top.vwire(4, x, 0, family["upper"][net])
            labels.append((net, x))

    rail_y = (family["gate_rail"][0] + family["gate_rail"][1]) / 2
    for x in family["vbi_x"]:
        for level in (1, 2, 3):
            top.via(level, x, rail_y)
        for level in (2, 3):
            top.box(METAL[level], x - 0.15, rail_y - 0.3, x + 0.15, rail_y + 0.3)     # minimum area
        top.vwire(4, x, 0, rail_y)
    labels.append(("vbi", family["vbi_x"][0]))

    # vss: the substrate rail carried out past the tap stubs, to a via stack at each side
    rail = family["rail"]
    for side, edge in ((-1, family["left"] - 1), (1, family["right"] + 1)):
        inner = edge + side * (TAP_REACH + 0.6)
        outer = inner + side * POWER_PIN
        top.box(METAL[1], edge - side * 1.5, rail[0], outer, rail[1])
        via_stack(top, inner, rail[0] - 0.8, outer, rail[1] + 0.8, 1, 4)
        top.box(METAL[4], inner, 0, outer, rail[1] + 0.8)
        if side < 0:
            labels.append(("vss", (inner + outer) / 2))

    # vdd: a stack under the right well tie, down the clear right side
    tie = array["ntap"][1]
    centre = (tie[0] + tie[1]) / 2
    x0, x1 = centre - POWER_PIN / 2, centre + POWER_PIN / 2
    y1 = array["bottom"] + 0.5
    top.box(METAL[1], tie[0], y1 - 2.6, tie[1], y1)
    via_stack(top, x0, y1 - 2.6, x1, y1 - 0.6, 1, 4)
    top.box(METAL[4], x0, 0, x1, y1 - 0.6)
    labels.append(("vdd", centre))

    for net, x in labels:
        top.label(4, net, x, 0.5)


def trunk_bottom(array, net):
    return min(array["lines"][row][net] for row in array["lines"] if net in array["lines"][row]) - 0.2


def report_centroids(fingers, centres):
    """Prints how far each device's centroid sits from the centre of its group."""
    every = [x for xs in fingers.values() for x in xs]
    axis = sum(every) / len(every)
    print("mirror fingers, centroid from the row's axis (um):")
    print("  " + "  ".join(f"{name} {sum(xs) / len(xs) - axis:+.2f}" for name, xs in fingers.items()))
    print_centroids("array groups", centres)


def half_unit_fingers(top, source, x, y, upper):
    """Splits a unit's fingers into a live half and a dummy half whose gates are tied to the end strip (vdd).

    The live half sits left in the upper rows and right in the lower ones, so that the 180-degree
    turn of the pattern carries the half units' centroid onto the array centre as well."""
    count = len(source.fingers)
    live = list(range(count // 2)) if upper else list(range(count // 2, count))
    dead = [i for i in range(count) if i not in live]
    source_gate(top, source, x, y, dead, via=False)
    end = 0 if dead[0] == 0 else len(source.strips) - 1
    end_x = x + source.strip_x(end)
    bar = (x + source.finger_x(dead[0]) - 0.13, x + source.finger_x(dead[-1]) + 0.13)
    top.box(METAL[1], min(end_x - 0.08, bar[0]), y - 0.49, max(end_x + 0.08, bar[1]), y - 0.23)
    top.box(METAL[1], end_x - 0.08, y - 0.49, end_x + 0.08, y + 0.1)
    return live


def array_pitch(source, switch):
    return snap(source.width + SWITCH_GAP + switch.width + UNIT_GAP)


def main():
    parser = argparse.ArgumentParser(description="Draws the hq_int core from the kit's PCells.")
    parser.add_argument("--out", default="build/gds/hq_int.gds")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
