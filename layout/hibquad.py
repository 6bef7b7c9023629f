#!/usr/bin/env python3
import argparse
import os
import sys

import gdstk

from primitives import METAL, PIN, TEXT, WIRE, Drawing, via_stack

# FLOORPLAN
# The two integrators sit side by side over a routing channel, and the other leaves sit
# under the channel in one row, hq_bias on the control-pin edge (bottom). Every leaf
# brings its ports to the channel on Metal4 stubs, the channel runs one Metal3 track a
# net, and the supplies run over the channel as Metal5 rails under TopMetal1 straps.
TOP_ROW = ["xint1", "xint2"]
BOTTOM_ROW = ["xcm1", "xbias", "xdyn", "xcm2"]
GAP = 4.0            # between leaves
MARGIN = 4.0         # leaf to the macro's side edges
LANE = 2.0           # the pd lane beside hq_bias, from the pin row up to the channel
PIN_ROW = 3.0        # under hq_bias: the control pins and the pd jog
PITCH = 1.0          # channel track pitch
SUPPLY = 10.5        # Metal5 rail and TopMetal1 strap of each supply
AREA_BUDGET = 80000.0
TOP_SHIFT = 6.5      # rows off the centre, so that no two Metal4 stubs meet in the channel
BOTTOM_SHIFT = 0.0

# Channel tracks from the bottom. Each differential pair has a shield on both sides, and
# vbp and vbi run between shields away from the tap outputs. inp and inn are the pins of
# the left edge, and outp and outn reach the right edge on the same heights.
TRACKS = ["vss", "pdb", "pd", "codeb0", "codeb1", "codeb2", "codeb3", "vss", "vbp", "vss", "vbi", "vss",
          "outp", "outn", "vss", "ap2", "an2", "vss", "inp", "inn", "vss"]
PAIRS = {"inp": "inn", "ap2": "an2", "outp": "outn"}

# Which end of an integrator's tap lines serves each instance: the pair that feeds the other
# integrator leaves towards it, the damping pair and the input's taps towards the input.
TAP_END = {"xint1": {"oap": "right", "oan": "right", "obp": "left", "obn": "left"},
           "xint2": {"oap": "left", "oan": "left", "obp": "right", "obn": "right"}}

EDGE_PINS = {"inp": "left", "inn": "left", "outp": "right", "outn": "right"}
CONTROL_PINS = ["code0", "code1", "code2", "code3", "pd", "iref"]
SUPPLIES = ["vdd", "vss"]
SPACE = 0.25         # least metal spacing checked between the macro's own Metal4 verticals


# NETLIST
def read_netlist(paths, top):
    """Port order of every subcircuit and the instances of the top one: {instance: (cell, {port: net})}."""
    ports, lines = {}, {}
    for path in paths:
        current = None
        with open(path) as handle:
            for raw in handle:
                words = raw.split(";")[0].split()
                if not words or words[0].startswith("*"):
                    continue
                if words[0].lower() == ".subckt":
                    current = words[1]
                    ports[current] = words[2:]
                    lines[current] = []
                elif words[0].lower() == ".ends":
                    current = None
                elif current:
                    lines[current].append(words)
    if top not in ports:
        sys.exit(f"no subcircuit {top} in {', '.join(paths)}")
    instances = {}
    for words in lines[top]:
        cell = words[-1]
        if cell not in ports:
            continue
        nets = words[1:-1]
        if len(nets) != len(ports[cell]):
            sys.exit(f"{words[0]} has {len(nets)} nets for the {len(ports[cell])} ports of {cell}")
        instances[words[0]] = (cell, dict(zip(ports[cell], nets)))
    return ports[top], instances


