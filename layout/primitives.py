import os
import sys
import tempfile

import gdstk

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, MIM = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (36, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}

GRID = 0.005
WIRE = 0.30          # M2 to M4 signal width
TRACK = 0.60         # channel pitch


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


def bounding(boxes):
    if not boxes:
        return None
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def hwire(self, level, x0, x1, y, width=WIRE):
        self.box(METAL[level], x0, y - width / 2, x1, y + width / 2)

    def vwire(self, level, x, y0, y1, width=WIRE):
        self.box(METAL[level], x - width / 2, y0, x + width / 2, y1)

    def via(self, level, x, y):
        """Via from metal level to level + 1, with square landing pads."""
        if level == 5:
            self.box(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.box(METAL[5], x - 0.36, y - 0.36, x + 0.36, y + 0.36)
            self.box(METAL[6], x - 0.85, y - 0.85, x + 0.85, y + 0.85)
            return
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        # upper pads flush with the signal wires: a wider pad leaves a notch between two vias on one line (M3.b)
        for metal in (level, level + 1):
            pad = 0.16 if metal == 1 else WIRE / 2
            self.box(METAL[metal], x - pad, y - pad, x + pad, y + pad)

    def contact(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[level][0], texttype=TEXT[level][1]))

    def place(self, device, x, y, rotation=0, x_reflection=False):
        self.cell.add(gdstk.Reference(device.cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))

    def write(self, out, limit=None):
        """Writes the cell and everything under it, after checking its size against (width, height)."""
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        if limit and (x1 - x0 > limit[0] or y1 - y0 > limit[1]):
            sys.exit(f"{self.cell.name} is {x1 - x0:.2f} x {y1 - y0:.2f} um, larger than {limit[0]:g} x {limit[1]:g} um")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        library.write_gds(out)
        print(f"{self.cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, written to {out}")
        return x1 - x0, y1 - y0


# VIA STACKS
# sizes, spacing and enclosure of Via1 to Via4 and of TopVia1
VIA_RULES = {1: (0.19, 0.29, 0.1), 2: (0.19, 0.29, 0.1), 3: (0.19, 0.29, 0.1), 4: (0.19, 0.29, 0.1), 5: (0.42, 0.42, 0.42)}


