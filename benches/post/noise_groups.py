#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# benches/post goes first, because the standard library has its own wave module
sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave  # noqa: E402

LINE = re.compile(r"^(\S+) = (\S+)$")
ENTRY = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")
TOTAL = "onoise_total"
SUM_TOLERANCE = 0.01

# NODE GROUPS
# Nets of the macro's top level, as the bench sees them, hibquad's unless --nodes names
# others. A source whose channel reaches none of them feeds the bias (vbp, vbi, the CMFF
# diode, the reference).
NODES = {"inp": "a1", "inn": "a1", "ap2": "a2", "an2": "a2", "outp": "out", "outn": "out"}
OTHER_GROUPS = ("bias", "bench")
NODE_ITEM = re.compile(r"^([a-z]\w*):([a-z]\w*)$")

# ELEMENT KINDS
# nodes of each kind in the expanded listing; None means up to the model name
TWO_NODES = set("rclvibhfd")
FOUR_NODES = set("eg")
CHANNEL = set("mn")     # drain, gate, source, bulk, then the model
SERIES = set("rl")


def read_text(path):
    try:
        return Path(path).read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise wave.WaveError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise wave.WaveError(f"{path}: cannot read: {error}") from None


def read_entries(path):
    entries = {}
    for number, line in enumerate(read_text(path), 1):
        if not line.startswith(TOTAL):
            continue
        match = LINE.match(line.strip())
        if not match or not wave.NUMBER.fullmatch(match.group(2)):
            raise wave.WaveError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        entries[match.group(1)] = float(match.group(2))
    if TOTAL not in entries:
        raise wave.WaveError(f"{path}: no {TOTAL} line")
    return entries


# EXPANDED LISTING

def read_listing(path):
    """Nodes of every element of ngspice's 'listing expand', by element name."""
    lines = []
    models = set()
    for number, line in enumerate(read_text(path), 1):
        match = ENTRY.match(line)
        if not match:
            continue
        fields = match.group(1).lower().split()
        if fields[0] == ".model" and len(fields) > 1:
            models.add(fields[1])
        elif fields[0][0].isalpha():
            lines.append((number, fields))

    elements = {}
    for number, fields in lines:
        name, kind = fields[0], fields[0][0]
        if kind in TWO_NODES:
            nodes = fields[1:3]
            count = 2
        elif kind in FOUR_NODES:
            nodes = fields[1:5]
            count = 4
        elif kind in CHANNEL:
            nodes = []
            for field in fields[1:]:
                if field in models:
                    break
                nodes.append(field)
            else:
                raise wave.WaveError(f"{path}:{number}: {name} names no model of the listing")
            count = 4
        else:
            continue
        if len(nodes) < count:
            raise wave.WaveError(f"{path}:{number}: {name} has {len(nodes)} nodes, not {count}")
        elements[name] = nodes
    if not elements:
        raise wave.WaveError(f"{path}: no element in the listing")
    return elements


def terminals(name, nodes):
    """Nodes through which an element's current flows."""
    if name[0] in CHANNEL:
        return nodes[0], nodes[2]
    return nodes[0], nodes[1]


def top_net(net):
    """Net name at the macro's top level, or None for a net inside one of its blocks."""
    depth = net.count(".")
    if depth == 0:
        return net
    if depth == 1:
        return net.split(".", 1)[1]
    # hibquad3's nets sit one level down, in its filter cell
    if depth == 2 and net.split(".")[1] == "xfilter":
        return net.rsplit(".", 1)[1]
    return None


def read_nodes(text):
    """Net-to-group map from 'net:group,net:group,...'."""
    nodes = {}
    for item in text.split(","):
        match = NODE_ITEM.match(item.strip().lower())
        if not match:
            raise wave.WaveError(f"--nodes: cannot read {item.strip()!r}, expected net:group")
        net, group = match.groups()
        if net in nodes:
            raise wave.WaveError(f"--nodes: {net} is given twice")
        if group in OTHER_GROUPS:
            raise wave.WaveError(f"--nodes: {group} is no node group")
        nodes[net] = group
    return nodes


class Netlist:
    def __init__(self, elements, nodes=None):
        self.elements = elements
        self.nodes = NODES if nodes is None else nodes
        self.paths = {}
        for name, nodes in elements.items():
            if name[0] in CHANNEL or name[0] in SERIES:
                first, second = terminals(name, nodes)
                self.paths.setdefault(first, []).append(second)
                self.paths.setdefault(second, []).append(first)

    def reached(self, name):
        """Top-level nets that an element's current reaches through nets inside the blocks."""
        if name not in self.elements:
            raise wave.WaveError(f"{name} is not in the listing")
        stack = list(terminals(name, self.elements[name]))
        seen = set()
        nets = set()
        while stack:
            net = stack.pop()
            if net in seen:
                continue
            seen.add(net)
            top = top_net(net)
            if top is not None:
                nets.add(top)
            else:
                stack.extend(self.paths.get(net, ()))
        return nets

    def group(self, name):
        if "." not in name:
            return "bench"
        nets = self.reached(name)
        signal = {self.nodes[net] for net in nets if net in self.nodes}
        if len(signal) > 1:
            raise wave.WaveError(f"{name} reaches {', '.join(sorted(nets))}, more than one node")
        return signal.pop() if signal else "bias"


def measure(args):
    nodes = NODES if args.nodes is None else read_nodes(args.nodes)
    entries = read_entries(args.file)
    netlist = Netlist(read_listing(args.listing), nodes)
    total = entries.pop(TOTAL)
    if not total > 0:
        raise wave.WaveError(f"{args.file}: {TOTAL} is {total:g}")

    # ngspice lists each device's sum and then its parts, and only the parts add up
    prefix = TOTAL + "_"
    devices = {name for name in entries if any(other.startswith(name + "_") for other in entries)}
    groups = list(dict.fromkeys(nodes.values())) + list(OTHER_GROUPS)
    power = dict.fromkeys(groups, 0.0)
    for name, value in entries.items():
        if name in devices:
            continue
        owner = name.rsplit("_", 1)[0]
        if owner not in devices:
            raise wave.WaveError(f"{args.file}: {name} is no part of a device")
        power[netlist.group(owner[len(prefix):].lower())] += value

    counted = sum(power.values())
    if abs(counted - total) > SUM_TOLERANCE * total:
        raise wave.WaveError(f"{args.file}: parts add to {counted:.4g}, not {TOTAL} {total:.4g}")
    return {f"noise_{group}_pct": 100 * value / total for group, value in power.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_groups.py", description="output noise power by node")
    parser.add_argument("file", help="'print all' of the integrated noise plot, with sqrnoise set")
    parser.add_argument("--listing", required=True, help="ngspice 'listing expand' of the same deck")
    parser.add_argument("--nodes", help="top-level nets and their groups, as inp:a1,inn:a1,... (default: hibquad's)")
    return wave.run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
