#!/usr/bin/env python3
"""Oscillation of hibquad3's biquad in calibration mode against its w0, at a few codes."""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import bench, blocks, hibquad  # noqa: E402

DESIGN = bench.DESIGNS["hibquad3"]
OSC_DECK = ROOT / "benches/hibquad3/osc.sp"
COLUMNS = ("vd", "tap_p", "tap_n", "osc_v", "kick_v")
KICK_START = 30e-9             # the deck's kick edge
SETTLED_CYCLES = 8             # the final amplitude and period are read over these
SETTLED_SPREAD = 0.02          # their peaks may differ by this much, or the run has not settled
STARTUP_BAND = 0.1

# run length and step a code: about 10 cycles past start-up and 200 points a cycle at code 15
RUNS = {0: ("4u", "0.7n"), 7: ("1.6u", "0.2n"), 15: ("1u", "0.1n")}


class OscError(Exception):
    pass


def crossings(time, signal):
    """Rising zero crossings, linearly interpolated."""
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    return time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def measure(time, vd, tap_p, tap_n, bias, kick_start=KICK_START):
    """f_osc, m and start-up from one run.

    m is the peak of (tap_p - tap_n)/2 over I_B, the state of int1's weight-1 tap. Start-up is
    from the kick to the first cycle after which every cycle's peak is within 10% of the final one.
    """
    if not (len(time) == len(vd) == len(tap_p) == len(tap_n)) or len(time) < 100:
        raise OscError("too few or unequal samples")
    if not np.all(np.isfinite(np.concatenate([time, vd, tap_p, tap_n]))) or np.any(np.diff(time) <= 0):
        raise OscError("samples not finite or time not rising")
    edges = crossings(time, vd)
    edges = edges[edges > kick_start]
    if len(edges) < SETTLED_CYCLES + 3:
        raise OscError(f"{len(edges)} cycles after the kick, no oscillation")
    state = (tap_p - tap_n) / 2 / bias
    if np.dot(state - state.mean(), vd - vd.mean()) <= 0:
        raise OscError("tap current against node voltage has the wrong sign")
    peaks = np.array([np.max(np.abs(state[(time >= a) & (time < b)])) for a, b in zip(edges[:-1], edges[1:])])
    final = peaks[-SETTLED_CYCLES:]
    if final.max() - final.min() > SETTLED_SPREAD * final.mean():
        raise OscError(f"amplitude not settled: last peaks {final.min():.4g} to {final.max():.4g}")
    periods = np.diff(edges[-SETTLED_CYCLES - 1:])
    amplitude = final.mean()
    outside = np.nonzero(np.abs(peaks / amplitude - 1) > STARTUP_BAND)[0]
    settled_from = edges[outside[-1] + 1] if outside.size else edges[0]
    return {"fosc_hz": 1 / periods.mean(), "m": amplitude, "startup_s": settled_from - kick_start}


def read_run(path):
    """time, vd, tap_p and tap_n of the deck's wrdata."""
    lines = Path(path).read_text(encoding="ascii").splitlines()
    if not lines or lines[0].split() != ["time", *COLUMNS]:
        raise OscError(f"{path}: not the columns time {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) + 1:
            raise OscError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        rows.append(values)
    data = np.array(rows)
    return [data[:, index] for index in range(4)]


def w0_over_cutoff(folder, codes):
    """The model's w0 over 2 pi times its cutoff, a code."""
    models = bench.models_per_code(folder, DESIGN, noise=False)
    return {code: models[code].w0 / (2 * math.pi * models[code].cutoff()) for code in codes}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", default="0,7,15", help="codes to run, of " + ",".join(map(str, RUNS)))
    args = parser.parse_args(argv)
    try:
        codes = [int(code) for code in args.codes.split(",")]
        if any(code not in RUNS for code in codes):
            raise OscError(f"codes must be among {sorted(RUNS)}")
        header, netlist, folder = bench.environment()
        folder = Path(folder)
        blocks.run(DESIGN.nodes_deck, folder, header, netlist, {"noise": 0}, cells=DESIGN.cells)
        ratio = w0_over_cutoff(folder, codes)
        cutoffs = blocks.filter_cutoffs(blocks.run(DESIGN.filter_deck, folder, header, netlist, cells=DESIGN.cells))
        runs = {code: folder / f"osc{code}" for code in codes}

        def simulate(code):
            tstop, step = RUNS[code]
            blocks.run(OSC_DECK, runs[code], header, netlist, {"code": code, "tstop": tstop, "step": step},
                       cells=DESIGN.cells)

        # one ngspice a code, three at most
        with ThreadPoolExecutor(max_workers=3) as pool:
            list(pool.map(simulate, codes))
        figures = {}
        for code in codes:
            found = measure(*read_run(runs[code] / "osc.dat"), bias=DESIGN.bias(code))
            w0_hz = cutoffs[code] * ratio[code]
            if not w0_hz > 0:
                raise OscError(f"no cutoff at code {code} from the ac bench")
            figures[code] = dict(found, w0_hz=w0_hz, fc_hz=cutoffs[code])
    except (OscError, blocks.BlockError, hibquad.ModelError, OSError, ValueError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for code, found in figures.items():
        print(f"fosc{code}_mhz = {found['fosc_hz'] / 1e6:.5g}")
        print(f"w0_{code}_mhz = {found['w0_hz'] / 1e6:.5g}")
        print(f"fosc_ratio{code} = {found['fosc_hz'] / found['w0_hz']:.5g}")
        # the ratio that the lock's target count stands for
        print(f"fc_over_fosc{code} = {found['fc_hz'] / found['fosc_hz']:.5g}")
        print(f"m{code} = {found['m']:.4g}")
        print(f"startup{code}_ns = {found['startup_s'] * 1e9:.4g}")
    worst = max(abs(found["fosc_hz"] / found["w0_hz"] - 1) for found in figures.values())
    print(f"fosc_error_pct = {worst * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
