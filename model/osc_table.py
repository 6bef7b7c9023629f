#!/usr/bin/env python3
"""f_osc and the cutoff of hibquad3 at every code and trim, from the model's node runs.

In calibration the relay drives A1 in phase with its voltage, so the biquad oscillates
where A1's admittance is real, with int1's damping tap at 1/7 of its fingers (4 less 3).
That frequency, f_lin, is w0 for ideal integrators and sits 0.5 to 2% under the model's
w0 with its tap poles and losses. f_osc = ratio x f_lin, ratio being the architecture's
0.990 for the relay's harmonics and the comparator's delay.

A trim scales I_u by 1 + 0.02 (trim - 8), and every current of the array with it, so
code c at trim t carries the current of (2.5 + c)(1 + 0.02 (t - 8)) units. Each figure is
read from the model at the 16 codes and interpolated in log-log over those units, the end
segments extended.

With --measured, f_osc comes from the transistors instead: the oscillation bench
(benches/hibquad3/osc.py) prints fc/f_osc at codes 0, 7 and 15 of each corner, and the table
takes f_osc = fc/q with q interpolated linearly over the log of the units between those codes,
the end segments extended. The same runs hold the node runs that the model reads.

A window of n periods of osc/4 counts 4 n f_clk/f_osc, which at lock (fc = f_clk/2) is
8 n fc/f_osc. fc/f_osc is taken midway between its extremes over the best settings for
f_clk of 32 to 52 MHz at every corner, so that the worst corners are equally far off.
"""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench, blocks, hibquad  # noqa: E402

FLOOR = 2.5                      # units of I_u under code 0
TRIM_STEP = 0.02
TRIM_MID = 8
CODES = range(16)
TRIMS = range(16)
RATIO = 0.990                    # f_osc/f_w0, ideal integrators with 0.05/wu of comparator delay
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
F_CLK_RANGE = (32e6, 52e6)
WINDOWS = (4, 10)                # periods of osc/4 in hq_cal's coarse and trim windows
DAMPING_KEPT = 1 / 7             # int1's damping tap in calibration, 4 fingers less 3 of 7
MEASURED_CODES = (0, 7, 15)      # the oscillation bench's codes
MEASURED = re.compile(r"^fc_over_fosc(\d+) = (\S+)\s*$", re.MULTILINE)


class TableError(Exception):
    """A table that cannot be written from the runs given."""


def units(code, trim):
    return (FLOOR + code) * (1 + TRIM_STEP * (trim - TRIM_MID))


def interpolate(per_code, code, trim):
    """per_code[k] at code k, read at (code, trim) by log-log over the units of current."""
    x = np.log([FLOOR + k for k in CODES])
    y = np.log(per_code)
    where = math.log(units(code, trim))
    segment = min(max(int(np.searchsorted(x, where)) - 1, 0), len(x) - 2)
    slope = (y[segment + 1] - y[segment]) / (x[segment + 1] - x[segment])
    return math.exp(y[segment] + slope * (where - x[segment]))


def oscillation(model, damping=DAMPING_KEPT):
    """f_lin in Hz: where A1's admittance is real with int1's damping tap scaled by damping."""
    a1 = model.integrators["a1"]
    taps = dict(a1.taps)
    tap = taps["b"]
    taps["b"] = hibquad.Tap(tap.gm * damping, tap.pole, tap.zero)
    integrators = dict(model.integrators)
    integrators["a1"] = dataclasses.replace(a1, taps=taps)
    calibrating = hibquad.Filter(model.topology, integrators)
    node = model.topology.nodes.index("a1")

    def imaginary(frequency):
        s = 2j * math.pi * np.atleast_1d(frequency)
        matrix, _ = calibrating._system(s)
        drive = np.zeros((len(s), len(model.topology.nodes), 1), dtype=complex)
        drive[:, node, 0] = 1
        return (1 / np.linalg.solve(matrix, drive)[:, node, 0]).imag

    w0 = model.w0 / (2 * math.pi)
    grid = np.linspace(0.5 * w0, 1.5 * w0, 401)
    sign = np.sign(imaginary(grid))
    crossings = np.nonzero((sign[:-1] < 0) & (sign[1:] > 0))[0]
    if not crossings.size:
        raise TableError("A1's admittance is nowhere real within half of w0")
    low, high = grid[crossings[0]], grid[crossings[0] + 1]
    for _ in range(50):
        middle = (low + high) / 2
        if imaginary(middle)[0] < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def corner_codes(folder):
    """f_w0, f_lin and fc in Hz at the 16 codes, from one corner's node runs."""
    folder = Path(folder)
    deck = folder / "nodes.sp"
    if not deck.is_file():
        raise TableError(f"{deck}: no such file")
    try:
        models = bench.models_per_code(folder, bench.DESIGNS["hibquad3"], deck, noise=False)
        f_w0 = [models[code].w0 / (2 * math.pi) for code in CODES]
        f_lin = [oscillation(models[code]) for code in CODES]
        fc = [models[code].cutoff() for code in CODES]
    except (blocks.BlockError, hibquad.ModelError, TableError) as error:
        raise TableError(f"{folder}: {error}") from error
    for name, values in (("f_w0", f_w0), ("f_lin", f_lin), ("fc", fc)):
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise TableError(f"{folder}: {name} is not a positive number at every code")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise TableError(f"{folder}: {name} does not rise with the code")
    return f_w0, f_lin, fc


