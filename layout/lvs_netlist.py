#!/usr/bin/env python3
import argparse
import os
import sys


def pure_netlist(top_path, leaf_paths):
    """The top level less its estimated wire loads, followed by its leaves."""
    lines = []
    with open(top_path) as handle:
        for line in handle:
            words = line.split()
            if words and words[-1].startswith("c=") and "cparasitic" in words:
                continue
            if line.strip() == "* WIRE LOADS":
                continue
            lines.append(line.rstrip("\n"))
    if not any(line.lower().startswith(".subckt hibquad ") for line in lines):
        sys.exit(f"{top_path} has no hibquad subcircuit")
    for path in leaf_paths:
        with open(path) as handle:
            lines += [""] + handle.read().rstrip("\n").split("\n")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Writes the macro's LVS netlist: hibquad with no wire loads, and its leaves.")
    parser.add_argument("--top", default="ip/hibquad.sp")
    parser.add_argument("--leaves", nargs="+", default=["ip/hq_int.sp", "ip/hq_cmff.sp", "ip/hq_dynbias.sp", "ip/hq_bias.sp"])
    parser.add_argument("--out", default="build/lvs/hibquad.sp")
    args = parser.parse_args()
    text = "* hibquad for LVS, written by layout/lvs_netlist.py from ip/\n" + pure_netlist(args.top, args.leaves)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
