import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from records import jittered_grid, figures_of

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "wakeup.py"
RELEASE = 100e-9
TAU = 100e-9
FINAL = 120e-6


def write_record(path, function, stop=5e-6):
    time = jittered_grid(stop, 1e-9, 7)
    np.savetxt(path, np.column_stack((time, function(time))), fmt=" %.8e  %.8e ")
    return path


def exponential(start, final):
    def function(time):
        elapsed = np.clip(time - RELEASE, 0, None)
        return final + (start - final) * np.exp(-elapsed / TAU)
    return function


def run_wakeup(path, expect, *options):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--release", str(RELEASE), "--expect", str(expect), *options],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


RUN_AFTER_RELEASE_NS = (5e-6 - RELEASE) * 1e9


def assert_not_awake(result, message):
    assert figures_of(result)["t_wake_ns"] == pytest.approx(RUN_AFTER_RELEASE_NS)
    assert message in result.stderr


def assert_failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


ONE_PERCENT_NS = TAU * math.log(100) * 1e9


@pytest.mark.parametrize("start, final", [
    (0.0, FINAL),  # rising
    (0.0, -FINAL),  # falling to a negative current
    (2 * FINAL, FINAL),  # falling from above
])
def test_exponential_settle(tmp_path, start, final):
    path = write_record(tmp_path / "settle.txt", exponential(start, final))
    figures = figures_of(run_wakeup(path, final))
    assert figures["t_wake_ns"] == pytest.approx(ONE_PERCENT_NS, rel=0.01)
    assert figures["final_ua"] == pytest.approx(final * 1e6, rel=1e-6)


def test_band_option(tmp_path):
    path = write_record(tmp_path / "settle.txt", exponential(0.0, FINAL))
    figures = figures_of(run_wakeup(path, FINAL, "--band", "0.001"))
    assert figures["t_wake_ns"] == pytest.approx(TAU * math.log(1000) * 1e9, rel=0.01)


def test_final_within_tolerance_is_accepted(tmp_path):
    path = write_record(tmp_path / "high.txt", exponential(0.0, 1.1 * FINAL))
    figures = figures_of(run_wakeup(path, FINAL))
    assert figures["t_wake_ns"] == pytest.approx(ONE_PERCENT_NS, rel=0.01)


def test_never_leaves_band(tmp_path):
    path = write_record(tmp_path / "steady.txt", lambda time: np.full(time.size, FINAL))
    assert figures_of(run_wakeup(path, FINAL))["t_wake_ns"] == 0


def test_dead_output(tmp_path):
    path = write_record(tmp_path / "dead.txt", lambda time: np.zeros(time.size))
    assert_not_awake(run_wakeup(path, FINAL), "dead or wrong")


def test_double_output(tmp_path):
    path = write_record(tmp_path / "double.txt", exponential(0.0, 2 * FINAL))
    assert_not_awake(run_wakeup(path, FINAL), "dead or wrong")


def test_wrong_sign(tmp_path):
    path = write_record(tmp_path / "inverted.txt", exponential(0.0, -FINAL))
    assert_not_awake(run_wakeup(path, FINAL), "dead or wrong")


def test_still_moving_at_the_end(tmp_path):
    # a ramp of 6 % across the final window ends 3 % above its mean
    ramp = lambda time: FINAL * (1 + 0.06 * (time - 4.75e-6) / 0.5e-6)  # noqa: E731
    path = write_record(tmp_path / "ramp.txt", ramp)
    assert_not_awake(run_wakeup(path, FINAL), "still outside")


def test_release_after_final_window(tmp_path):
    path = write_record(tmp_path / "late.txt", exponential(0.0, FINAL), stop=0.55e-6)
    assert_failed(run_wakeup(path, FINAL), "final window")
