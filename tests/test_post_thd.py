import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "thd.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FREQUENCY = 1e6
AMPLITUDE = 100e-6


def jittered_grid(stop, step, seed):
    """ngspice-like time points: uneven steps and a few repeated points."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    time = np.append(time, stop)
    repeats = generator.choice(time.size - 1, 20, replace=False)
    return np.sort(np.concatenate((time, time[repeats])))


def sine_record(path, harmonics, stop=5e-6, seed=1, offset=3e-6):
    time = jittered_grid(stop, 1e-9, seed)
    phase = 2 * np.pi * FREQUENCY * time
    value = offset + AMPLITUDE * np.sin(phase + 0.3)
    for order, level_dbc in harmonics.items():
        value += AMPLITUDE * 10 ** (level_dbc / 20) * np.sin(order * phase + 0.7 * order)

    # start-up junk that the settle time must exclude
    value += np.where(time < 0.9e-6, 40e-6 * np.sin(2 * np.pi * 3.3e6 * time), 0.0)
    np.savetxt(path, np.column_stack((time, value)), fmt=" %.8e  %.8e ")
    return path


def measure(path, *options):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--freq", "1e6", *options],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), result.stdout
    return {name: float(value) for name, value in (FIGURE.match(line).groups() for line in lines)}


def test_second_and_third_harmonic(tmp_path):
    figures = measure(sine_record(tmp_path / "h23.txt", {2: -40, 3: -50}))
    expected = 10 * math.log10(1e-4 + 1e-5)
    assert expected == pytest.approx(-39.586, abs=1e-3)

    # a harmonic off by a factor of 2 moves THD by several dB, far outside this
    assert figures["thd_dbc"] == pytest.approx(expected, abs=0.02)
    assert figures["fund_ua"] == pytest.approx(AMPLITUDE * 1e6, rel=1e-4)
    assert figures["hd2_dbc"] == pytest.approx(-40, abs=0.02)
    assert figures["hd3_dbc"] == pytest.approx(-50, abs=0.02)
    assert figures["dc_ua"] == pytest.approx(3.0, abs=0.01)


def test_harmonics_in_the_other_order(tmp_path):
    figures = measure(sine_record(tmp_path / "h32.txt", {2: -50, 3: -40}, offset=-7e-6))
    assert figures["hd2_dbc"] == pytest.approx(-50, abs=0.02)
    assert figures["hd3_dbc"] == pytest.approx(-40, abs=0.02)
    assert figures["dc_ua"] == pytest.approx(-7.0, abs=0.01)


def test_pure_sine(tmp_path):
    figures = measure(sine_record(tmp_path / "pure.txt", {}))
    assert figures["thd_dbc"] < -90
    assert figures["fund_ua"] == pytest.approx(100.0, rel=1e-4)


def test_harmonic_range_is_two_to_nine(tmp_path):
    ninth = measure(sine_record(tmp_path / "h9.txt", {9: -40}))
    tenth = measure(sine_record(tmp_path / "h10.txt", {10: -40}))
    assert ninth["thd_dbc"] == pytest.approx(-40.0, abs=0.02)
    assert tenth["thd_dbc"] < -80


def test_later_settle_uses_fewer_cycles(tmp_path):
    path = sine_record(tmp_path / "h2.txt", {2: -40})
    figures = measure(path, "--settle", "2e-6", "--cycles", "3")
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.02)


def test_too_few_cycles_after_settle(tmp_path):
    path = sine_record(tmp_path / "short.txt", {2: -40}, stop=3.5e-6)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--freq", "1e6", "--settle", "1e-6"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "need 3" in result.stderr


def test_flat_record_has_no_fundamental(tmp_path):
    path = tmp_path / "flat.txt"
    time = np.linspace(0, 5e-6, 2001)
    np.savetxt(path, np.column_stack((time, np.full(time.size, 5e-6))), fmt=" %.8e  %.8e ")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--freq", "1e6"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "fundamental" in result.stderr
