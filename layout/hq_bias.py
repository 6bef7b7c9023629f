#!/usr/bin/env python3
import argparse
import sys

from primitives import (ACTIV, GATPOLY, METAL, NWELL, PSD, VIA, Drawing, contacts_along, make_devices, mirror_gate,
                        snap, source_gate, strip_via, substrate_tap, um, via_stack)

# DEVICES
# the mirror is drawn as single 4u/1u fingers and the vbp diode as the array's 8u/1u
# finger, in one PCell like the array's sources; ng=2 logic PCells are a NAND's series
# pair or parallel pair
DIODE_FINGER = 8.0
WANTED = {
    "mirror": ("nmos", {"w": um(4), "l": um(1), "ng": "1"}),
    "diode": ("pmos", {"w": um(136), "l": um(1), "ng": "17"}),
    "diode_dummy": ("pmos", {"w": um(DIODE_FINGER), "l": um(1), "ng": "1"}),
    "nand_n": ("nmos", {"w": um(4), "l": um(0.13), "ng": "2"}),
    "nand_p": ("pmos", {"w": um(4), "l": um(0.13), "ng": "2"}),
    "pull_n": ("nmos", {"w": um(2), "l": um(0.13), "ng": "1"}),
    "pull_p": ("pmos", {"w": um(2), "l": um(0.13), "ng": "1"}),
    "inverter_n": ("nmos", {"w": um(1), "l": um(0.13), "ng": "1"}),
    "inverter_p": ("pmos", {"w": um(2), "l": um(0.13), "ng": "1"}),
}

MIRROR = ["dummy", "xno", "xno", "xno", "xno", "xni", "xno", "xno", "xno", "xno", "dummy"]
MIRROR_GAP = 0.42    # active to active in the mirror and the diode row
LOGIC_PITCH = 2.0
STUB = 0.5           # port stub width
PAD_SHIFT = 0.2      # logic gate pads off their finger, clear of the drain strips
RAIL_STUB = 2.0      # vdd and vss stub width

# rows, as heights over the mirror's active
MIRROR_Y = 2.5
IREF_Y = MIRROR_Y - 1.2         # Metal3 lines under the mirror
VBP_LOW_Y = MIRROR_Y - 1.8
RAIL = (MIRROR_Y + 4.68, MIRROR_Y + 5.08)
LOGIC_N_TOP = RAIL[1] + 0.68 + 2.0
PMOS_Y = LOGIC_N_TOP + 2.0      # diode and logic PMOS
PDB_Y = LOGIC_N_TOP + 0.45      # gate contacts in the logic gap, pdb low, inputs high
INPUT_Y = LOGIC_N_TOP + 1.55
JOG_Y = LOGIC_N_TOP + 1.0
STRAP_Y = PMOS_Y + 1.0          # vbp strap on the diode's drains
TIE = (PMOS_Y + DIODE_FINGER + 0.9, PMOS_Y + DIODE_FINGER + 1.3)


