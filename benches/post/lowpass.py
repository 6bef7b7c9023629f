#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

# benches/post goes first, because the standard library has its own wave module
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_law  # noqa: E402
import wave  # noqa: E402


def measure(args):
    if args.f1 == args.f2:
        raise wave.WaveError("the two tones must differ")
    try:
        law = bias_law.read(args.bias) if args.bias else None
        inputs = [bias_law.amount(text, law) for text in (args.in1, args.in2)]
    except bias_law.BiasError as error:
        raise wave.WaveError(str(error)) from None
    if min(inputs) <= 0:
        raise wave.WaveError("input amplitudes must be positive")
    record = wave.read_record(args.file)

    # the window holds whole periods of the common frequency, so whole cycles of each tone
    common = wave.frequency_gcd(args.f1, args.f2)
    start, stop, periods = wave.last_cycles(record, float(1 / common), args.settle)
    if periods < 1:
        raise wave.WaveError(
            f"{args.file}: no whole period of {float(common):g} Hz fits after {args.settle:g} s"
        )
    bins = [int(periods * frequency / common) for frequency in (args.f1, args.f2)]

    samples = wave.resample(record, start, stop, wave.grid_size(record, start, stop, max(bins)))
    gains = []
    for bin_index, amplitude_in, name in zip(bins, inputs, ("f1", "f2")):
        amplitude_out = wave.tone_amplitude(samples, bin_index)
        if amplitude_out == 0:
            raise wave.WaveError(f"{args.file}: no output at {name}, gain is undefined")
        gains.append(20 * math.log10(amplitude_out / amplitude_in))

    return {
        "gain_db": gains[0],
        "gain2_db": gains[1],
        "reject_db": gains[0] - gains[1],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lowpass.py", description="two-tone gains and rejection")
    parser.add_argument("file", help="wrdata record, time and value")
    parser.add_argument("--f1", type=wave.positive_exact, required=True, help="passband tone, Hz")
    parser.add_argument("--f2", type=wave.positive_exact, required=True, help="stopband tone, Hz")
    parser.add_argument("--in1", required=True, help="input amplitude at f1, A, or FACTOR*ib15 with --bias")
    parser.add_argument("--in2", required=True, help="input amplitude at f2, A, or FACTOR*ib15 with --bias")
    parser.add_argument("--bias", help="bias file whose ib0 and ib15 the amounts may name")
    parser.add_argument("--settle", type=wave.nonnegative, default=1e-6, help="ignore time before this, s")
    return wave.run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