def via_stack(top, x0, y0, x1, y1, low, high):
    """Metal pads over the box on every level from low to high, and arrays of vias between them."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    for level in range(low, high + 1):
        top.box(METAL[level], x0, y0, x1, y1)
    for level in range(low, high):
        size, space, inset = VIA_RULES[level]
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * inset - size) / pitch) + 1)
        ny = max(1, int((y1 - y0 - 2 * inset - size) / pitch) + 1)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        for i in range(nx):
            for j in range(ny):
                x = cx + (i - (nx - 1) / 2) * pitch
                y = cy + (j - (ny - 1) / 2) * pitch
                top.box(VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# KIT DEVICES
class Device:
    """One kit PCell with the features that the wiring lands on."""

    def __init__(self, cell):
        self.cell = cell
        shapes = {}
        for polygon in cell.get_polygons():
            (x0, y0), (x1, y1) = polygon.bounding_box()
            shapes.setdefault((polygon.layer, polygon.datatype), set()).add(tuple(snap(v) for v in (x0, y0, x1, y1)))
        self.active = bounding(shapes.get(ACTIV, []))
        self.strips = sorted(shapes.get(METAL[1], []))
        self.fingers = sorted(shapes.get(GATPOLY, []))
        self.plate = bounding(shapes.get(MIM, []))
        self.bottom = bounding(shapes.get(METAL[5], []))
        self.top = bounding(shapes.get(METAL[6], []))

    @property
    def width(self):
        return self.active[2] - self.active[0]

    @property
    def height(self):
        return self.active[3] - self.active[1]

    def strip_x(self, index):
        x0, _, x1, _ = self.strips[index]
        return (x0 + x1) / 2

    def finger_x(self, index):
        x0, _, x1, _ = self.fingers[index]
        return (x0 + x1) / 2


def make_devices(wanted, prefix):
    """Generates every distinct PCell once, one at a time, and reads them back.

    wanted maps a device name to (PCell, parameters), for example ("nmos", {"w": "2u", "l": "0.3u", "ng": "1"}).
    """
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api", "source", "python")]
    import klayout.db as kdb
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    # static copies under unique names, since KLayout writes every variant as its PCell's name
    layout = kdb.Layout()
    layout.dbu = 0.001
    names = {}
    options = kdb.SaveLayoutOptions()
    options.clear_cells()
    for key in sorted(set((kind, tuple(sorted(p.items()))) for kind, p in wanted.values())):
        pcell = layout.create_cell(key[0], "SG13_dev", dict(key[1]))
        name = prefix + "_" + key[0] + "_" + "_".join(value.replace(".", "p") for _, value in key[1])
        copy = layout.create_cell(name)
        copy.copy_tree(pcell)
        names[key] = name
        options.add_cell(copy.cell_index())
    with tempfile.TemporaryDirectory() as workdir:
        path = os.path.join(workdir, "pcells.gds")
        layout.write(path, options)
        library = gdstk.read_gds(path)
    cells = {cell.name: cell for cell in library.cells}
    return {name: Device(cells[names[(kind, tuple(sorted(parameters.items())))]])
            for name, (kind, parameters) in wanted.items()}


# WIRING ON DEVICES
def strip_via(top, x, y):
    """Via1 on a PCell source or drain strip, widened to the via's enclosure."""
    top.box(METAL[1], x - 0.105, y - 0.155, x + 0.105, y + 0.155)
    top.box(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    top.box(METAL[2], x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def contacts_along(top, x0, x1, y, pitch=0.4):
    count = int((x1 - x0 - 0.16) / pitch) + 1
    start = (x0 + x1) / 2 - pitch * (count - 1) / 2
    for i in range(count):
        top.contact(start + pitch * i, y)


def contacts_up(top, x, y0, y1, pitch=0.4):
    count = int((y1 - y0 - 0.16) / pitch) + 1
    start = (y0 + y1) / 2 - pitch * (count - 1) / 2
    for i in range(count):
        top.contact(x, start + pitch * i)


# GATE CONTACTS
# single-finger NMOS gates (mirror below, cascode above) and the strapped gates of a PMOS array unit
def mirror_gate(top, device, x, y0, down_to):
    """Poly pad and contact under a single finger, and the M2 drop to its bus."""
    gx = x + device.finger_x(0)
    finger_bottom = y0 + device.fingers[0][1]
    top.box(GATPOLY, gx - 0.15, y0 - 0.51, gx + 0.15, finger_bottom + 0.01)
    top.contact(gx, y0 - 0.36)
    top.box(METAL[1], gx - 0.16, y0 - 0.52, gx + 0.16, y0 - 0.20)
    top.via(1, gx, y0 - 0.36)
    if down_to is not None:
        top.vwire(2, gx, down_to, y0 - 0.36)
        top.via(2, gx, down_to)
    return gx


def cascode_gate(top, device, x, y0, gate_rail):
    """Poly pad and contact over a single finger, under the vbi rail."""
    gx = x + device.finger_x(0)
    finger_top = y0 + device.fingers[0][3]
    active_top = y0 + device.height
    half_width = max(0.15, (device.fingers[0][2] - device.fingers[0][0]) / 2)
    top.box(GATPOLY, gx - half_width, finger_top - 0.01, gx + half_width, active_top + 0.51)
    top.contact(gx, (gate_rail[0] + gate_rail[1]) / 2)
    return gx


def source_gate(top, device, x, y, fingers=None, via=True):
    """Poly strap under the current source's fingers (or the given run of them), contacted under each finger."""
    fingers = list(range(len(device.fingers))) if fingers is None else list(fingers)
    xs = [x + device.finger_x(i) for i in fingers]
    first, last = device.fingers[fingers[0]], device.fingers[fingers[-1]]
    top.box(GATPOLY, x + first[0], y - 0.52, x + last[2], y + first[1] + 0.01)
    for gx in xs:
        top.contact(gx, y - 0.36)
    top.box(METAL[1], xs[0] - 0.13, y - 0.49, xs[-1] + 0.13, y - 0.23)
    middle = len(xs) // 2
    via_x = (xs[middle - 1] + xs[middle]) / 2 if len(xs) > 1 else xs[0]
    if via:
        top.box(VIA[1], via_x - 0.095, y - 0.455, via_x + 0.095, y - 0.265)
        top.box(METAL[2], via_x - 0.15, y - 0.51, via_x + 0.15, y - 0.21)
    return via_x


def switch_gate(top, device, x, y):
    """Poly strap over the switch's fingers, contacted right of its active."""
    first = device.fingers[0]
    finger_top = y + first[3]
    # a one-finger switch has its drain strip at the right edge, whose wire the gate's must clear (M2.b)
    drain = max(range(1, len(device.strips), 2))
    gx = max(x + device.width + 0.30, x + device.strip_x(drain) + 0.55)
    y_top = y + device.height
    top.box(GATPOLY, x + first[0], finger_top - 0.01, gx + 0.15, y_top + 0.51)
    top.contact(gx, y_top + 0.36)
    top.box(METAL[1], gx - 0.16, y_top + 0.20, gx + 0.16, y_top + 0.52)
    top.via(1, gx, y_top + 0.36)
    return gx


def dummy_pair(top, mirror, cascode, x, cx, y0, cascode_y, rail, gate_rail):
    """Every terminal of a placed single-finger mirror and its cascode tied to the vss rail between them."""
    rail_y = (rail[0] + rail[1]) / 2
    gx = mirror_gate(top, mirror, x, y0, down_to=None)
    top.vwire(2, gx, y0 - 0.36, rail_y)
    top.via(1, gx, rail_y)
    for strip in range(len(mirror.strips)):
        top.vwire(1, x + mirror.strip_x(strip), y0 + mirror.height, rail[0], width=0.16)
    for strip in range(len(cascode.strips)):
        top.vwire(1, cx + cascode.strip_x(strip), rail[1], cascode_y, width=0.16)
    gx = cascode_gate(top, cascode, cx, cascode_y, gate_rail)
    top.box(METAL[1], gx - 0.16, gate_rail[0], gx + 0.16, gate_rail[1])
    top.via(1, gx, (gate_rail[0] + gate_rail[1]) / 2)
    top.vwire(2, gx, rail_y, (gate_rail[0] + gate_rail[1]) / 2)
    top.via(1, gx, rail_y)


def side_dummy(top, finger, switch, x, sx, y, vdd_y, left):
    """What a live unit sees of the dummy beside it: the dummy's switch on the left side, its
    first source finger on the right, each with every terminal on vdd."""
    if left:
        top.place(switch, sx, y)
        gate_x = switch_gate(top, switch, sx, y)
        for strip in range(len(switch.strips)):
            strip_via(top, sx + switch.strip_x(strip), vdd_y)
        top.vwire(2, gate_x, vdd_y, y + switch.height + 0.36)
        return
    top.place(finger, x, y)
    gate_x = source_gate(top, finger, x, y)
    top.box(METAL[1], gate_x - 0.16, y - 0.52, gate_x + 0.16, y - 0.20)     # a lone finger's bar is under M1.d
    for strip in range(len(finger.strips)):
        strip_via(top, x + finger.strip_x(strip), vdd_y)
    top.vwire(2, gate_x, y - 0.36, vdd_y)


def print_centroids(title, centres):
    """Prints each group's centroid offset from the centre of all the groups' points, x and y."""
    every = [point for points in centres.values() for point in points]
    middle = [sum(p[i] for p in every) / len(every) for i in (0, 1)]
    print(f"{title}, centroid from the array centre, x and y (um):")
    line = []
    for group in sorted(centres):
        points = centres[group]
        dx = sum(p[0] for p in points) / len(points) - middle[0]
        dy = sum(p[1] for p in points) / len(points) - middle[1]
        line.append(f"{group} {dx:+.2f} {dy:+.2f}")
    print("  " + "  ".join(line))


def substrate_tap(top, x0, y0, x1, y1, label=None):
    """Activ in pSD with a row of contacts and Metal1 over it, tied to vss."""
    top.box(ACTIV, x0, y0, x1, y1)
    top.box(PSD, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    if x1 - x0 >= y1 - y0:
        contacts_along(top, x0 + 0.2, x1 - 0.2, (y0 + y1) / 2)
    else:
        contacts_up(top, (x0 + x1) / 2, y0 + 0.2, y1 - 0.2)
    top.box(METAL[1], x0, y0, x1, y1)
    if label:
        top.label(1, label, x0 + 0.3, (y0 + y1) / 2)
