#!/usr/bin/env python3
import argparse
import sys

from primitives import (ACTIV, GATPOLY, METAL, NWELL, VIA, Drawing, cascode_gate, contacts_along, make_devices,
                        mirror_gate, snap, strip_via, substrate_tap, um, dummy_pair)

# DEVICE SIZES
# keyed by the instance names of ip/hq_cmff.sp, w and l in um
SIZES = {
    "xsp": dict(w=6, l=0.3, ng=3), "xscp": dict(w=18, l=0.5, ng=3),
    "xsn": dict(w=6, l=0.3, ng=3), "xscn": dict(w=18, l=0.5, ng=3),
    "xpd": dict(w=84, l=1.4, ng=6),
    "xpap": dict(w=70, l=1.4, ng=5), "xpan": dict(w=70, l=1.4, ng=5),
    "xpbp": dict(w=98, l=1.4, ng=7), "xpbn": dict(w=98, l=1.4, ng=7),
    "xpu": dict(w=1, l=0.13, ng=1),
}

# CONNECTIONS
# sense device, its cascode, the sense gate and the node between them
SENSE = {"p": ("xsp", "xscp", "ap", "sp"), "n": ("xsn", "xscn", "an", "sn")}
SENSE_ORDER = "n p p n n p"

# mirror fingers left to right between the two end dummies (d diode, a/A tap a, b/B tap b);
# from a search for the smallest centroid offsets with no two like fingers side by side
MIRROR = {"d": ("xpd", "cm"), "a": ("xpap", "oap"), "A": ("xpan", "oan"), "b": ("xpbp", "obp"), "B": ("xpbn", "obn")}
MIRROR_ORDER = "adbBABAbdBbadBbAbadaBdABbaAdBb"

# PMOS fingers abut in pairs on a shared vdd source, pairs one gap apart
SHARE = 0.30         # overlap of two fingers' actives, one source strip
PAIR_GAP = 0.30
# output lines from the row up: each pair's halves see like neighbours, so their wiring loads match
OUTPUTS = ["obp", "oap", "oan", "obn"]
TRACK = 0.60
LINE_PITCH = 0.80    # output lines, wider than a track against line-to-line coupling

LIMIT = (70, 45)


def wanted_devices():
    """Every instance as one single-finger PCell."""
    wanted = {}
    for name, size in SIZES.items():
        kind = "pmos" if name.startswith("xp") else "nmos"
        wanted[name] = (kind, {"w": um(round(size["w"] / size["ng"], 4)), "l": um(size["l"]), "ng": "1"})
    return wanted


def check_orders():
    for half, (sense, cascode, _, _) in SENSE.items():
        if SENSE_ORDER.split().count(half) != SIZES[sense]["ng"] or SIZES[cascode]["ng"] != SIZES[sense]["ng"]:
            sys.exit(f"{sense} and {cascode} need {SENSE_ORDER.split().count(half)} fingers each")
    for tag, (name, _) in MIRROR.items():
        if MIRROR_ORDER.count(tag) != SIZES[name]["ng"]:
            sys.exit(f"{name} has {SIZES[name]['ng']} fingers, the mirror row {MIRROR_ORDER.count(tag)}")
    if (len(MIRROR_ORDER) + 2) % 2:
        sys.exit("the mirror row needs an even number of columns, dummies included")


