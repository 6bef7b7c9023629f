import argparse
import math
import re
import sys
from fractions import Fraction

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
MIN_POINTS_PER_CYCLE = 64
MAX_GRID_POINTS = 1 << 22
CYCLE_SLACK = 1e-6  # fraction of a cycle forgiven to time rounding


class WaveError(Exception):
    """A record or a figure that cannot be measured."""


class Record:
    def __init__(self, path, time, value):
        self.path = path
        self.time = time
        self.value = value

    @property
    def start(self):
        return float(self.time[0])

    @property
    def stop(self):
        return float(self.time[-1])

    def at(self, when):
        return np.interp(when, self.time, self.value)


# READER

def read_record(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: cannot read: {error}") from None

    times = []
    values = []
    rows = []
    first = True
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue

        # wr_vecnames puts a name line first
        if first and fields[0].lower() == "time":
            first = False
            continue
        first = False

        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise WaveError(f"{path}:{number}: expected two numbers, got {line.strip()[:60]!r}")
        times.append(float(fields[0]))
        values.append(float(fields[1]))
        rows.append(number)

    if not times:
        raise WaveError(f"{path}: no data")
    time = np.array(times)
    value = np.array(values)
    for name, column in (("time", time), ("value", value)):
        bad = np.flatnonzero(~np.isfinite(column))
        if bad.size:
            raise WaveError(f"{path}:{rows[bad[0]]}: {name} out of range")

    step = np.diff(time)
    backwards = np.flatnonzero(step < 0)
    if backwards.size:
        raise WaveError(f"{path}:{rows[backwards[0] + 1]}: time goes backwards")

    # ngspice repeats a time point at breakpoints, the later row is the one it continued from
    keep = np.append(step > 0, True)
    time = time[keep]
    value = value[keep]
    if time.size < 2:
        raise WaveError(f"{path}: record too short ({time.size} time point)")
    return Record(path, time, value)


# TIME AVERAGES

def _segment(record, start, stop):
    if not stop > start:
        raise WaveError(f"{record.path}: empty interval {start:g} s to {stop:g} s")
    if start < record.start or stop > record.stop:
        raise WaveError(
            f"{record.path}: interval {start:g} s to {stop:g} s is outside the record "
            f"({record.start:g} s to {record.stop:g} s)"
        )
    inside = (record.time > start) & (record.time < stop)
    time = np.concatenate(([start], record.time[inside], [stop]))
    value = np.concatenate(([record.at(start)], record.value[inside], [record.at(stop)]))
    return time, value


def time_mean(record, start, stop):
    """Mean of the linearly interpolated record over [start, stop]."""
    time, value = _segment(record, start, stop)
    area = np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2)
    return float(area / (stop - start))


def time_rms(record, start, stop, about):
    """RMS deviation from `about` of the linearly interpolated record over [start, stop]."""
    time, value = _segment(record, start, stop)
    left = value[:-1] - about
    right = value[1:] - about
    area = np.sum(np.diff(time) * (left * left + left * right + right * right) / 3)
    return float(math.sqrt(max(area, 0.0) / (stop - start)))


# UNIFORM GRID AND DFT

def last_cycles(record, period, settle):
    """Last whole number of periods that ends at the record end and starts at or after settle."""
    begin = max(settle, record.start)
    if begin >= record.stop:
        return record.stop, record.stop, 0
    cycles = math.floor((record.stop - begin) / period + CYCLE_SLACK)
    return max(record.stop - cycles * period, record.start), record.stop, cycles


def grid_size(record, start, stop, fastest_cycles):
    """Grid points for a window, at least MIN_POINTS_PER_CYCLE of the fastest tone."""
    needed = MIN_POINTS_PER_CYCLE * fastest_cycles
    if needed > MAX_GRID_POINTS:
        raise WaveError(f"window needs {needed} grid points, more than {MAX_GRID_POINTS}")
    available = int(np.count_nonzero((record.time >= start) & (record.time <= stop)))
    return min(max(needed, available), MAX_GRID_POINTS)


def resample(record, start, stop, count):
    """Uniform samples over [start, stop), the end point excluded."""
    return record.at(start + (stop - start) * np.arange(count) / count)


def tone_amplitude(samples, bin_index):
    """Peak amplitude at one DFT bin of samples that hold whole cycles."""
    count = samples.size
    if not 0 < bin_index < count / 2:
        raise WaveError(f"DFT bin {bin_index} is outside 1 to {count // 2 - 1}")

    # reduce k*n modulo the length in integers to keep the phase exact on long grids
    phase = 2 * np.pi * ((bin_index * np.arange(count, dtype=np.int64)) % count) / count
    real = np.dot(samples, np.cos(phase))
    imaginary = np.dot(samples, np.sin(phase))
    return float(2 * math.hypot(real, imaginary) / count)


def frequency_gcd(first, second):
    """Largest frequency of which both Fractions are whole multiples."""
    numerator = math.gcd(first.numerator * second.denominator, second.numerator * first.denominator)
    return Fraction(numerator, first.denominator * second.denominator)


# COMMAND LINE

def positive(text):
    value = _finite(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not positive")
    return value


def nonnegative(text):
    value = _finite(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is negative")
    return value


def nonzero(text):
    value = _finite(text)
    if value == 0:
        raise argparse.ArgumentTypeError(f"{text!r} is zero")
    return value


def positive_exact(text):
    """Positive number kept as an exact Fraction of its decimal text."""
    try:
        value = Fraction(text)
    except (ValueError, ZeroDivisionError):
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not positive")
    return value


def positive_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not positive")
    return value


def _finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not finite")
    return value


def run(parser, measure, argv=None):
    """Parse, measure and print every figure, or print none and return 1."""
    args = parser.parse_args(argv)
    try:
        figures = measure(args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise WaveError(f"{name} is undefined ({value})")
    except WaveError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value + 0.0:.6g}")  # + 0.0 drops a negative zero
    return 0