# LEAVES
class Leaf:
    """A leaf's GDS with its pin stubs read from its Metal4 labels, and a copy of its cell with no labels."""

    def __init__(self, name, path):
        if not os.path.isfile(path):
            sys.exit(f"{path} does not exist: run its layout script first")
        library = gdstk.read_gds(path)
        cells = {cell.name: cell for cell in library.cells}
        if name not in cells:
            sys.exit(f"{path} has no cell {name}")
        self.cell = cells[name]
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box = (x0, y0, x1, y1)
        self.width, self.height = x1 - x0, y1 - y0

        stubs = [polygon.bounding_box() for polygon in self.cell.polygons
                 if (polygon.layer, polygon.datatype) == METAL[4]]
        self.pins = {}
        for label in self.cell.labels:
            if (label.layer, label.texttype) != TEXT[4]:
                continue
            lx, ly = label.origin
            edge = "top" if y1 - ly < ly - y0 else "bottom"
            found = None
            for (sx0, sy0), (sx1, sy1) in stubs:
                if sx0 - 1e-6 <= lx <= sx1 + 1e-6 and sy0 - 1e-6 <= ly <= sy1 + 1e-6:
                    if abs((sy1 if edge == "top" else sy0) - (y1 if edge == "top" else y0)) < 1e-4:
                        found = ((sx0, sy0, sx1, sy1), edge)
            if not found:
                sys.exit(f"{name}: the label {label.text} is on no Metal4 stub that reaches the cell's top or bottom edge")
            self.pins.setdefault(label.text, []).append(found)

        # a leaf's port labels must not name nets of the flat macro, and its subcells get the
        # leaf's name in front so that no two leaves share a cell name
        for cell in library.cells:
            if cell is not self.cell and not cell.name.startswith(name + "_"):
                cell.name = f"{name}_{cell.name}"
        self.cell.remove(*self.cell.labels)


# ROUTING
class Macro:
    def __init__(self):
        self.top = Drawing("hibquad")
        self.verticals = []          # Metal4 drawn here: (x0, x1, y0, y1, net)
        self.spans = {}              # Metal3 track extent per net
        self.pins = []               # (net, layer level, x0, y0, x1, y1, direction)

    def vertical(self, net, x, y0, y1, width):
        y0, y1 = sorted((y0, y1))
        self.top.box(METAL[4], x - width / 2, y0, x + width / 2, y1)
        self.verticals.append((x - width / 2, x + width / 2, y0, y1, net))

    def check_verticals(self):
        clashes = []
        for i, (ax0, ax1, ay0, ay1, anet) in enumerate(self.verticals):
            for bx0, bx1, by0, by1, bnet in self.verticals[i + 1:]:
                if anet == bnet:
                    continue
                if ax0 < bx1 + SPACE and bx0 < ax1 + SPACE and ay0 < by1 + SPACE and by0 < ay1 + SPACE:
                    clashes.append(f"{anet} at x {ax0:.2f} meets {bnet} at x {bx0:.2f}")
        if clashes:
            sys.exit("Metal4 verticals too close, move a leaf or a track:\n  " + "\n  ".join(clashes))

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))


