#!/usr/bin/env python3
import argparse
import sys

from primitives import (ACTIV, METAL, NWELL, PSD, TRACK, Drawing, cascode_gate, contacts_along, contacts_up,
                        make_devices, mirror_gate, snap, source_gate, strip_via, substrate_tap, switch_gate, um, dummy_pair,
                        side_dummy, print_centroids)

# DEVICE SIZES
# keyed by the instance names of ip/hq_dynbias.sp, w and l in um
SIZES = {
    "xm2r": dict(w=10, l=0.3, ng=5), "xm4r": dict(w=40, l=0.5, ng=5),
    "xpd": dict(w=2, l=0.13, ng=1),
}
SWITCH_GATE = {
    "xwf": "pd", "xwfl": "pd", "xw1": "codeb0", "xw2": "codeb1", "xw3": "codeb1",
    "xw4": "codeb2", "xw5": "codeb2", "xw6": "codeb2", "xw7": "codeb2",
    "xw8": "codeb3", "xw9": "codeb3", "xw10": "codeb3", "xw11": "codeb3",
    "xw12": "codeb3", "xw13": "codeb3", "xw14": "codeb3", "xw15": "codeb3",
}
for switch in SWITCH_GATE:
    SIZES["xs" + switch[2:]] = dict(w=32, l=1, ng=4)
    SIZES[switch] = dict(w=8, l=0.13, ng=1)

# ARRAY ROWS
# bottom row first, current sources by their instance names; every row gets a dummy at
# each end (what a live unit sees of a dummy unit: its switch on the left, a source finger
# on the right), and the short top row leaves room for the replica stack beside it
ROWS = [
    ["xs8", "xs9", "xs10", "xs11", "xs12", "xs13", "xs14", "xs15"],
    ["xs4", "xs5", "xs6", "xs7", "xsf", "xsfl", "xs2", "xs3"],
    ["xs1"],
]

EDGE_FINGER = "xsedge"   # the one source finger that stands for the dummy unit at a row's right end
SWITCH_GAP = 0.6     # current source to its switch, as in hq_int
UNIT_GAP = 1.0       # switch to the next unit, as in hq_int
TIE = 1.6            # active edge to the outer edge of the side well tie
WELL = 0.5           # well beyond its ties
SIGNAL_PIN = 0.5
SUPPLY_PIN = 2.0
PINS = ["codeb3", "codeb2", "codeb1", "codeb0", "pd", "vbp", "vdd", "vbi", "vss"]


def wanted_devices():
    wanted = {EDGE_FINGER: ("pmos", {"w": um(SIZES["xs1"]["w"] / SIZES["xs1"]["ng"]), "l": um(SIZES["xs1"]["l"]), "ng": "1"})}
    for name, size in SIZES.items():
        if name.startswith(("xs", "xw")):
            wanted[name] = ("pmos", {"w": um(size["w"]), "l": um(size["l"]), "ng": str(size["ng"])})
        else:
            # replica stack in single fingers, as M1 and M3 of the integrator
            wanted[name] = ("nmos", {"w": um(round(size["w"] / size["ng"], 4)), "l": um(size["l"]), "ng": "1"})
    return wanted


def array_pitch(source, switch):
    return snap(source.width + SWITCH_GAP + switch.width + UNIT_GAP)


# PMOS ARRAY
def channel_lines(row):
    """Channel over a row: its switch gates, vbi, then vbp of the next row."""
    codes = []
    for name in ROWS[row]:
        code = SWITCH_GATE["xw" + name[2:]]
        if code not in codes:
            codes.append(code)
    lines = sorted(codes, key=PINS.index) + ["vbi"]
    if row + 1 < len(ROWS):
        lines.append("vbp")
    return lines


