#!/usr/bin/env python3
"""A hibquad3 deck with the lock's pins, run on the stand-ins at a corner of hibquad3's limits."""
import argparse
import importlib.util
import os
import resource
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
CASES = Path(__file__).resolve().parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech"
SWAPS = {"ip/hibquad3.sp": str(CASES / "hibquad3_standin.sp"),
         "ip/hq3_filter.sp": str(CASES / "hq3_filter_standin.sp")}
PROCESS = {"tt": ("mos_tt", "dio_tt"), "ss": ("mos_ss", "dio_ss"), "ff": ("mos_ff", "dio_ff")}
SPREAD = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}

spec = importlib.util.spec_from_file_location("lock", ROOT / "benches/hibquad3/lock.py")
lock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lock)


# signoff cannot read these decks until ip/hq3_filter.sp exists, so this composes them itself
def corner(name):
    with open(ROOT / "signoff/hibquad3.limits.toml", "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    return corners[name]


def header(name):
    settings = corner(name)
    mos, diode = PROCESS[settings["process"]]
    spread = {part: SPREAD[settings.get(part, "typ")] for part in ("res", "cap", "hbt")}
    models = MODELS / "ngspice/models"
    return "\n".join([
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib res_{spread['res']}",
        f".lib {models}/cornerCAP.lib cap_{spread['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{spread['hbt']}",
        f".lib {models}/cornerDIO.lib {diode}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 method=gear reltol=1e-4",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--swap", action="append", default=[], metavar="INCLUDE=FILE")
    parser.add_argument("--logic", type=Path, action="append", help="sources of hq_cal_cosim, for d_cosim")
    args = parser.parse_args(argv)
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(args.corner))
    (folder / "cells.spice").write_text("* no cells\n")
    osdi = sorted((MODELS / "ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck",
                                                  *(f"osdi {path}" for path in osdi)]) + "\n")
    swaps = dict(SWAPS, **dict(swap.split("=", 1) for swap in args.swap))
    try:
        if args.logic:
            lock.compile_logic(args.logic, folder)
        deck = lock.compose(args.deck, folder, folder / "header.spice", folder / "cells.spice", swaps, {})
        text = lock.simulate(deck, minutes=120)
    except lock.LockError as error:
        print(f"run_standin: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        match = lock.PRINTED.match(line.strip())
        if match:
            print(line.strip())
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
