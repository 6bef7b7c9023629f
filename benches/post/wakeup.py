#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

# benches/post goes first, because the standard library has its own wave module
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_law  # noqa: E402
import wave  # noqa: E402


class NotAwake(Exception):
    """The output did not reach its right final value within the record."""


def settle_time(record, release, final, half_band):
    """Last time after release that the record is outside final +/- half_band."""
    after = record.time > release
    time = np.concatenate(([release], record.time[after]))
    value = np.concatenate(([record.at(release)], record.value[after]))
    upper = final + half_band
    lower = final - half_band

    outside = np.flatnonzero((value > upper) | (value < lower))
    if not outside.size:
        return release
    last = outside[-1]
    if last == value.size - 1:
        raise NotAwake("output is still outside the band at the end of the record")

    # interpolate the crossing back into the band
    bound = upper if value[last] > upper else lower
    fraction = (bound - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def measure(args):
    args.expect = bias_amount(args.expect, args.bias)
    if args.expect == 0:
        raise wave.WaveError("the expected final current is zero")
    record = wave.read_record(args.file)
    if not record.start <= args.release < record.stop - args.window:
        raise wave.WaveError(
            f"{args.file}: record {record.start:g} s to {record.stop:g} s does not hold the release "
            f"at {args.release:g} s and a {args.window:g} s final window after it"
        )

    final = wave.time_mean(record, record.stop - args.window, record.stop)
    try:
        check_final(final, args)
        wake = settle_time(record, args.release, final, args.band * abs(final))
    except NotAwake as reason:
        # a macro that is not awake by the end of the run gets the whole run as its figure, which fails
        print(f"{parser_name}: {args.file}: {reason}; t_wake_ns is the whole run after release", file=sys.stderr)
        wake = record.stop
    return {
        "t_wake_ns": (wake - args.release) * 1e9,
        "final_ua": final * 1e6,
    }


def check_final(final, args):
    expected = f"expected {args.expect * 1e6:.4g} uA within {args.tol_db:g} dB"
    if final == 0 or (final > 0) != (args.expect > 0):
        raise NotAwake(f"output dead or wrong, final {final * 1e6:.4g} uA, {expected}")
    error_db = 20 * math.log10(final / args.expect)
    if abs(error_db) > args.tol_db:
        raise NotAwake(f"output dead or wrong, final {final * 1e6:.4g} uA is {error_db:+.2f} dB off, {expected}")


parser_name = "wakeup.py"


def bias_amount(text, bias_file):
    try:
        return bias_law.amount(text, bias_law.read(bias_file) if bias_file else None)
    except bias_law.BiasError as error:
        raise wave.WaveError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog=parser_name, description="time from release until settled")
    parser.add_argument("file", help="wrdata record, time and value")
    parser.add_argument("--release", type=wave.nonnegative, required=True, help="power-down release time, s")
    parser.add_argument("--expect", required=True, help="signed final current, A, or FACTOR*ib0 with --bias")
    parser.add_argument("--bias", help="bias file whose ib0 and ib15 the amounts may name")
    parser.add_argument("--tol-db", type=wave.positive, default=1.0, help="allowed final error, dB")
    parser.add_argument("--window", type=wave.positive, default=0.5e-6, help="final-value window, s")
    parser.add_argument("--band", type=wave.positive, default=0.01, help="settling band, relative")
    return wave.run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