# SENSE PAIR AND CASCODES
def draw_sense(top, devices, centre, y0):
    sense_cell = devices["xsp"]
    cascode_cell = devices["xscp"]
    offset = sense_cell.strip_x(1) - cascode_cell.strip_x(0)       # cascode source over sense drain
    pitch = snap(max(sense_cell.width, cascode_cell.width) + 0.42)
    columns = ["dummy"] + SENSE_ORDER.split() + ["dummy"]
    x_first = snap(centre - pitch * len(columns) / 2)

    sense_top = y0 + sense_cell.height
    rail = (sense_top + 0.68, sense_top + 1.08)                     # vss rail over the substrate tap
    cascode_y = rail[1] + 0.62
    cascode_top = cascode_y + cascode_cell.height
    gate_rail = (cascode_top + 0.20, cascode_top + 0.52)            # vbi
    lower = {"ap": y0 - 1.2, "an": y0 - 1.8}
    cm_y = gate_rail[1] + 0.7
    node_y = {"sp": cascode_y + 0.8, "sn": cascode_y + 0.8 + TRACK}

    fingers = {}
    node_x = {}
    drains = []
    gate_span = []
    for index, column in enumerate(columns):
        x = x_first + pitch * index
        cx = x + offset
        top.place(sense_cell, x, y0)
        top.place(cascode_cell, cx, cascode_y)
        if column == "dummy":
            dummy_pair(top, sense_cell, cascode_cell, x, cx, y0, cascode_y, rail, gate_rail)
            continue

        sense, cascode, gate_net, node = SENSE[column]
        gx = mirror_gate(top, devices[sense], x, y0, down_to=lower[gate_net])
        fingers.setdefault(sense, []).append(gx)
        top.vwire(1, x + sense_cell.strip_x(0), sense_top, rail[0], width=0.16)
        jumper_x = x + sense_cell.strip_x(1)
        node_x.setdefault(node, []).append(jumper_x)
        strip_via(top, jumper_x, sense_top - 0.2)
        strip_via(top, jumper_x, cascode_y + 0.2)
        top.vwire(2, jumper_x, sense_top - 0.2, node_y[node])
        top.via(2, jumper_x, node_y[node])
        gate_span.append(cascode_gate(top, devices[cascode], cx, cascode_y, gate_rail))
        drain_x = cx + cascode_cell.strip_x(1)
        drains.append(drain_x)
        strip_via(top, drain_x, cascode_top - 0.2)
        top.vwire(2, drain_x, cascode_top - 0.2, cm_y)
        top.via(2, drain_x, cm_y)

    # substrate tap under the vss rail, run on to the landing of the 2 um vss stub
    left = x_first - 0.5
    right = x_first + pitch * len(columns) + 0.5
    vss_x = right + 1.4
    substrate_tap(top, left, rail[0], vss_x + 1.0, rail[1])
    via_grid(top, vss_x, (rail[0] + rail[1]) / 2, 2.0, 1.4, levels=(1, 2, 3))

    for node, xs in node_x.items():
        top.hwire(3, min(xs) - 0.15, max(xs) + 0.15, node_y[node])
    top.box(METAL[1], min(gate_span) - 0.16, gate_rail[0], max(gate_span) + 0.16, gate_rail[1])
    top.hwire(3, min(drains) - 0.15, max(drains) + 0.15, cm_y)
    for net, y in lower.items():
        top.hwire(3, x_first - 0.5, right, y)

    # vbi stack between the two middle cascode drains, clear of their jumpers
    middle = len(drains) // 2
    vbi_x = snap((drains[middle - 1] + drains[middle]) / 2)
    vbi_y = (gate_rail[0] + gate_rail[1]) / 2
    for level in (1, 2, 3):
        top.via(level, vbi_x, vbi_y)
    stack_pads(top, vbi_x, vbi_y)

    return {"top": cascode_top, "cm_y": cm_y, "drains": drains, "left": left, "right": right,
            "lower": lower, "vbi": (vbi_x, vbi_y), "vss": (vss_x, (rail[0] + rail[1]) / 2), "fingers": fingers}


