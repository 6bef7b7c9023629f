#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# benches/post goes first, because the standard library has its own wave module
sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave  # noqa: E402

BEFORE_FRACTION = 0.2  # share of the time before the step that sets the initial value
NOISE_RATIO = 10  # smallest step over the RMS ripple of either level


def overshoot(path, args):
    record = wave.read_record(path)
    settled = record.stop - args.window
    if not record.start < args.step < settled:
        raise wave.WaveError(
            f"{path}: record {record.start:g} s to {record.stop:g} s does not hold time before "
            f"the step at {args.step:g} s and a {args.window:g} s final window after it"
        )

    # LEVELS
    before = args.step - BEFORE_FRACTION * (args.step - record.start)
    initial = wave.time_mean(record, before, args.step)
    final = wave.time_mean(record, settled, record.stop)
    ripple = max(
        wave.time_rms(record, before, args.step, initial),
        wave.time_rms(record, settled, record.stop, final),
    )
    size = abs(final - initial)
    if size == 0 or size < NOISE_RATIO * ripple:
        raise wave.WaveError(
            f"{path}: step of {final - initial:.4g} is lost in a ripple of {ripple:.4g} RMS"
        )

    # PEAK BEYOND FINAL
    direction = 1 if final > initial else -1
    after = record.value[record.time >= args.step]
    excursion = float((direction * (after - final)).max())
    return 100 * max(excursion, 0.0) / size


def measure(args):
    # every record must measure, then the worst one is the figure
    return {"overshoot_pct": max(overshoot(path, args) for path in args.files)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="step.py", description="step-response overshoot")
    parser.add_argument("files", nargs="+", help="wrdata records, time and value")
    parser.add_argument("--step", type=wave.positive, required=True, help="step time, s")
    parser.add_argument("--window", type=wave.positive, default=0.5e-6, help="final-value window, s")
    return wave.run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