def draw_array(top, devices, x_first, y_first):
    source = devices["xs1"]
    switch = devices["xw1"]
    for name in SWITCH_GATE:
        if devices["xs" + name[2:]].cell is not source.cell or devices[name].cell is not switch.cell:
            sys.exit("every array unit must have the same size")
    pitch = array_pitch(source, switch)
    height = max(source.height, switch.height)
    channel0 = height + 1.3

    # row origins from the channel each row needs
    row_y = [y_first]
    for row in range(len(ROWS) - 1):
        row_y.append(snap(row_y[-1] + channel0 + TRACK * (len(channel_lines(row)) - 1) + 0.15 + 0.9))
    taps = []
    connections = {}                 # (net, line y): x of every via onto that channel line

    def add(net, y, x):
        connections.setdefault((net, round(y, 3)), []).append(x)

    def line_y(row, net):
        return row_y[row] + channel0 + TRACK * channel_lines(row).index(net)

    def vbp_y(row):
        return y_first - 1.05 if row == 0 else line_y(row - 1, "vbp")

    centres = {}
    straps = []
    for row, names in enumerate(ROWS):
        y = row_y[row]
        columns = len(names) + 2
        vdd_y = y + 0.75 * source.height
        sp_y = y + 0.25 * source.height
        right = x_first + pitch * columns - UNIT_GAP
        for column in range(columns):
            x = x_first + column * pitch
            sx = x + source.width + SWITCH_GAP
            if column in (0, columns - 1):
                side_dummy(top, devices[EDGE_FINGER], switch, x, sx, y, vdd_y, left=column == 0)
                continue
            top.place(source, x, y)
            top.place(switch, sx, y)
            gate_x = source_gate(top, source, x, y)
            switch_gx = switch_gate(top, switch, sx, y)

            name = names[column - 1]
            code = SWITCH_GATE["xw" + name[2:]]
            centres.setdefault(code, []).append((x + source.width / 2, y + source.height / 2))
            for strip in range(0, len(source.strips), 2):
                strip_via(top, x + source.strip_x(strip), vdd_y)
            sp_x = [x + source.strip_x(strip) for strip in range(1, len(source.strips), 2)]
            sp_x += [sx + switch.strip_x(strip) for strip in range(0, len(switch.strips), 2)]
            for strip_x in sp_x:
                strip_via(top, strip_x, sp_y)
            top.hwire(2, min(sp_x) - 0.15, max(sp_x) + 0.15, sp_y, width=0.36)

            top.vwire(2, gate_x, vbp_y(row), y - 0.36)
            top.via(2, gate_x, vbp_y(row))
            add("vbp", vbp_y(row), gate_x)
            top.vwire(2, switch_gx, y + switch.height + 0.36, line_y(row, code))
            top.via(2, switch_gx, line_y(row, code))
            add(code, line_y(row, code), switch_gx)
            for strip in range(1, len(switch.strips), 2):
                drain_x = sx + switch.strip_x(strip)
                top.vwire(1, drain_x, y + switch.height, y + switch.height + 0.9, width=0.16)
                strip_via(top, drain_x, y + switch.height + 0.75)
                top.vwire(2, drain_x, y + switch.height + 0.75, line_y(row, "vbi"))
                top.via(2, drain_x, line_y(row, "vbi"))
                add("vbi", line_y(row, "vbi"), drain_x)

        # vdd strap, row pSD, side ties
        tap = (x_first - TIE, x_first - TIE + 0.6), (right + TIE - 0.6, right + TIE)
        taps.append(tap)
        top.hwire(2, tap[0][0], tap[1][1], vdd_y, width=0.36)
        straps.append((vdd_y, tap[0][1] + 0.5, tap[1][0] - 0.5))
        for x0, x1 in tap:
            top.via(1, (x0 + x1) / 2, vdd_y)
        top.box(PSD, x_first - 0.18, y - 0.3, right + 0.18, y + source.height + 0.3)

    # well ties: side ties run on from the row below, and a tie under every row but the first
    bottom = y_first - 1.2
    ceilings = [y + source.height + 1.0 for y in row_y]
    for row, y in enumerate(row_y):
        for side in (0, 1):
            if row + 1 < len(ROWS) and taps[row + 1][side] == taps[row][side]:
                continue
            first = row
            while first > 0 and taps[first - 1][side] == taps[row][side]:
                first -= 1
            low = bottom if first == 0 else row_y[first] - 1.3
            x0, x1 = taps[row][side]
            top.box(ACTIV, x0, low, x1, ceilings[row])
            contacts_up(top, (x0 + x1) / 2, low + 0.1, ceilings[row] - 0.1)
            top.box(METAL[1], x0, low, x1, ceilings[row])
        if row:
            left, right = taps[row]
            top.box(ACTIV, left[0], y - 1.3, right[1], y - 0.9)
            contacts_along(top, left[1] + 0.4, right[0] - 0.4, y - 1.1)
            top.box(METAL[1], left[0], y - 1.3, right[1], y - 0.9)

    # n-well, one box a run of equal rows
    well_bottom = bottom - WELL
    for row in range(len(ROWS)):
        last = row == len(ROWS) - 1 or taps[row + 1] != taps[row]
        if not last:
            continue
        first = row
        while first > 0 and taps[first - 1] == taps[row]:
            first -= 1
        top.box(NWELL, taps[row][0][0] - WELL, well_bottom, taps[row][1][1] + WELL, ceilings[row] + WELL)
        well_bottom = ceilings[row] + WELL - 1.0

    return {
        "lines": connections, "straps": straps, "centres": centres, "short_right": taps[-1][1][1] + WELL,
        "full_top": ceilings[-2] + WELL, "top": max(ceilings[-1] + WELL, line_y(len(ROWS) - 1, "vbi") + 0.15),
        "line_y": line_y,
    }


