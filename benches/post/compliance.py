#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np


class ComplianceError(Exception):
    """A sweep that cannot be measured."""


def read_sweep(path):
    """Pin level and gain in dB of every step, in rising level."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise ComplianceError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise ComplianceError(f"{path}: cannot read: {error}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ComplianceError(f"{path}:{number}: {len(fields)} fields, expected level and gain")
        try:
            level, gain = (float(field) for field in fields)
        except ValueError:
            raise ComplianceError(f"{path}:{number}: {line.strip()[:40]!r} is not two numbers") from None
        if not (math.isfinite(level) and math.isfinite(gain)):
            raise ComplianceError(f"{path}:{number}: not finite")
        rows.append((level, gain))
    if len(rows) < 3:
        raise ComplianceError(f"{path}: {len(rows)} steps, at least 3 needed")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ComplianceError(f"{path}: the pin level does not rise from step to step")
    return data[:, 0], data[:, 1]


def edge(levels, excess, start, direction):
    """The level where the excess over the band first crosses zero, walking from start, by
    linear interpolation, or None when the band holds to the end of the sweep."""
    index = start
    while 0 <= index + direction < len(levels):
        after = index + direction
        if excess[after] > 0:
            fraction = -excess[index] / (excess[after] - excess[index])
            return levels[index] + fraction * (levels[after] - levels[index])
        index = after
    return None


def measure(levels, gains, reference_level, band_db):
    if not levels[0] <= reference_level <= levels[-1]:
        raise ComplianceError(f"the reference level {reference_level:g} V is outside the sweep "
                              f"({levels[0]:g} to {levels[-1]:g} V)")
    reference = float(np.interp(reference_level, levels, gains))
    excess = np.abs(gains - reference) - band_db

    # the step nearest the reference, which must itself lie in the band
    start = int(np.argmin(np.abs(levels - reference_level)))
    if excess[start] > 0:
        raise ComplianceError(f"the gain at {levels[start]:g} V is outside the band about the reference")
    low, high = edge(levels, excess, start, -1), edge(levels, excess, start, +1)
    return {
        "gain_ref_db": reference,
        "vout_low_v": levels[0] if low is None else low,
        "vout_high_v": levels[-1] if high is None else high,
        "low_at_sweep_end": int(low is None),
        "high_at_sweep_end": int(high is None),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="output level range over which the gain holds within a band")
    parser.add_argument("file", help="pin level and gain in dB, one step a line")
    parser.add_argument("--supply", type=float, required=True, help="vdd in V; the reference level is half of it")
    parser.add_argument("--band", type=float, default=0.5, help="allowed gain change in dB")
    args = parser.parse_args(argv)
    try:
        if args.band <= 0:
            raise ComplianceError("the band must be positive")
        figures = measure(*read_sweep(args.file), args.supply / 2, args.band)
    except ComplianceError as error:
        print(f"compliance.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
