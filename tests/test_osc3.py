import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "hibquad3"))
import osc  # noqa: E402

BIAS = 140e-6
FREQUENCY = 37.5e6
M = 0.13
TAU = 80e-9


def run(frequency=FREQUENCY, m=M, tau=TAU, stop=1e-6, sign=1.0, step=0.1e-9):
    """A kicked oscillation with a known period, amplitude and envelope."""
    time = np.arange(0, stop, step)
    envelope = np.where(time > osc.KICK_START, 1 - np.exp(-(time - osc.KICK_START) / tau), 0.0)
    phase = np.sin(2 * math.pi * frequency * (time - osc.KICK_START))
    vd = 0.02 * envelope * phase
    state = sign * m * BIAS * envelope * phase
    return time, vd, BIAS + state, BIAS - state


def test_known_oscillation_gives_back_its_frequency_amplitude_and_start_up():
    found = osc.measure(*run(), bias=BIAS)
    assert found["fosc_hz"] == pytest.approx(FREQUENCY, rel=1e-4)
    assert found["m"] == pytest.approx(M, rel=0.01)
    # the envelope enters 10% of its final value at tau ln 10, read at the next cycle's edge
    assert found["startup_s"] == pytest.approx(TAU * math.log(10), abs=1.2 / FREQUENCY)


def test_twice_the_bias_halves_m():
    found = osc.measure(*run(), bias=2 * BIAS)
    assert found["m"] == pytest.approx(M / 2, rel=0.01)


def test_swapped_tap_currents_fail():
    with pytest.raises(osc.OscError, match="wrong sign"):
        osc.measure(*run(sign=-1.0), bias=BIAS)


def test_a_dying_or_unsettled_oscillation_fails():
    time, vd, tap_p, tap_n = run()
    decay = np.exp(-time / 50e-9)
    with pytest.raises(osc.OscError):
        osc.measure(time, vd * decay, BIAS + (tap_p - BIAS) * decay, BIAS + (tap_n - BIAS) * decay, bias=BIAS)
    with pytest.raises(osc.OscError, match="not settled"):
        osc.measure(*run(tau=2e-6), bias=BIAS)
    with pytest.raises(osc.OscError, match="no oscillation"):
        osc.measure(time, np.zeros_like(time) + 1e-6, tap_p * 0 + BIAS, tap_n * 0 + BIAS, bias=BIAS)


def test_the_wrdata_file_is_read_and_a_garbled_one_fails(tmp_path):
    time, vd, tap_p, tap_n = run()
    header = "time " + " ".join(osc.COLUMNS)
    rows = [f"{t:.12g} {v:.12g} {p:.12g} {n:.12g} 0 0" for t, v, p, n in zip(time, vd, tap_p, tap_n)]
    good = tmp_path / "osc.dat"
    good.write_text(header + "\n" + "\n".join(rows) + "\n")
    found = osc.measure(*osc.read_run(good), bias=BIAS)
    assert found["fosc_hz"] == pytest.approx(FREQUENCY, rel=1e-4)

    garbled = tmp_path / "garbled.dat"
    garbled.write_text(header + "\n" + "\n".join(rows[:50] + ["1e-9 x 1 1 0 0"] + rows[50:]) + "\n")
    with pytest.raises(osc.OscError, match="garbled.dat:52"):
        osc.read_run(garbled)

    columns = tmp_path / "columns.dat"
    columns.write_text("time vd tap_p osc_v kick_v\n" + "\n".join(rows) + "\n")
    with pytest.raises(osc.OscError, match="not the columns"):
        osc.read_run(columns)
    with pytest.raises(OSError):
        osc.read_run(tmp_path / "missing.dat")


def test_the_bench_without_signoff_fails():
    with pytest.MonkeyPatch.context() as patch:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            patch.delenv(name, raising=False)
        assert osc.main([]) == 1