def measured_ratios(folder):
    """fc/f_osc at MEASURED_CODES from one corner's oscillation bench (its command.log)."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise TableError(f"{log}: no such file")
    found = {int(code): value for code, value in MEASURED.findall(log.read_text(encoding="ascii", errors="replace"))}
    ratios = []
    for code in MEASURED_CODES:
        try:
            value = float(found[code])
        except (KeyError, ValueError):
            raise TableError(f"{log}: no number fc_over_fosc{code}") from None
        if not 0.5 < value < 1.5:
            raise TableError(f"{log}: fc_over_fosc{code} = {value} is not near 1")
        ratios.append(value)
    return ratios


def measured_q(ratios, code, trim):
    """fc/f_osc at (code, trim), linear in the log of the units between the measured codes."""
    x = [math.log(FLOOR + code_) for code_ in MEASURED_CODES]
    where = math.log(units(code, trim))
    segment = 0 if where < x[1] else 1
    slope = (ratios[segment + 1] - ratios[segment]) / (x[segment + 1] - x[segment])
    return ratios[segment] + slope * (where - x[segment])


def table(per_corner, ratio=RATIO, measured=None):
    """Rows (corner, code, trim, f_w0, f_lin, f_osc, fc).

    f_osc is ratio x f_lin, or with measured (fc/f_osc at MEASURED_CODES per corner) fc/q.
    """
    rows = []
    for corner, (f_w0, f_lin, fc) in per_corner.items():
        for code in CODES:
            for trim in TRIMS:
                linear = interpolate(f_lin, code, trim)
                cutoff = interpolate(fc, code, trim)
                oscillation_hz = ratio * linear if measured is None else cutoff / measured_q(measured[corner], code, trim)
                rows.append((corner, code, trim, interpolate(f_w0, code, trim), linear, oscillation_hz, cutoff))
    return rows


def best(rows, corner, target):
    """The row of one corner whose cutoff is nearest the target."""
    return min((row for row in rows if row[0] == corner), key=lambda row: abs(row[6] / target - 1))


def q_range(rows, f_clk_range=F_CLK_RANGE, step=1e6):
    """fc/f_osc at the best settings for every f_clk of the range at every corner: low, high."""
    qs = []
    for corner in sorted({row[0] for row in rows}):
        for f_clk in np.arange(f_clk_range[0], f_clk_range[1] + step / 2, step):
            row = best(rows, corner, f_clk / 2)
            qs.append(row[6] / row[5])
    return min(qs), max(qs)


def target_count(periods, q):
    """Count of a window of periods of osc/4 at lock: 8 periods fc/f_osc."""
    return 8 * periods * q


def write(path, rows, source, commit, ratio=RATIO, measured=None):
    q_low, q_high = q_range(rows)
    q = (q_low + q_high) / 2
    if measured is None:
        oscillation = f"f_osc = {ratio:.3f} x f_lin"
    else:
        oscillation = "f_osc = fc/q, q = fc/f_osc of the oscillation bench at codes 0, 7 and 15 (" + "; ".join(
            f"{corner} " + " ".join(f"{value:.5f}" for value in values) for corner, values in measured.items()) + ")"
    lines = [
        f"# Written by model/osc_table.py (make osc-table) on {commit} from the hibquad3 model's node runs of `{source}`; do not edit.",
        f"# {oscillation}; a trim scales every current of the array by 1 + {TRIM_STEP} (trim - {TRIM_MID}).",
        f"# fc/f_osc at the best settings for f_clk 32 to 52 MHz: {q_low:.5f} to {q_high:.5f}, midway {q:.5f}.",
    ]
    for periods in WINDOWS:
        count = target_count(periods, q)
        lines.append(f"# window {periods} target_count = {count:.3f} keep_count = {math.floor(count) + 1}"
                     f" pair_sum = {math.floor(2 * count) + 1}")
    lines.append("# corner code trim f_w0_hz f_lin_hz f_osc_hz fc_hz")
    lines += [f"{row[0]} {row[1]} {row[2]} " + " ".join(f"{value:.6e}" for value in row[3:]) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")
    return q


def main(argv=None):
    parser = argparse.ArgumentParser(description="f_osc and cutoff of hibquad3 per code and trim")
    parser.add_argument("--runs", type=Path, required=True, help="the model bench's folder, one subfolder a corner")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--ratio", type=float, default=RATIO, help="f_osc/f_lin")
    parser.add_argument("--measured", action="store_true",
                        help="the runs are the oscillation bench's: f_osc from its fc/f_osc at codes 0, 7 and 15")
    parser.add_argument("--source", help="the command that made the runs, for the first line (default: --runs)")
    parser.add_argument("--commit", default="an unnamed tree", help="the tree that writes the table")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        if not 0.5 < args.ratio < 1.5:
            raise TableError(f"ratio {args.ratio} is not near 1")
        corners = args.corners.split(",")
        per_corner = {corner: corner_codes(args.runs / corner) for corner in corners}
        measured = {corner: measured_ratios(args.runs / corner) for corner in corners} if args.measured else None
        rows = table(per_corner, args.ratio, measured)
        q = write(args.out, rows, args.source or str(args.runs), args.commit, args.ratio, measured)
    except (TableError, OSError) as error:
        print(f"osc_table: {error}", file=sys.stderr)
        return 1
    for corner, (f_w0, f_lin, fc) in per_corner.items():
        ratios = [high / low for high, low in zip(fc, f_lin)]
        print(f"{corner}: fc {fc[0] / 1e6:.3f} to {fc[-1] / 1e6:.3f} MHz, fc/f_lin {min(ratios):.4f} to {max(ratios):.4f}")
    for periods in WINDOWS:
        print(f"window {periods}: target_count = {target_count(periods, q):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
