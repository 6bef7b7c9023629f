import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from records import jittered_grid, figures_of

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "lowpass.py"
IN1 = 100e-6
IN2 = 25e-6
GAIN1 = 1.3
GAIN2 = 0.02


def two_tone_record(path, f1=1e6, f2=200e6, stop=3e-6):
    time = jittered_grid(stop, 40e-12, 11)
    value = (
        -4e-6
        + GAIN1 * IN1 * np.sin(2 * np.pi * f1 * time + 0.2)
        + GAIN2 * IN2 * np.cos(2 * np.pi * f2 * time - 1.1)
    )

    # start-up junk that the settle time must exclude
    value += np.where(time < 0.9e-6, 30e-6 * np.sin(2 * np.pi * 7.7e6 * time), 0.0)
    np.savetxt(path, np.column_stack((time, value)), fmt=" %.8e  %.8e ")
    return path


def run_lowpass(path, f1, f2, in1, in2):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--f1", f1, "--f2", f2, "--in1", str(in1), "--in2", str(in2)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


GAIN1_DB = 20 * math.log10(GAIN1)
GAIN2_DB = 20 * math.log10(GAIN2)


def test_two_tone_gains(tmp_path):
    figures = figures_of(run_lowpass(two_tone_record(tmp_path / "tones.txt"), "1e6", "200e6", IN1, IN2))
    assert figures["gain_db"] == pytest.approx(GAIN1_DB, abs=0.01)
    assert figures["gain2_db"] == pytest.approx(GAIN2_DB, abs=0.01)
    assert figures["reject_db"] == pytest.approx(GAIN1_DB - GAIN2_DB, abs=0.02)


def test_swapped_tones_flip_rejection(tmp_path):
    path = two_tone_record(tmp_path / "tones.txt")
    forward = figures_of(run_lowpass(path, "1e6", "200e6", IN1, IN2))
    swapped = figures_of(run_lowpass(path, "200e6", "1e6", IN2, IN1))
    assert forward["reject_db"] > 30
    assert swapped["reject_db"] == pytest.approx(-forward["reject_db"], abs=1e-3)
    assert swapped["gain_db"] == pytest.approx(forward["gain2_db"], abs=1e-3)


def test_tones_with_a_lower_common_frequency(tmp_path):
    path = two_tone_record(tmp_path / "tones.txt", f1=1.5e6)
    figures = figures_of(run_lowpass(path, "1.5e6", "200e6", IN1, IN2))
    assert figures["gain_db"] == pytest.approx(GAIN1_DB, abs=0.01)
    assert figures["gain2_db"] == pytest.approx(GAIN2_DB, abs=0.01)


@pytest.mark.parametrize("f1, f2", [("1e6", "1.0001e6"), ("1e6", "1e6")])
def test_window_cannot_hold_both_tones(tmp_path, f1, f2):
    result = run_lowpass(two_tone_record(tmp_path / "tones.txt"), f1, f2, IN1, IN2)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_missing_tone(tmp_path):
    path = tmp_path / "zero.txt"
    time = np.linspace(0, 3e-6, 3001)
    np.savetxt(path, np.column_stack((time, np.zeros(time.size))), fmt=" %.8e  %.8e ")
    result = run_lowpass(path, "1e6", "200e6", IN1, IN2)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "undefined" in result.stderr
