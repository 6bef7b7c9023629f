import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from records import FIGURE, jittered_grid

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "step.py"
STEP = 1e-6
OMEGA = 2 * np.pi * 30e6


def second_order(time, damping):
    """Unit step response of a second-order low-pass with the given damping, damping < 1."""
    elapsed = np.clip(time - STEP, 0, None)
    ringing = OMEGA * math.sqrt(1 - damping**2)
    decay = np.exp(-damping * OMEGA * elapsed)
    return 1 - decay * (np.cos(ringing * elapsed) + damping / math.sqrt(1 - damping**2) * np.sin(ringing * elapsed))


def write_record(path, value, time):
    np.savetxt(path, np.column_stack((time, value)), fmt=" %.8e  %.8e ")
    return path


def run_step(*paths, options=()):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, paths), "--step", str(STEP), *options],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def overshoot_of(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and FIGURE.match(lines[0]), result.stdout
    name, value = FIGURE.match(lines[0]).groups()
    assert name == "overshoot_pct"
    return float(value)


def analytic_overshoot_pct(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))


@pytest.mark.parametrize("initial, final", [(10e-6, 60e-6), (40e-6, -10e-6)])
@pytest.mark.parametrize("damping", [0.707, 0.3])
def test_second_order_step(tmp_path, initial, final, damping):
    time = jittered_grid(3e-6, 0.2e-9, 3)
    value = initial + (final - initial) * second_order(time, damping)
    overshoot = overshoot_of(run_step(write_record(tmp_path / "step.txt", value, time)))
    assert overshoot == pytest.approx(analytic_overshoot_pct(damping), abs=0.2)


def test_known_overshoot_for_0707():
    assert analytic_overshoot_pct(0.707) == pytest.approx(4.32, abs=0.01)


@pytest.mark.parametrize("initial, final", [(0.0, 50e-6), (50e-6, 0.0)])
def test_first_order_step_has_no_overshoot(tmp_path, initial, final):
    time = jittered_grid(3e-6, 0.2e-9, 4)
    value = initial + (final - initial) * (1 - np.exp(-np.clip(time - STEP, 0, None) / 20e-9))
    assert overshoot_of(run_step(write_record(tmp_path / "first.txt", value, time))) == 0


def test_small_noise_is_tolerated(tmp_path):
    time = jittered_grid(3e-6, 0.2e-9, 5)
    noise = 0.05e-6 * np.random.default_rng(6).standard_normal(time.size)
    value = 50e-6 * second_order(time, 0.707) + noise
    overshoot = overshoot_of(run_step(write_record(tmp_path / "noisy.txt", value, time)))
    assert overshoot == pytest.approx(analytic_overshoot_pct(0.707), abs=0.5)


def test_step_lost_in_noise(tmp_path):
    time = jittered_grid(3e-6, 0.2e-9, 5)
    noise = 1e-6 * np.random.default_rng(6).standard_normal(time.size)
    value = 0.5e-6 * second_order(time, 0.707) + noise
    result = run_step(write_record(tmp_path / "lost.txt", value, time))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ripple" in result.stderr


def test_flat_record(tmp_path):
    time = jittered_grid(3e-6, 1e-9, 5)
    result = run_step(write_record(tmp_path / "flat.txt", np.full(time.size, 20e-6), time))
    assert result.returncode != 0
    assert result.stdout == ""


def test_step_inside_final_window(tmp_path):
    time = jittered_grid(1.3e-6, 1e-9, 5)
    value = 50e-6 * second_order(time, 0.707)
    result = run_step(write_record(tmp_path / "late.txt", value, time))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "final window" in result.stderr


@pytest.mark.parametrize("order", [(0.3, 0.707), (0.707, 0.3)])
def test_worst_of_two_records(tmp_path, order):
    time = jittered_grid(3e-6, 0.2e-9, 7)
    paths = [write_record(tmp_path / f"record{index}.txt", 50e-6 * second_order(time, damping), time)
             for index, damping in enumerate(order)]
    overshoot = overshoot_of(run_step(*paths))
    assert overshoot == pytest.approx(analytic_overshoot_pct(0.3), abs=0.2)


def test_one_bad_record_of_two_fails(tmp_path):
    time = jittered_grid(3e-6, 0.2e-9, 8)
    good = write_record(tmp_path / "good.txt", 50e-6 * second_order(time, 0.707), time)
    result = run_step(good, tmp_path / "missing.txt")
    assert result.returncode != 0 and result.stdout == ""
