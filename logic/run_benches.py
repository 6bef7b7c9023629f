#!/usr/bin/env python3
"""hq_cal's benches in Icarus: the self-checking bench at every corner of the table, and the reset test.

Prints failures (summed over the corners) and unknown_outputs. A bench that does not
compile, crashes or leaves its figure unprinted fails the run (exit 1); failing checks
are figures, so the run still exits 0 unless --strict. --gates runs both on a synthesised
netlist with the kit's cell models, without their timing.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["logic/hq_cal.sv"]
BENCH = "logic/tb_hq_cal.sv"
RESET = "logic/tb_hq_cal_reset.sv"
TABLE = "logic/osc_table.txt"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TIMEOUT = 300
CELL_MODELS = ["ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]


class BenchError(Exception):
    """A bench that could not run to its printed figure."""


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode}: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def figure(text, name, where):
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"{where}: {len(values)} lines '{name} = N'")
    return int(values[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--strict", action="store_true", help="exit 1 on any failure or unknown output too")
    parser.add_argument("--gates", type=Path, help="a synthesised netlist of hq_cal in place of the RTL")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    compile_flags = ["iverilog", "-g2012", "-Wall"]
    sources = RTL
    try:
        if args.gates:
            kit = os.environ.get("PDK_ROOT")
            models = [Path(kit or "") / model for model in CELL_MODELS]
            missing = [str(path) for path in [args.gates, *models] if not kit or not path.is_file()]
            if missing:
                raise BenchError(f"no such file: {', '.join(missing) or 'PDK_ROOT unset'}")
            compile_flags = ["iverilog", "-g2012", "-gno-specify", "-DGATE_LEVEL"]
            sources = [str(path) for path in [args.gates, *models]]
        bench = out / "tb_hq_cal.vvp"
        reset = out / "tb_hq_cal_reset.vvp"
        run([*compile_flags, "-o", str(bench), *sources, BENCH], out / "compile.log")
        run([*compile_flags, "-o", str(reset), *sources, RESET], out / "compile_reset.log")
        failures = 0
        for corner in args.corners.split(","):
            text = run(["vvp", "-n", str(bench), f"+corner={corner}", f"+table={args.table}"], out / f"bench_{corner}.log")
            count = figure(text, "failures", f"bench at {corner}")
            worst = re.search(r"^lock \S+: worst cutoff error (\S+)%, longest calibration (\S+) us$", text, re.M)
            summary = f"worst cutoff error {worst.group(1)}%, longest {worst.group(2)} us" if worst else "no lock summary"
            print(f"bench {corner}: failures {count}, {summary}", file=sys.stderr)
            failures += count
        text = run(["vvp", "-n", str(reset)], out / "reset.log")
        unknown = figure(text, "unknown_outputs", "reset test")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 1 if args.strict and (failures or unknown) else 0


if __name__ == "__main__":
    sys.exit(main())