def via_grid(top, x, y, width, height, levels):
    """Vias at 0.5 um pitch over a width x height landing, with full pads on every metal they join."""
    columns = int((width - 0.5) / 0.5) + 1
    rows = int((height - 0.5) / 0.5) + 1
    for level in levels:
        for metal in (level, level + 1):
            top.box(METAL[metal], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for i in range(columns):
            for j in range(rows):
                vx = x + (i - (columns - 1) / 2) * 0.5
                vy = y + (j - (rows - 1) / 2) * 0.5
                top.box(VIA[level], vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)


def stack_pads(top, x, y):
    """Taller Metal2 and Metal3 pads where a via stack passes them, for their minimum area (M2.d, M3.d)."""
    for level in (2, 3):
        top.box(METAL[level], x - 0.15, y - 0.25, x + 0.15, y + 0.25)


# PMOS MIRROR
def mirror_columns(device, x0):
    """Left edge of every finger's active, in pairs that share the middle strip."""
    pair_pitch = 2 * device.width - SHARE + PAIR_GAP
    count = len(MIRROR_ORDER) + 2
    return [snap(x0 + (i // 2) * pair_pitch + (i % 2) * (device.width - SHARE)) for i in range(count)]


def draw_mirror(top, devices, x0, y0):
    finger = devices["xpd"]
    height = finger.height
    columns = mirror_columns(finger, x0)
    tags = ["dummy"] + list(MIRROR_ORDER) + ["dummy"]
    vdd_y = y0 + height / 2
    line_y = {net: y0 + height + 0.8 + LINE_PITCH * i for i, net in enumerate(OUTPUTS)}
    tie = (y0 - 1.3, y0 - 0.9)
    first_gate = columns[1] + finger.finger_x(0)
    last_gate = columns[-2] + finger.finger_x(0)
    right = columns[-1] + finger.width

    fingers = {}
    sources = []
    for index, (x, tag) in enumerate(zip(columns, tags)):
        top.place(finger, x, y0)
        gx = x + finger.finger_x(0)
        outer = x + finger.strip_x(0 if index % 2 == 0 else 1)       # the strip not shared
        if index % 2 == 0:
            sources.append(x + finger.strip_x(1))
        if tag == "dummy":
            # gate pad tied down to the well tie, drain on the vdd strap
            top.box(GATPOLY, x + finger.fingers[0][0], y0 - 0.52, x + finger.fingers[0][2], y0 + finger.fingers[0][1] + 0.01)
            top.contact(gx, y0 - 0.36)
            top.box(METAL[1], gx - 0.16, tie[1], gx + 0.16, y0 - 0.20)
            strip_via(top, outer, vdd_y)
            continue

        name, net = MIRROR[tag]
        fingers.setdefault(name, []).append(gx)
        top.contact(gx, y0 - 0.36)
        if net == "cm":
            top.box(METAL[1], outer - 0.08, y0 - 0.40, outer + 0.08, y0 + 0.10)
        else:
            strip_via(top, outer, y0 + height - 0.2)
            top.vwire(2, outer, y0 + height - 0.2, line_y[net])
            top.via(2, outer, line_y[net])

    # gate strap: poly under every active finger, Metal1 over its contacts
    top.box(GATPOLY, columns[1] + finger.fingers[0][0], y0 - 0.52, columns[-2] + finger.fingers[0][2],
            y0 + finger.fingers[0][1] + 0.01)
    top.box(METAL[1], first_gate - 0.13, y0 - 0.49, last_gate + 0.13, y0 - 0.23)

    # vdd: shared sources on the strap, the strap to the well tie at both ends
    for x in sources:
        strip_via(top, x, vdd_y)
    top.hwire(2, columns[0], right, vdd_y, width=1.0)
    for x in (sources[0], sources[-1]):
        top.via(1, x, (tie[0] + tie[1]) / 2)
        top.vwire(2, x, (tie[0] + tie[1]) / 2, vdd_y)

    for net, y in line_y.items():
        top.hwire(3, columns[0], right, y)

    # well tie under the row
    top.box(ACTIV, columns[0], tie[0], right, tie[1])
    contacts_along(top, columns[0] + 0.2, right - 0.2, (tie[0] + tie[1]) / 2)
    top.box(METAL[1], columns[0], tie[0], right, tie[1])
    well = (columns[0] - 0.5, tie[0] - 0.5, right + 0.5, y0 + height + 0.5)
    top.box(NWELL, *well)
    return {"sources": sources, "strap_y": y0 - 0.36, "tie": tie, "vdd_y": vdd_y, "lines": line_y,
            "well": well, "fingers": fingers, "top": max(line_y.values()) + 0.15}


# POWER-DOWN PULL-UP
def draw_pullup(top, device, drain_x, mirror):
    """Under the row's left end, in a bay of the well: drain to the gate strap, source to the tie."""
    x = snap(drain_x - device.strip_x(1))
    y = mirror["tie"][0] - 0.9 - device.height
    top.place(device, x, y)
    gx = mirror_gate(top, device, x, y, down_to=None)
    top.via(2, gx, y - 0.36)
    top.via(3, gx, y - 0.36)
    stack_pads(top, gx, y - 0.36)
    top.vwire(1, x + device.strip_x(0), y + device.height, mirror["tie"][0], width=0.16)
    strip_via(top, drain_x, y + device.height - 0.2)
    top.vwire(2, drain_x, y + device.height - 0.2, mirror["strap_y"])
    top.via(1, drain_x, mirror["strap_y"])
    top.box(NWELL, x - 0.6, y - 0.6, x + device.width + 0.6, mirror["well"][1] + 0.1)
    return gx, y - 0.36


# TOP LEVEL
def build(out):
    check_orders()
    devices = make_devices(wanted_devices(), "cm")
    top = Drawing("hq_cmff")

    finger = devices["xpd"]
    # the well's lower left corner at the origin
    columns = mirror_columns(finger, 0.5)
    centre = snap((columns[0] + columns[-1] + finger.width) / 2)

    sense = draw_sense(top, devices, centre, 2.05)
    mirror_y = snap(sense["top"] + 3.0)
    mirror = draw_mirror(top, devices, 0.5, mirror_y)

    # cm: sense cascode drains to the gate strap through shared-source columns, clear of the drain jumpers
    landings = [x for x in mirror["sources"] if sense["left"] < x < sense["right"]
                and min(abs(x - d) for d in sense["drains"]) > 0.6 and abs(x - sense["vbi"][0]) > 0.6]
    if len(landings) < 2:
        sys.exit("fewer than two columns for the cm landings over the sense pair")
    for x in landings:
        top.via(2, x, sense["cm_y"])
        top.vwire(2, x, sense["cm_y"], mirror["strap_y"])
        top.via(1, x, mirror["strap_y"])
    top.hwire(3, min(landings + sense["drains"]) - 0.15, max(landings + sense["drains"]) + 0.15, sense["cm_y"])

    pullup = draw_pullup(top, devices["xpu"], mirror["sources"][1], mirror)

    # PINS
    # Metal4 stubs up to the top edge, one per port
    edge = snap(mirror["top"] + 1.0)
    vdd_x = snap(centre + 14.0)
    stubs = [
        ("pdb", pullup[0], pullup[1], 0.5),
        ("oap", snap(pullup[0] + 2.0), mirror["lines"]["oap"], 0.5),
        ("oan", snap(pullup[0] + 3.6), mirror["lines"]["oan"], 0.5),
        ("obp", snap(pullup[0] + 5.2), mirror["lines"]["obp"], 0.5),
        ("obn", snap(pullup[0] + 6.8), mirror["lines"]["obn"], 0.5),
        ("ap", snap(centre - 4.0), sense["lower"]["ap"], 0.5),
        ("an", snap(centre - 2.4), sense["lower"]["an"], 0.5),
        ("vbi", sense["vbi"][0], sense["vbi"][1], 0.5),
        ("vss", sense["vss"][0], sense["vss"][1], 2.0),
        ("vdd", vdd_x, mirror["vdd_y"], 2.0),
    ]
    for net in OUTPUTS + ["ap", "an"]:
        _, x, y, _ = next(s for s in stubs if s[0] == net)
        top.via(3, x, y)
    via_grid(top, vdd_x, mirror["vdd_y"], 2.0, 1.0, levels=(2, 3))
    placed = sorted((x, width, net) for net, x, _, width in stubs)
    for (xa, wa, na), (xb, wb, nb) in zip(placed, placed[1:]):
        if xb - xa < max(1.2, (wa + wb) / 2 + 0.5):
            sys.exit(f"stubs {na} and {nb} are {xb - xa:.2f} um apart")
    for net, x, y, width in stubs:
        bottom = y - (0.5 if width > 1 else 0.25)
        top.vwire(4, x, bottom, edge, width=width)
        top.label(4, net, x, edge - 0.5)

    size = top.write(out, limit=LIMIT)
    (x0, _), _ = top.cell.bounding_box()
    print("pins on the top edge, x from the left edge (um), Metal4:")
    print("  " + "  ".join(f"{net} {x - x0:.2f}" for x, _, net in placed))
    report_centroids("sense pair", sense["fingers"])
    report_centroids("PMOS mirror", mirror["fingers"])
    return size


def report_centroids(title, fingers):
    """Prints how far each device's centroid sits from the axis of its row."""
    every = [x for xs in fingers.values() for x in xs]
    axis = sum(every) / len(every)
    print(f"{title}, centroid from the row's axis (um):")
    print("  " + "  ".join(f"{name} {sum(xs) / len(xs) - axis:+.3f}" for name, xs in sorted(fingers.items())))


def main():
    parser = argparse.ArgumentParser(description="Draws the hq_cmff stage from the kit's PCells.")
    parser.add_argument("--out", default="build/gds/hq_cmff.gds")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
