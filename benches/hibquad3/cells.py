#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS = KIT / "spice/sg13g2_stdcell.spice"
TOP = "hq_cal"

# ports of both SPICE views of hq_cal, in the order of benches/hibquad3/hq_cal_cosim.sp
PORTS = ("clk", "rst_n", "cal", "sel", "pd", "osc", "code_pin0", "code_pin1", "code_pin2", "code_pin3",
         "code0", "code1", "code2", "code3", "trim0", "trim1", "trim2", "trim3", "calm", "kick", "done",
         "vdd", "vss")
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)


class CellsError(Exception):
    """A synthesis or netlist that cannot be made."""


def synthesise(sources, liberty, folder):
    """The JSON netlist of hq_cal mapped onto the kit's cells by yosys."""
    if shutil.which("yosys") is None:
        raise CellsError("yosys is not installed")
    missing = [str(path) for path in (*sources, liberty) if not Path(path).exists()]
    if missing:
        raise CellsError(f"no such file: {', '.join(missing)}")
    netlist = Path(folder) / f"{TOP}.json"
    netlist.unlink(missing_ok=True)
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        *(f"read_verilog -sv {source}" for source in sources),
        f"hierarchy -check -top {TOP}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        f"stat -liberty {liberty}",
        f"write_json {netlist}",
    ])
    log = Path(folder) / f"{TOP}.yosys.log"
    with open(log, "w", encoding="utf-8") as handle:
        done = subprocess.run(["yosys", "-p", script], stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    if done.returncode != 0 or not netlist.exists():
        tail = log.read_text(encoding="utf-8", errors="replace").strip().splitlines()[-3:]
        raise CellsError(f"yosys failed, see {log}: {' '.join(tail)[:300]}")
    return json.loads(netlist.read_text(encoding="utf-8"))


def cell_ports(path=CELLS):
    """Every cell of the kit's SPICE netlist and its ports in order."""
    text = Path(path).read_text(encoding="ascii", errors="replace")
    return {name: ports.split() for name, ports in SUBCKT.findall(text)}


def spice(design, library, sources):
    """The SPICE subcircuit hq_cal of a yosys JSON netlist, on the kit's cells."""
    try:
        module = design["modules"][TOP]
    except KeyError:
        raise CellsError(f"no module {TOP} in the synthesised netlist") from None

    # NETS
    names, lines = {}, []
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if name not in PORTS:
                raise CellsError(f"{TOP} has a port {name} that its SPICE view lacks")
            if isinstance(bit, str):
                lines.append(f"vtie_{name} {name} {CONSTANTS[bit]} 0")
            elif bit in names:
                lines.append(f"vjoin_{name} {name} {names[bit]} 0")
            else:
                names[bit] = name
    absent = [port for port in PORTS if port not in SUPPLIES.values() and port not in
              {port if len(entry["bits"]) == 1 else f"{port}{index}"
               for port, entry in module["ports"].items() for index in range(len(entry["bits"]))}]
    if absent:
        raise CellsError(f"{TOP} lacks the ports {', '.join(absent)}")

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise CellsError(f"an undriven bit ({bit}) in {TOP}")
            return CONSTANTS[bit]
        return names.setdefault(bit, f"n{bit}")

    # CELLS
    instances = []
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in library:
            raise CellsError(f"{name} is a {kind}, which is no cell of {CELLS.name}")
        connections = {pin: bits for pin, bits in cell["connections"].items()}
        wires = []
        for pin in library[kind]:
            if pin in SUPPLIES:
                wires.append(SUPPLIES[pin])
            elif pin in connections:
                wires.append(net(connections[pin][0]))
            elif cell.get("port_directions", {}).get(pin) == "output":
                wires.append(f"nc{number}_{pin.lower()}")
            else:
                raise CellsError(f"{name} ({kind}) leaves {pin} unconnected, which is not a known output")
        instances.append(f"x{number} {' '.join(wires)} {kind}")

    header = [f"* {TOP} as the kit's standard cells, synthesised by yosys from",
              *(f"* {Path(source).resolve().relative_to(ROOT) if Path(source).resolve().is_relative_to(ROOT) else source}"
                for source in sources),
              f".include {CELLS}", "", f".subckt {TOP} {' '.join(PORTS)}"]
    return "\n".join([*header, *lines, *instances, f".ends {TOP}", ""]), len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hq_cal synthesised onto the kit's standard cells, as SPICE")
    parser.add_argument("sources", nargs="+", type=Path, help="SystemVerilog of hq_cal")
    parser.add_argument("--out", type=Path, required=True, help="SPICE netlist to write")
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help="Liberty that yosys maps onto")
    args = parser.parse_args(argv)
    try:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        design = synthesise(args.sources, args.liberty, args.out.parent)
        text, count = spice(design, cell_ports(), args.sources)
    except (CellsError, OSError, ValueError) as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text, encoding="ascii")
    print(f"cells: {count} cells in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
