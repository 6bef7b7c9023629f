import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from records import FIGURE

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "compliance.py"


def write_sweep(path, levels, gains):
    path.write_text("".join(f"{level:.6g}  {gain:.6g}\n" for level, gain in zip(levels, gains)))
    return path


def run(path, supply=1.2, band=None):
    options = ["--supply", str(supply)] + (["--band", str(band)] if band else [])
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (FIGURE.match(line).groups() for line in result.stdout.splitlines())}


def parabola(levels, top, centre, curvature):
    return top - curvature * (levels - centre) ** 2


def test_edges_of_a_known_parabola(tmp_path):
    # 2 dB at 0.6 V, falling by 8 dB/V^2: 0.5 dB down at 0.6 -+ 0.25 V
    levels = np.arange(0.1, 1.1001, 0.005)
    found = figures(run(write_sweep(tmp_path / "sweep.dat", levels, parabola(levels, 2.0, 0.6, 8.0))))
    assert found["gain_ref_db"] == pytest.approx(2.0, abs=1e-4)
    assert found["vout_low_v"] == pytest.approx(0.35, abs=2e-4)
    assert found["vout_high_v"] == pytest.approx(0.85, abs=2e-4)
    assert found["low_at_sweep_end"] == 0 and found["high_at_sweep_end"] == 0


def test_the_band_and_the_reference_are_used(tmp_path):
    levels = np.arange(0.1, 1.1001, 0.005)
    sweep = write_sweep(tmp_path / "sweep.dat", levels, parabola(levels, 2.0, 0.6, 8.0))
    # a 2 dB band doubles the half-width to 0.5 V
    assert figures(run(sweep, band=2.0))["vout_low_v"] == pytest.approx(0.1, abs=1e-6)
    # a reference at 0.5 V (1.0 V supply) sits 0.08 dB down the slope, so the edges move apart unequally
    shifted = figures(run(sweep, supply=1.0))
    assert shifted["gain_ref_db"] == pytest.approx(2.0 - 8.0 * 0.01, abs=1e-3)
    assert shifted["vout_high_v"] - 0.6 > 0.6 - shifted["vout_low_v"]


@pytest.mark.parametrize("flip", [False, True])
def test_one_side_reaching_the_sweep_end(tmp_path, flip):
    # gain flat on one side and falling fast on the other, in both orders
    levels = np.arange(0.1, 1.1001, 0.01)
    distance = (levels - 0.6) * (-1 if flip else 1)
    gains = 2.0 - 4.0 * np.clip(distance, 0, None)
    found = figures(run(write_sweep(tmp_path / "sweep.dat", levels, gains)))
    if flip:
        assert found["vout_low_v"] == pytest.approx(0.475, abs=1e-6) and found["low_at_sweep_end"] == 0
        assert found["vout_high_v"] == pytest.approx(1.1, abs=1e-6) and found["high_at_sweep_end"] == 1
    else:
        assert found["vout_low_v"] == pytest.approx(0.1, abs=1e-6) and found["low_at_sweep_end"] == 1
        assert found["vout_high_v"] == pytest.approx(0.725, abs=1e-6) and found["high_at_sweep_end"] == 0


@pytest.mark.parametrize("text, message", [
    ("", "0 steps"),
    ("0.1 1\n0.2 1\n", "2 steps"),
    ("0.1 1\n0.2 1 3\n0.3 1\n", ":2: 3 fields"),
    ("0.1 1\n0.2 x\n0.3 1\n", ":2:"),
    ("0.1 1\n0.2 nan\n0.3 1\n", "not finite"),
    ("0.3 1\n0.2 1\n0.1 1\n", "does not rise"),
    ("0.1 1\n0.2 1\n0.3 1\n", "outside the sweep"),
])
def test_garbled_sweeps_fail(tmp_path, text, message):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    result = run(path)
    assert result.returncode == 1 and result.stdout == ""
    assert message in result.stderr


def test_a_missing_sweep_fails(tmp_path):
    result = run(tmp_path / "absent.dat")
    assert result.returncode == 1 and "no such file" in result.stderr