# REPLICA STACK
def draw_stack(top, devices, x_first, y0):
    """M2 fingers below, M4 fingers above each, as M1 and M3 in hq_int; xpd at the right end."""
    mirror, cascode, pulldown = devices["xm2r"], devices["xm4r"], devices["xpd"]
    fingers = SIZES["xm2r"]["ng"]
    if SIZES["xm4r"]["ng"] != fingers:
        sys.exit("xm2r and xm4r need the same finger count")
    offset = mirror.strip_x(1) - cascode.strip_x(0)
    pitch = snap(max(mirror.width, cascode.width, pulldown.width) + 0.42)
    columns = ["dummy"] + ["finger"] * fingers + ["dummy", "pd"]

    mirror_top = y0 + mirror.height
    rail = (mirror_top + 0.68, mirror_top + 1.08)             # vss rail over the substrate tap
    cascode_y = rail[1] + 0.62
    cascode_top = cascode_y + cascode.height
    gate_rail = (cascode_top + 0.20, cascode_top + 0.52)      # vbi
    lower = {"vbi": y0 - 1.2, "pd": y0 - 1.8}
    upper = gate_rail[1] + 0.7
    node_y = cascode_y + 0.8                                   # xr, the M2 drain

    gate_x = []
    node_x = []
    drain_x = []
    for index, column in enumerate(columns):
        x = x_first + pitch * index
        if column == "pd":
            top.place(pulldown, x, y0)
            gx = mirror_gate(top, pulldown, x, y0, down_to=lower["pd"])
            pd_x = gx
            top.vwire(1, x + pulldown.strip_x(0), y0 + pulldown.height, rail[0], width=0.16)
            dx = x + pulldown.strip_x(1)
            strip_via(top, dx, y0 + pulldown.height - 0.2)
            top.vwire(2, dx, y0 + pulldown.height - 0.2, upper)
            top.via(2, dx, upper)
            drain_x.append(dx)
            continue
        cx = x + offset
        top.place(mirror, x, y0)
        top.place(cascode, cx, cascode_y)
        if column == "dummy":
            dummy_pair(top, mirror, cascode, x, cx, y0, cascode_y, rail, gate_rail)
            continue

        gate_x.append(mirror_gate(top, mirror, x, y0, down_to=lower["vbi"]))
        top.vwire(1, x + mirror.strip_x(0), y0 + mirror.height, rail[0], width=0.16)
        jumper_x = x + mirror.strip_x(1)
        node_x.append(jumper_x)
        strip_via(top, jumper_x, y0 + mirror.height - 0.2)
        strip_via(top, jumper_x, cascode_y + 0.2)
        top.vwire(2, jumper_x, y0 + mirror.height - 0.2, node_y)
        top.via(2, jumper_x, node_y)
        gx = cascode_gate(top, cascode, cx, cascode_y, gate_rail)
        gate_x.append(gx)
        dx = cx + cascode.strip_x(1)
        strip_via(top, dx, cascode_y + cascode.height - 0.2)
        top.vwire(2, dx, cascode_y + cascode.height - 0.2, upper)
        top.via(2, dx, upper)
        drain_x.append(dx)

    # diode: gate rail up to the drain line over the first and last source strips
    cascode_gates = gate_x[1::2]
    ties = [gx - cascode.finger_x(0) + cascode.strip_x(0) for gx in (cascode_gates[0], cascode_gates[-1])]
    top.box(METAL[1], min(ties + cascode_gates) - 0.16, gate_rail[0], max(cascode_gates) + 0.16, gate_rail[1])
    for tie_x in ties:
        top.via(1, tie_x, (gate_rail[0] + gate_rail[1]) / 2)
        top.vwire(2, tie_x, (gate_rail[0] + gate_rail[1]) / 2, upper)
        top.via(2, tie_x, upper)
        drain_x.append(tie_x)
    top.hwire(3, min(node_x) - 0.15, max(node_x) + 0.15, node_y)

    left = x_first
    right = x_first + pitch * len(columns)
    axis = x_first + pitch * (fingers + 1) / 2
    axes = {"xm2r": axis + mirror.finger_x(0), "xm4r": axis + offset + cascode.finger_x(0)}
    return {
        "rail": rail, "lower": lower, "upper": upper, "left": left, "right": right,
        "top": upper + 0.15, "axes": axes, "mirror_gates": gate_x[0::2], "cascode_gates": gate_x[1::2],
        "drains": drain_x, "lower_x": {"vbi": gate_x[0::2], "pd": [pd_x]},
    }


