#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

# benches/post goes first, because the standard library has its own wave module
sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave  # noqa: E402

HARMONICS = range(2, 10)


def measure(args):
    record = wave.read_record(args.file)
    start, stop, cycles = wave.last_cycles(record, 1 / args.freq, args.settle)
    if cycles < args.cycles:
        raise wave.WaveError(
            f"{args.file}: {cycles} whole cycles of {args.freq:g} Hz after {args.settle:g} s, "
            f"need {args.cycles}"
        )

    samples = wave.resample(record, start, stop, wave.grid_size(record, start, stop, cycles))
    fundamental = wave.tone_amplitude(samples, cycles)
    harmonics = [wave.tone_amplitude(samples, order * cycles) for order in HARMONICS]

    # a tone lost in rounding of the DC level is no fundamental
    if fundamental == 0 or fundamental < 1e-9 * abs(samples).max():
        raise wave.WaveError(f"{args.file}: no fundamental at {args.freq:g} Hz")
    distortion = math.sqrt(sum(amplitude * amplitude for amplitude in harmonics))
    if distortion == 0:
        raise wave.WaveError(f"{args.file}: harmonics are exactly zero, THD is undefined")

    # HD2 and HD3 apart, and the DC level under the tone, for the offset analysis
    return {
        "thd_dbc": 20 * math.log10(distortion / fundamental),
        "fund_ua": fundamental * 1e6,
        "hd2_dbc": level_dbc(harmonics[0], fundamental),
        "hd3_dbc": level_dbc(harmonics[1], fundamental),
        "dc_ua": samples.mean() * 1e6,
    }


def level_dbc(amplitude, fundamental):
    # a harmonic at exactly zero is printed at a floor instead of -inf
    return 20 * math.log10(max(amplitude / fundamental, 1e-15))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thd.py", description="THD of harmonics 2 to 9 in dBc")
    parser.add_argument("file", help="wrdata record, time and value")
    parser.add_argument("--freq", type=wave.positive, required=True, help="fundamental in Hz")
    parser.add_argument("--settle", type=wave.nonnegative, default=1e-6, help="ignore time before this, s")
    parser.add_argument("--cycles", type=wave.positive_count, default=3, help="fewest whole cycles")
    return wave.run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
