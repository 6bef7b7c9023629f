#!/usr/bin/env python3
import argparse
import sys

# top-level nets that carry a wire load in ip/hibquad.sp, and the differential pairs among them
NETS = ["inp", "inn", "ap2", "an2", "outp", "outn", "vbp", "vbi"]
PAIRS = {"inp": "inn", "inn": "inp", "ap2": "an2", "an2": "ap2", "outp": "outn", "outn": "outp"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number such as 1.2e-15, 3.4f or 0.5p, in farads."""
    text = text.lower()
    try:
        return float(text)
    except ValueError:
        pass
    for suffix, scale in UNITS.items():
        if text.endswith(suffix):
            try:
                return float(text[:-1]) * scale
            except ValueError:
                break
    raise NetlistError(f"not a capacitance: {text}")


def read_caps(path):
    """Ports and capacitors of the one subcircuit in an extracted netlist: (ports, [(a, b, farads)])."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    ports, caps, ended = None, [], False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if ports is not None:
                raise NetlistError(f"{path}:{number}: a second subcircuit")
            ports = words[2:]
        elif words[0].lower() == ".ends":
            ended = True
        elif words[0][0] in "cC":
            if len(words) < 4:
                raise NetlistError(f"{path}:{number}: a capacitor needs two nodes and a value")
            caps.append((words[1], words[2], value(words[3])))
    if ports is None or not ended:
        raise NetlistError(f"{path}: no whole subcircuit")
    if not caps:
        raise NetlistError(f"{path}: no capacitor, so it is no capacitance extraction")
    return ports, caps


def load(caps, nodes, partners=()):
    """Capacitance from the nodes of one net to everything else, to the pair partner's nodes counted twice.

    A capacitor between two of the nodes lies inside the net (they are joined at the top) and counts nothing."""
    total = 0.0
    for a, b, farads in caps:
        if (a in nodes) == (b in nodes):
            continue
        other = b if a in nodes else a
        total += 2 * farads if other in partners else farads
    return total


def routing_share(flat_path, leaves):
    """Per top-level net: (flat, leaves, share) in farads.

    leaves is a list of (extracted netlist path, {port: top-level net}) for every leaf instance."""
    ports, flat_caps = read_caps(flat_path)
    missing = [net for net in NETS if not any(net in (a, b) for a, b, _ in flat_caps)]
    if missing:
        raise NetlistError(f"{flat_path}: no capacitance on {', '.join(missing)}; are the top-level nets named?")
    leaf_netlists = {}
    for path, _ in leaves:
        if path not in leaf_netlists:
            leaf_netlists[path] = read_caps(path)
    result = {}
    for net in NETS:
        partner = PAIRS.get(net)
        flat = load(flat_caps, {net}, {partner})
        inside = 0.0
        for path, mapping in leaves:
            leaf_ports, leaf_caps = leaf_netlists[path]
            unknown = [port for port in mapping if port not in leaf_ports]
            if unknown:
                raise NetlistError(f"{path}: no port {', '.join(unknown)}")
            # the leaf's ports on net, with those on the partner as its partner
            on_net = {port for port, top in mapping.items() if top == net}
            on_partner = {port for port, top in mapping.items() if top == partner}
            inside += load(leaf_caps, on_net, on_partner)
        result[net] = (flat, inside, flat - inside)
    return result


def instances(netlist_path):
    """Leaf instances of hibquad in ip/hibquad.sp: [(cell, {port: net})]."""
    sys.path.insert(0, __file__.rsplit("/", 1)[0])
    from hibquad import read_netlist
    _, found = read_netlist([netlist_path] + [f"ip/{cell}.sp" for cell in ("hq_int", "hq_cmff", "hq_dynbias", "hq_bias")],
                            "hibquad")
    return [found[name] for name in sorted(found)]


def main():
    parser = argparse.ArgumentParser(description="Each top-level net's routing share of capacitance: the flat macro's "
                                                 "less what the leaves' own extractions hold on it.")
    parser.add_argument("--flat", default="build/extracted/hibquad.spice")
    parser.add_argument("--leaves", default="build/extracted")
    parser.add_argument("--netlist", default="ip/hibquad.sp")
    args = parser.parse_args()
    leaves = [(f"{args.leaves}/{cell}.spice", mapping) for cell, mapping in instances(args.netlist)]
    try:
        shares = routing_share(args.flat, leaves)
    except NetlistError as error:
        sys.exit(str(error))
    print("| Net | Flat macro (fF) | Leaves (fF) | Routing share (fF) |")
    print("|---|---|---|---|")
    for net, (flat, inside, share) in shares.items():
        print(f"| {net} | {flat * 1e15:.1f} | {inside * 1e15:.1f} | {share * 1e15:.1f} |")


if __name__ == "__main__":
    main()