def build(gds_dir, netlist_paths, out_gds, out_lef):
    pin_order, instances = read_netlist(netlist_paths, "hibquad")
    leaves = {}
    for instance in TOP_ROW + BOTTOM_ROW:
        cell = instances[instance][0]
        if cell not in leaves:
            leaves[cell] = Leaf(cell, os.path.join(gds_dir, cell + ".gds"))

    def leaf(instance):
        return leaves[instances[instance][0]]

    # rows
    bottom_height = max(leaf(i).height for i in BOTTOM_ROW)
    channel0 = PIN_ROW + bottom_height
    track_y = {}
    shields = []
    for index, net in enumerate(TRACKS):
        y = channel0 + 1.5 + PITCH * index
        if net == "vss":
            shields.append(y)
        else:
            track_y[net] = y
    channel1 = channel0 + 1.5 + PITCH * (len(TRACKS) - 1) + 1.5
    supply_band = {"vss": (channel0, channel0 + SUPPLY), "vdd": (channel1 - SUPPLY, channel1)}
    if supply_band["vss"][1] > supply_band["vdd"][0]:
        sys.exit("the channel is too short for both supply rails")

    top_width = sum(leaf(i).width for i in TOP_ROW) + GAP * (len(TOP_ROW) - 1)
    bottom_width = sum(leaf(i).width for i in BOTTOM_ROW) + GAP * (len(BOTTOM_ROW) - 1) + LANE + GAP
    width = max(top_width, bottom_width) + 2 * MARGIN
    height = channel1 + max(leaf(i).height for i in TOP_ROW)

    origin = {}
    x = (width - top_width) / 2 + TOP_SHIFT
    for instance in TOP_ROW:
        origin[instance] = (x, channel1)
        x += leaf(instance).width + GAP
    x = (width - bottom_width) / 2 + BOTTOM_SHIFT
    lane_x = None
    for instance in BOTTOM_ROW:
        if instances[instance][0] == "hq_bias":
            lane_x = x + LANE / 2
            x += LANE + GAP
        origin[instance] = (x, channel0 - leaf(instance).height)
        x += leaf(instance).width + GAP

    macro = Macro()
    top = macro.top
    for instance, (x, y) in origin.items():
        box = leaf(instance).box
        top.cell.add(gdstk.Reference(leaf(instance).cell, (x - box[0], y - box[1])))

    # pin stubs into the channel
    for instance, (ox, oy) in origin.items():
        cell, nets = instances[instance]
        box = leaf(instance).box
        for port, stubs in leaf(instance).pins.items():
            net = nets[port]
            if len(stubs) > 1:
                stubs = sorted(stubs, key=lambda stub: stub[0][0])
                stubs = [stubs[0] if TAP_END[instance][port] == "left" else stubs[-1]]
            for (sx0, sy0, sx1, sy1), edge in stubs:
                x = ox + (sx0 + sx1) / 2 - box[0]
                stub_width = sx1 - sx0
                edge_y = oy + (sy0 if edge == "bottom" else sy1) - box[1]
                if edge == "bottom" and instance in BOTTOM_ROW:
                    # control pins of hq_bias: down to the macro's edge
                    macro.vertical(net, x, 0, edge_y, stub_width)
                    macro.pins.append((net, 4, x - stub_width / 2, 0, x + stub_width / 2, 1.0, "INPUT"))
                    if net == "pd":
                        jog = PIN_ROW / 2
                        top.hwire(3, lane_x, x, jog)
                        top.via(3, x, jog)
                        top.via(3, lane_x, jog)
                        macro.vertical(net, lane_x, jog, track_y["pd"], WIRE)
                        top.via(3, lane_x, track_y["pd"])
                        macro.reach("pd", lane_x)
                    continue
                if net in SUPPLIES:
                    # a stack at the near side of its rail: from above (top row) or from below
                    band = supply_band[net]
                    stack = (band[1] - 2.0, band[1]) if instance in TOP_ROW else (band[0], band[0] + 2.0)
                    far = stack[0] if instance in TOP_ROW else stack[1]
                    macro.vertical(net, x, edge_y, far, stub_width)
                    via_stack(top, x - stub_width / 2, stack[0], x + stub_width / 2, stack[1], 4, 5)
                    continue
                if net not in track_y:
                    sys.exit(f"{instance}.{port} is on {net}, which has no channel track")
                macro.vertical(net, x, edge_y, track_y[net], stub_width)
                top.via(3, x, track_y[net])
                macro.reach(net, x)

    # edge pins: inputs left, outputs right on the inputs' heights
    for net, side in EDGE_PINS.items():
        if side == "left":
            macro.spans[net] = (0, macro.spans[net][1])
            macro.pins.append((net, 3, 0, track_y[net] - WIRE / 2, 1.0, track_y[net] + WIRE / 2, "INPUT"))
    jog_x = width - MARGIN / 2
    for index, (net, twin) in enumerate((("outp", "inp"), ("outn", "inn"))):
        x = jog_x - PITCH * (1 - index)
        if macro.spans[twin][1] > x - 1.0 or macro.spans[net][1] > x:
            sys.exit(f"{twin} or {net} reaches the output jog at x {x:.2f}")
        macro.reach(net, x)
        top.via(3, x, track_y[net])
        macro.vertical(net, x, track_y[net], track_y[twin], WIRE)
        top.via(3, x, track_y[twin])
        top.hwire(3, x - WIRE / 2, width, track_y[twin])
        macro.pins.append((net, 3, width - 1.0, track_y[twin] - WIRE / 2, width, track_y[twin] + WIRE / 2, "OUTPUT"))

    # tracks, pairs drawn over the same span
    for net, partner in PAIRS.items():
        low = min(macro.spans[net][0], macro.spans[partner][0])
        high = max(macro.spans[net][1], macro.spans[partner][1])
        macro.spans[net] = macro.spans[partner] = (low, high)
    for net, (low, high) in macro.spans.items():
        top.hwire(3, max(0, low - WIRE / 2), min(width, high + WIRE / 2), track_y[net])

    # shields, tied at both ends by a Metal4 spine down to the vss rail
    left, right = MARGIN / 2 - PITCH, width - MARGIN / 2 - 2 * PITCH - 1.0
    for x in (left, right):
        macro.vertical("vss", x, supply_band["vss"][0] + 0.5, shields[-1], WIRE)
        via_stack(top, x - WIRE / 2, supply_band["vss"][0] + 0.5, x + WIRE / 2, supply_band["vss"][0] + 2.5, 4, 5)
    for y in shields:
        top.hwire(3, left - WIRE / 2, right + WIRE / 2, y)
        for x in (left, right):
            top.via(3, x, y)

    # supply rails and straps, pins at both side edges
    for net, (y0, y1) in supply_band.items():
        top.box(METAL[5], 0, y0, width, y1)
        step = 20.0
        x = 2.0
        while x + 4.0 < width:
            via_stack(top, x, y0, x + 4.0, y1, 5, 6)
            x += step
        top.box(METAL[6], 0, y0, width, y1)
        for x0, x1 in ((0, 2.0), (width - 2.0, width)):
            macro.pins.append((net, 6, x0, y0, x1, y1, "INOUT"))

    macro.check_verticals()
    for net, level, x0, y0, x1, y1, _ in macro.pins:
        top.box(PIN[level], x0, y0, x1, y1)
        top.label(level, net, (x0 + x1) / 2, (y0 + y1) / 2)

    missing = [net for net in pin_order if net not in {pin[0] for pin in macro.pins}]
    if missing:
        sys.exit(f"no macro pin for {', '.join(missing)}")
    area = width * height
    if area > AREA_BUDGET:
        sys.exit(f"hibquad is {width:.2f} x {height:.2f} um, {area:.0f} um2, over its {AREA_BUDGET:.0f} um2")

    top.write(out_gds)
    write_lef(out_lef, width, height, sorted(macro.pins, key=lambda pin: pin_order.index(pin[0])), top.cell)
    print(f"hibquad: {width:.2f} x {height:.2f} um, {area / 1e6:.4f} mm2, written to {out_gds} and {out_lef}")
    for instance, (x, y) in origin.items():
        print(f"  {instance:6s} {instances[instance][0]:11s} at ({x:7.2f}, {y:7.2f}), {leaf(instance).width:6.2f} x {leaf(instance).height:6.2f} um")