def stack(top, x, y, low, high):
    """Vias from metal low up to high at one point, on pads that meet each metal's minimum area."""
    for level in range(low, high):
        top.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        if level == 1:
            top.box(METAL[1], x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        else:
            top.box(METAL[level], x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def poly_pad(top, x, y):
    top.box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.contact(x, y)


def input_pad(top, device, x, pad_x):
    """Contact left of a device's first finger, at the input height of the logic gap."""
    top.box(GATPOLY, pad_x - 0.15, INPUT_Y - 0.15, x + device.fingers[0][2], INPUT_Y + 0.15)
    poly_pad(top, pad_x, INPUT_Y)


# REFERENCE MIRROR
def draw_mirror(top, device, axis):
    """xni at the centre between four xno fingers a side, a dummy at each end."""
    pitch = snap(device.width + MIRROR_GAP)
    x_first = axis - device.finger_x(0) - pitch * (len(MIRROR) // 2)
    rail_mid = (RAIL[0] + RAIL[1]) / 2
    fingers = {}
    drains = []
    for index, name in enumerate(MIRROR):
        x = x_first + pitch * index
        top.place(device, x, MIRROR_Y)
        top_y = MIRROR_Y + device.height
        if name == "dummy":
            gx = mirror_gate(top, device, x, MIRROR_Y, down_to=None)
            top.vwire(2, gx, MIRROR_Y - 0.36, rail_mid)
            top.via(1, gx, rail_mid)
            for strip in range(len(device.strips)):
                top.vwire(1, x + device.strip_x(strip), top_y, RAIL[0], width=0.16)
            continue
        gx = mirror_gate(top, device, x, MIRROR_Y, down_to=IREF_Y)
        fingers.setdefault(name, []).append(gx)
        top.vwire(1, x + device.strip_x(0), top_y, RAIL[0], width=0.16)
        drain_x = x + device.strip_x(1)
        line = IREF_Y if name == "xni" else VBP_LOW_Y
        strip_via(top, drain_x, MIRROR_Y + 0.2)
        top.vwire(2, drain_x, MIRROR_Y + 0.2, line)
        top.via(2, drain_x, line)
        if name == "xno":
            drains.append(drain_x)
    top.hwire(3, min(drains) - 0.15, max(drains) + 0.15, VBP_LOW_Y)
    return {"left": x_first, "fingers": fingers, "iref_x": x_first + pitch + device.finger_x(0)}


# VBP DIODE
def draw_diode(top, devices, x0):
    """The 17-finger diode between two dummies, gates strapped under the fingers as in the array."""
    main, dummy = devices["diode"], devices["diode_dummy"]
    xs = [x0, x0 + dummy.width + MIRROR_GAP, x0 + dummy.width + MIRROR_GAP + main.width + MIRROR_GAP]
    tie_mid = (TIE[0] + TIE[1]) / 2
    top_y = PMOS_Y + main.height

    for x in (xs[0], xs[2]):
        top.place(dummy, x, PMOS_Y)
        gx = source_gate(top, dummy, x, PMOS_Y)
        # a single finger's gate strip is under Metal1's minimum area
        top.box(METAL[1], gx - 0.16, PMOS_Y - 0.52, gx + 0.16, PMOS_Y - 0.20)
        top.vwire(2, gx, PMOS_Y - 0.36, tie_mid)
        top.via(1, gx, tie_mid)
        for strip in range(len(dummy.strips)):
            top.vwire(1, x + dummy.strip_x(strip), top_y, TIE[0], width=0.16)

    x = xs[1]
    top.place(main, x, PMOS_Y)
    gate_x = source_gate(top, main, x, PMOS_Y)
    drains = []
    for strip in range(len(main.strips)):
        strip_x = x + main.strip_x(strip)
        if strip % 2:
            strip_via(top, strip_x, STRAP_Y)
            drains.append(strip_x)
        else:
            top.vwire(1, strip_x, top_y, TIE[0], width=0.16)
    top.hwire(2, min(drains) - 0.15, max(drains) + 0.15, STRAP_Y, width=0.36)
    top.vwire(2, gate_x, PMOS_Y - 0.36, STRAP_Y)

    centres = [x + main.finger_x(i) for i in range(len(main.fingers))]
    dummies = [xs[0] + dummy.finger_x(0), xs[2] + dummy.finger_x(0)]
    return {"left": xs[0], "right": xs[2] + dummy.width, "axis": gate_x, "fingers": centres, "dummies": dummies}


# LOGIC
def draw_logic(top, devices, x0):
    """xnd, the pd inverter, xpu and the four code NANDs, one column each, NMOS under PMOS."""
    n_y = LOGIC_N_TOP - 2.0
    columns = {name: x0 + LOGIC_PITCH * i for i, name in
               enumerate(["xnd", "inverter", "xpu", "nand0", "nand1", "nand2", "nand3"])}

    def gate_poly(device, x, y0, y1, finger=0):
        left, _, right, _ = device.fingers[finger]
        top.box(GATPOLY, x + left, y0, x + right, y1)

    def to_rail(device, x, strip, y_bottom):
        top.vwire(1, x + device.strip_x(strip), RAIL[1], y_bottom, width=0.16)

    def to_tie(device, x, strip):
        top.vwire(1, x + device.strip_x(strip), PMOS_Y + device.height, TIE[0], width=0.16)

    # xnd: iref to vss, gate pd
    x = columns["xnd"]
    device = devices["pull_n"]
    top.place(device, x, n_y)
    to_rail(device, x, 0, n_y)
    pd_x = x + device.finger_x(0) - PAD_SHIFT
    gate_poly(device, x, n_y + device.fingers[0][3] - 0.01, INPUT_Y)
    input_pad(top, device, x, pd_x)
    stack(top, pd_x, INPUT_Y, 1, 4)
    iref_x = x + device.strip_x(1)
    strip_via(top, iref_x, n_y + 0.2)
    top.vwire(2, iref_x, n_y + 0.2, IREF_Y)
    top.via(2, iref_x, IREF_Y)

    # pd inverter
    x = columns["inverter"]
    lower, upper = devices["inverter_n"], devices["inverter_p"]
    lower_y = LOGIC_N_TOP - lower.height
    top.place(lower, x, lower_y)
    top.place(upper, x, PMOS_Y)
    to_rail(lower, x, 0, lower_y)
    to_tie(upper, x, 0)
    gate_poly(lower, x, lower_y + lower.fingers[0][3] - 0.01, PMOS_Y + upper.fingers[0][1] + 0.01)
    pad_x = x + lower.finger_x(0) - PAD_SHIFT
    input_pad(top, lower, x, pad_x)
    stack(top, pad_x, INPUT_Y, 1, 2)
    top.hwire(2, pd_x, pad_x, INPUT_Y)
    pdb_x = x + lower.strip_x(1)
    top.vwire(1, pdb_x, LOGIC_N_TOP, PMOS_Y, width=0.16)
    stack(top, pdb_x, PDB_Y, 1, 4)
    pdb_first = pdb_x

    # xpu: vbp to vdd, gate pdb
    x = columns["xpu"]
    device = devices["pull_p"]
    top.place(device, x, PMOS_Y)
    to_tie(device, x, 0)
    gx = x + device.finger_x(0)
    gate_poly(device, x, PDB_Y, PMOS_Y + device.fingers[0][1] + 0.01)
    poly_pad(top, gx, PDB_Y)
    stack(top, gx, PDB_Y, 1, 3)
    vbp_x = x + device.strip_x(1)
    strip_via(top, vbp_x, STRAP_Y)
    stack(top, vbp_x, STRAP_Y, 2, 3)

    # code NANDs: codeb = not (code and pdb)
    inputs, outputs = [], []
    for bit in range(4):
        x = columns[f"nand{bit}"]
        lower, upper = devices["nand_n"], devices["nand_p"]
        top.place(lower, x, n_y)
        top.place(upper, x, PMOS_Y)
        to_rail(lower, x, 2, n_y)
        to_tie(upper, x, 0)
        to_tie(upper, x, 2)
        for finger in (0, 1):
            gate_poly(lower, x, n_y + lower.fingers[finger][3] - 0.01, PMOS_Y + upper.fingers[finger][1] + 0.01, finger)

        # output: NMOS outer drain to the PMOS common drain, jogging over the code gate
        out_n = x + lower.strip_x(0)
        out_p = x + upper.strip_x(1)
        top.vwire(1, out_n, LOGIC_N_TOP, JOG_Y + 0.1, width=0.16)
        top.box(METAL[1], out_n - 0.08, JOG_Y - 0.1, out_p + 0.08, JOG_Y + 0.1)
        top.vwire(1, out_p, JOG_Y - 0.1, PMOS_Y, width=0.16)
        strip_via(top, out_p, PMOS_Y + upper.height - 0.2)
        stack(top, out_p, PMOS_Y + upper.height - 0.2, 2, 4)
        outputs.append(out_p)

        # code gate high and left of its finger, pdb gate low and right
        code_x = x + lower.finger_x(0) - PAD_SHIFT
        input_pad(top, lower, x, code_x)
        stack(top, code_x, INPUT_Y, 1, 4)
        inputs.append(code_x)
        pdb_gate = x + lower.finger_x(1) + PAD_SHIFT
        top.box(GATPOLY, x + upper.fingers[1][0], PDB_Y - 0.15, pdb_gate + 0.15, PDB_Y + 0.15)
        poly_pad(top, pdb_gate, PDB_Y)
        stack(top, pdb_gate, PDB_Y, 1, 3)
        pdb_last = pdb_gate

    top.hwire(3, pdb_first - 0.15, pdb_last + 0.15, PDB_Y)
    right = columns["nand3"] + devices["nand_n"].width
    return {"right": right, "pd_x": pd_x, "pdb_x": pdb_first, "iref_x": iref_x, "vbp_x": vbp_x,
            "inputs": inputs, "outputs": outputs}


# TOP LEVEL
def build(out):
    devices = make_devices(WANTED, "bs")
    top = Drawing("hq_bias")

    diode = draw_diode(top, devices, 1.0)
    axis = diode["axis"]
    mirror = draw_mirror(top, devices["mirror"], axis)
    logic = draw_logic(top, devices, diode["right"] + 1.0)

    # wells, implant and ties
    well = (diode["left"] - 1.0, logic["right"] + 1.0)
    top.box(NWELL, well[0], PMOS_Y - 1.0, well[1], TIE[1] + 0.5)
    top.box(PSD, diode["left"] - 0.18, PMOS_Y - 0.3, logic["right"] + 0.18, PMOS_Y + DIODE_FINGER + 0.3)
    top.box(ACTIV, well[0] + 0.5, TIE[0], well[1] - 0.5, TIE[1])
    contacts_along(top, well[0] + 0.7, well[1] - 0.7, (TIE[0] + TIE[1]) / 2)
    top.box(METAL[1], well[0] + 0.5, TIE[0], well[1] - 0.5, TIE[1])
    vss_x = logic["right"] + 2.5
    substrate_tap(top, mirror["left"] - 0.5, RAIL[0], vss_x + RAIL_STUB / 2, RAIL[1])

    # nets between the blocks
    # vbp leaves the diode on its axis, where its Metal4 stub runs down to the mirror's drains
    top.hwire(3, mirror["iref_x"] - 0.15, logic["iref_x"] + 0.15, IREF_Y)
    top.hwire(3, axis - 0.15, logic["vbp_x"] + 0.15, STRAP_Y)
    stack(top, axis, STRAP_Y, 2, 4)

    # port stubs, Metal4, ending on the top and bottom edges
    bottom = VBP_LOW_Y - 0.7
    ceiling = TIE[1] + 1.0
    vdd_x = axis - 8.0
    ports_top = [("vbp", axis, VBP_LOW_Y - 0.25, STUB), ("vdd", vdd_x, TIE[0], RAIL_STUB),
                 ("pdb", logic["pdb_x"], PDB_Y - 0.25, STUB), ("vss", vss_x, RAIL[0], RAIL_STUB)]
    ports_top += [(f"codeb{bit}", x, PMOS_Y + 1.55, STUB) for bit, x in enumerate(logic["outputs"])]
    ports_bottom = [("iref", mirror["iref_x"], IREF_Y + 0.25, STUB), ("pd", logic["pd_x"], INPUT_Y + 0.25, STUB)]
    ports_bottom += [(f"code{bit}", x, INPUT_Y + 0.25, STUB) for bit, x in enumerate(logic["inputs"])]

    top.box(VIA[3], axis - 0.095, VBP_LOW_Y - 0.095, axis + 0.095, VBP_LOW_Y + 0.095)
    top.box(VIA[3], mirror["iref_x"] - 0.095, IREF_Y - 0.095, mirror["iref_x"] + 0.095, IREF_Y + 0.095)
    via_stack(top, vdd_x - RAIL_STUB / 2, TIE[0], vdd_x + RAIL_STUB / 2, TIE[1], 1, 4)
    via_stack(top, vss_x - RAIL_STUB / 2, RAIL[0], vss_x + RAIL_STUB / 2, RAIL[1], 1, 4)
    for name, x, end, width in ports_top:
        top.vwire(4, x, end, ceiling, width=width)
        top.label(4, name, x, ceiling - 0.5)
    for name, x, end, width in ports_bottom:
        top.vwire(4, x, bottom, end, width=width)
        top.label(4, name, x, bottom + 0.5)

    (left, low), (_, high) = top.cell.bounding_box()
    if abs(low - bottom) > 1e-6 or abs(high - ceiling) > 1e-6:
        sys.exit(f"port stubs end at {bottom:g} and {ceiling:g} um, the cell spans {low:g} to {high:g} um")
    top.write(out, limit=(80, 40))
    print("pins, edge, x from the left edge (um), Metal4:")
    for edge, ports in (("top", ports_top), ("bottom", ports_bottom)):
        print("  " + "  ".join(f"{name} {edge} {x - left:.2f}" for name, x, _, _ in sorted(ports, key=lambda p: p[1])))
    report_centroids(mirror["fingers"], diode)


def report_centroids(fingers, diode):
    """Prints how far each matched group's centroid sits from the axis of its row."""
    every = [x for xs in fingers.values() for x in xs]
    axis = sum(every) / len(every)
    print("reference mirror, centroid from the row's axis (um):")
    print("  " + "  ".join(f"{name} {sum(xs) / len(xs) - axis:+.2f}" for name, xs in fingers.items()))
    axis = sum(diode["dummies"]) / 2
    print(f"vbp diode, centroid of its {len(diode['fingers'])} fingers from the axis between its dummies (um):")
    print(f"  xpb {sum(diode['fingers']) / len(diode['fingers']) - axis:+.2f}")


def main():
    parser = argparse.ArgumentParser(description="Draws the hq_bias block from the kit's PCells.")
    parser.add_argument("--out", default="build/gds/hq_bias.gds")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