# TOP LEVEL
def build(out):
    devices = make_devices(wanted_devices(), "db")
    top = Drawing("hq_dynbias")

    x_first = TIE + WELL
    y_first = 1.7
    array = draw_array(top, devices, x_first, y_first)

    # pin trunks between the short top row and the stack
    widths = {net: SUPPLY_PIN if net in ("vdd", "vss") else SIGNAL_PIN for net in PINS}
    trunk = {}
    x = array["short_right"] + 1.0 + widths[PINS[0]] / 2
    for i, net in enumerate(PINS):
        if i:
            previous = PINS[i - 1]
            x += max(1.2, (widths[previous] + widths[net]) / 2 + 0.7)
        trunk[net] = snap(x)

    # stack right of the trunks, its lower lines one track over the channel under the top row
    channel_top = array["line_y"](len(ROWS) - 2, "vbp")
    stack_y = snap(max(channel_top + TRACK + 1.8, array["full_top"] + 2.0))
    stack_x = trunk["vss"] + SUPPLY_PIN / 2 + 1.0
    stack = draw_stack(top, devices, stack_x, stack_y)

    top_edge = snap(max(array["top"], stack["top"]) + 1.0)

    # substrate tap under the stack's vss rail, out to the vss trunk
    rail = stack["rail"]
    substrate_tap(top, trunk["vss"] - 1.2, rail[0], stack["right"] + 0.5, rail[1])
    rail_y = (rail[0] + rail[1]) / 2
    for dx in (-0.6, 0.0, 0.6):
        for level in (1, 2, 3):
            top.via(level, trunk["vss"] + dx, rail_y)
    # one bar a level over the three vias, for the metal's minimum area
    for level in (2, 3):
        top.hwire(level, trunk["vss"] - 0.75, trunk["vss"] + 0.75, rail_y)

    # stack lines to the trunks
    for net, y in stack["lower"].items():
        xs = stack["lower_x"][net]
        top.hwire(3, trunk[net] - 0.15, max(xs) + 0.15, y)
        top.via(3, trunk[net], y)
    top.hwire(3, trunk["vbi"] - 0.15, max(stack["drains"]) + 0.15, stack["upper"])
    top.via(3, trunk["vbi"], stack["upper"])

    # array channel lines to the trunks
    low = {net: top_edge for net in PINS}
    low["vss"] = rail_y
    for (net, y), xs in array["lines"].items():
        top.hwire(3, min(xs + [trunk[net]]) - 0.15, max(xs + [trunk[net]]) + 0.15, y)
        top.via(3, trunk[net], y)
        low[net] = min(low[net], y)
    low["vbi"] = min(low["vbi"], stack["lower"]["vbi"])
    low["pd"] = min(low["pd"], stack["lower"]["pd"])

    # vdd trunk down every full row's strap
    for y, strap_left, strap_right in array["straps"]:
        if not strap_left < trunk["vdd"] < strap_right:
            continue
        for dx in (-0.5, 0.5):
            top.via(2, trunk["vdd"] + dx, y)
            top.via(3, trunk["vdd"] + dx, y)
        top.hwire(3, trunk["vdd"] - 0.65, trunk["vdd"] + 0.65, y)
        low["vdd"] = min(low["vdd"], y)

    # pins: Metal4 stubs to the top edge, labelled within 1 um of it
    for net in PINS:
        top.vwire(4, trunk[net], low[net] - widths[net] / 2 + 0.05, top_edge, width=widths[net])
        top.label(4, net, trunk[net], top_edge - 0.5)

    top.write(out, limit=(100, 50))
    left_edge = top.cell.bounding_box()[0][0]
    print("pins, top edge, Metal4 (x from the left edge, um):")
    print("  " + "  ".join(f"{net} {trunk[net] - left_edge:.2f}" for net in PINS))
    report_centroids(stack, array["centres"])


def report_centroids(stack, centres):
    """Prints each matched group's centroid against the centre of its row or array."""
    print("replica stack, finger centroid from the axis of its row (um):")
    line = []
    for name, xs in (("xm2r", stack["mirror_gates"]), ("xm4r", stack["cascode_gates"])):
        line.append(f"{name} {sum(xs) / len(xs) - stack['axes'][name]:+.2f}")
    print("  " + "  ".join(line))
    print_centroids("array units by switch gate", centres)


def main():
    parser = argparse.ArgumentParser(description="Draws the hq_dynbias replica from the kit's PCells.")
    parser.add_argument("--out", default="build/gds/hq_dynbias.gds")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