# LEF
LEF_LAYERS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
USE = {"vdd": "POWER", "vss": "GROUND"}


def write_lef(path, width, height, pins, cell):
    """CLASS BLOCK with a PORT for every pin on its metal and OBS over the rest of every metal used."""
    used = {level for level, layer in METAL.items()
            if any((p.layer, p.datatype) == layer for p in cell.get_polygons())}
    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             "MACRO hibquad", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN hibquad 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    names = []
    for net, *_ in pins:
        if net not in names:
            names.append(net)
    for net in names:
        direction = next(pin[6] for pin in pins if pin[0] == net)
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {USE.get(net, 'SIGNAL')} ;"]
        lines.append("    PORT")
        for name, level, x0, y0, x1, y1, _ in pins:
            if name == net:
                lines += [f"      LAYER {LEF_LAYERS[level]} ;", f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for level in sorted(used):
        holes = [(x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3) for _, pin_level, x0, y0, x1, y1, _ in pins if pin_level == level]
        lines.append(f"    LAYER {LEF_LAYERS[level]} ;")
        for x0, y0, x1, y1 in rectangles_without((0, 0, width, height), holes):
            lines.append(f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;")
    lines += ["  END", "END hibquad", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def rectangles_without(outline, holes):
    """The outline less the holes, as rectangles in horizontal slabs."""
    ox0, oy0, ox1, oy1 = outline
    holes = [(max(ox0, x0), max(oy0, y0), min(ox1, x1), min(oy1, y1)) for x0, y0, x1, y1 in holes]
    ys = sorted({oy0, oy1} | {y for hole in holes for y in (hole[1], hole[3])})
    result = []
    for ya, yb in zip(ys, ys[1:]):
        cuts = sorted((x0, x1) for x0, y0, x1, y1 in holes if y0 < yb and y1 > ya)
        x = ox0
        for x0, x1 in cuts:
            if x0 > x:
                result.append((x, ya, x0, yb))
            x = max(x, x1)
        if x < ox1:
            result.append((x, ya, ox1, yb))
    return result


def main():
    parser = argparse.ArgumentParser(description="Assembles the hibquad macro from its drawn leaves.")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--netlist", nargs="+", default=["ip/hibquad.sp", "ip/hq_int.sp", "ip/hq_cmff.sp",
                                                          "ip/hq_dynbias.sp", "ip/hq_bias.sp"])
    parser.add_argument("--out", default="build/gds/hibquad.gds")
    parser.add_argument("--lef", default="build/lef/hibquad.lef")
    args = parser.parse_args()
    build(args.gds_dir, args.netlist, args.out, args.lef)


if __name__ == "__main__":
    main()
