#!/usr/bin/env python3
import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lookup import COLUMNS, TABLES, table_name

CORNERS = {                         # model section, temperature in C
    "tt": ("mos_tt", 27),
    "ss_cold": ("mos_ss", -40),
    "ss_hot": ("mos_ss", 105),
    "ff_hot": ("mos_ff", 105),
}
LENGTHS = {                         # um
    "sg13_lv_nmos": (0.13, 0.5, 1.0),
    "sg13_lv_pmos": (0.5, 1.0, 2.0),
}
VDS = (0.6, 0.2)                    # |VDS| in V, 0.2 for the array and the mirror drains
VGS = (0.1, 1.2, 0.01)              # |VGS| start, stop, step in V
WIDTH = 10.0                        # um, total
FINGERS = 5
PROBES = ("ids", "gm", "gds", "vth", "vdss", "cgg", "cgsol", "cgdol")
MAX_PROCESSES = 4
TIMEOUT = 300                       # s per deck


class SweepError(RuntimeError):
    pass


def probe(device, name):
    return f"@n.xm1.n{device}[{name}]"


def vgs_grid(vgs):
    start, stop, step = vgs
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def deck(device, l, corner, vgs=VGS, vds=VDS):
    section, temp = CORNERS[corner]
    sign = -1 if device.endswith("pmos") else 1
    start, stop, step = (sign * value for value in vgs)
    vectors = " ".join(["vd#branch"] + [probe(device, name) for name in PROBES])

    lines = [
        f"* gm/ID sweep {device} L={l:g}u {corner}",
        f".lib cornerMOSlv.lib {section}",
        f".temp {temp}",
        ".option num_threads=1",
        "",
        f"vd d 0 {sign * vds[0]:g}",
        "vg g 0 0",
        "vs s 0 0",
        f"xm1 d g s s {device} w={WIDTH:g}u l={l:g}u ng={FINGERS}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
    ]
    for index, drain in enumerate(vds):
        lines += [
            f"alter vd dc={sign * drain:g}",
            f"dc vg {start:g} {stop:g} {step:g}",
            f"wrdata vds{index}.txt {vectors}",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SweepError(f"no {spiceinit}")
    ngspice = shutil.which(os.environ.get("NGSPICE", "ngspice"))
    if not ngspice:
        raise SweepError("ngspice not found on PATH")

    # The machine may export PDK for another kit, so it is set here for every run
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    return ngspice, spiceinit, env


def read_wrdata(path, device):
    if not path.is_file():
        raise SweepError(f"ngspice wrote no {path}")
    with path.open() as handle:
        header = handle.readline().split()
    expected = ["v-sweep", "vd#branch"] + [probe(device, name) for name in PROBES]
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise SweepError(f"{path}: unexpected columns {header}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(expected):
        raise SweepError(f"{path}: {data.shape[1]} columns, expected {len(expected)}")
    return {name: data[:, index] for index, name in enumerate(["sweep", "idrain"] + list(PROBES))}


def to_table(raw, grid, path):
    if len(raw["sweep"]) != len(grid) or not np.allclose(np.abs(raw["sweep"]), grid, atol=1e-6):
        raise SweepError(f"{path}: sweep points do not match the requested vgs grid")
    if not all(np.all(np.isfinite(values)) for values in raw.values()):
        raise SweepError(f"{path}: non-finite values")

    # PSP reports pmos values type-normalised, and magnitudes are stored for both devices
    ids = np.abs(raw["ids"])
    if np.any(ids <= 0):
        raise SweepError(f"{path}: zero drain current")

    # Check that the probe gives the whole device and not one finger
    idrain = np.abs(raw["idrain"])
    if np.any(np.abs(idrain - ids) > 0.02 * ids + 1e-9):
        raise SweepError(f"{path}: probed ids differs from the drain current")

    # PSP's cgg is intrinsic only. Overlap and fringe caps are added, so the total
    # matches an AC measurement and is the load the device puts on its gate node.
    cgg = np.abs(raw["cgg"]) + np.abs(raw["cgsol"]) + np.abs(raw["cgdol"])
    gm = np.abs(raw["gm"])

    table = {
        "vgs": np.asarray(grid),
        "id_per_um": ids / WIDTH,
        "gm_id": gm / ids,
        "gds_id": np.abs(raw["gds"]) / ids,
        "vdsat": np.abs(raw["vdss"]),
        "vth": np.abs(raw["vth"]),
        "cgg_per_um": cgg / WIDTH,
        "ft": gm / (2 * math.pi * cgg),
    }
    if np.any(table["cgg_per_um"] <= 0):
        raise SweepError(f"{path}: zero gate capacitance")
    return table


def sweep(device, l, corner, run_dir, vgs=VGS, vds=VDS):
    if device not in LENGTHS:
        raise SweepError(f"unknown device {device}")
    if corner not in CORNERS:
        raise SweepError(f"unknown corner {corner}")
    ngspice, spiceinit, env = environment()

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for index in range(len(vds)):
        (run_dir / f"vds{index}.txt").unlink(missing_ok=True)
    shutil.copyfile(spiceinit, run_dir / ".spiceinit")
    with (run_dir / ".spiceinit").open("a") as handle:
        handle.write("\nset num_threads=1\n")
    (run_dir / "sweep.cir").write_text(deck(device, l, corner, vgs, vds))

    with (run_dir / "sweep.log").open("w") as log:
        result = subprocess.run([ngspice, "-b", "sweep.cir"], cwd=run_dir, env=env,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed ({result.returncode}), see {run_dir / 'sweep.log'}")

    grid = vgs_grid(vgs)
    tables = {}
    for index, drain in enumerate(vds):
        path = run_dir / f"vds{index}.txt"
        tables[drain] = to_table(read_wrdata(path, device), grid, path)
    return tables


def write_table(path, table):
    path = Path(path)
    lines = [",".join(COLUMNS)]
    for index in range(len(table["vgs"])):
        cells = [f"{table['vgs'][index]:.3f}"]
        cells += [f"{table[name][index]:.6e}" for name in COLUMNS[1:]]
        lines.append(",".join(cells))
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def build(corners, out, run_root=None):
    out = Path(out)
    run_root = Path(run_root) if run_root else out / "run"
    out.mkdir(parents=True, exist_ok=True)
    cases = [(device, l, corner) for corner in corners
             for device, lengths in LENGTHS.items() for l in lengths]

    def job(case):
        device, l, corner = case
        tables = sweep(device, l, corner, run_root / f"{device}_{l:g}_{corner}")
        paths = []
        for drain, table in tables.items():
            path = out / table_name(device, l, corner, drain)
            write_table(path, table)
            paths.append(path)
        return paths

    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        results = list(pool.map(job, cases))
    return [path for paths in results for path in paths]


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables for sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="corner to sweep, repeatable (default: all)")
    parser.add_argument("--out", type=Path, default=TABLES, help="table folder")
    parser.add_argument("--run", type=Path, help="run folder for decks and logs (default: OUT/run)")
    args = parser.parse_args(argv)

    try:
        paths = build(args.corner or list(CORNERS), args.out, args.run)
    except (SweepError, subprocess.TimeoutExpired) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"gmid: wrote {len(paths)} tables to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
