import importlib.util
import math
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"


def load_wave():
    # load under its own name, because the standard library has a wave module too
    spec = importlib.util.spec_from_file_location("post_wave", POST / "wave.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wave = load_wave()


def write_record(path, time, value):
    np.savetxt(path, np.column_stack((time, value)), fmt=" %.8e  %.8e ")
    return path


def run_post(script, *args):
    return subprocess.run(
        [sys.executable, str(POST / script), *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


# READER

def test_reader_keeps_last_of_repeated_time(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" 0.0 1.0\n 1e-9 2.0\n 1e-9 3.0\n 2e-9 4.0\n")
    record = wave.read_record(path)
    assert record.time.tolist() == [0.0, 1e-9, 2e-9]
    assert record.value.tolist() == [1.0, 3.0, 4.0]


def test_reader_accepts_vecnames_header(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time            v(outp)-v(outn) \n 0.0 1.0\n 1e-9 2.0\n")
    assert wave.read_record(path).value.tolist() == [1.0, 2.0]


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" 0.0 1.0\n", "too short"),
    (" 0.0 1.0\n 0.0 2.0\n", "too short"),
    (" 0.0 1.0\n 1e-9 2.0x\n 2e-9 3.0\n", ":2:"),
    (" 0.0 1.0\n 1e-9 2.0 5.0\n 2e-9 3.0\n", ":2:"),
    (" 0.0 1.0\n 1e-9\n 2e-9 3.0\n", ":2:"),
    (" 0.0 1.0\n 1e-9 nan\n 2e-9 3.0\n", ":2:"),
    (" 0.0 1.0\n 1e-9 1e999\n 2e-9 3.0\n", ":2:"),
    (" 0.0 1.0\n 2e-9 2.0\n 1e-9 3.0\n", "backwards"),
    (" time v(out)\n", "no data"),
    ("garbage here\n 0.0 1.0\n 1e-9 2.0\n", ":1:"),
])
def test_reader_rejects(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(wave.WaveError, match=message):
        wave.read_record(path)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(wave.WaveError, match="no such file"):
        wave.read_record(tmp_path / "absent.txt")


# MEASUREMENT HELPERS

def test_time_mean_and_rms_are_exact_for_linear_segments(tmp_path):
    path = write_record(tmp_path / "ramp.txt", [0.0, 1.0, 3.0], [0.0, 2.0, 2.0])
    record = wave.read_record(path)
    assert wave.time_mean(record, 0.0, 1.0) == pytest.approx(1.0)
    assert wave.time_mean(record, 0.5, 3.0) == pytest.approx((0.5 * 1.5 + 2 * 2.0) / 2.5)
    assert wave.time_rms(record, 0.0, 1.0, 1.0) == pytest.approx(1 / math.sqrt(3))


def test_tone_amplitude_reads_one_bin():
    count = 256
    phase = 2 * np.pi * np.arange(count) / count
    samples = 0.3 + 2.0 * np.sin(3 * phase + 0.4) + 0.5 * np.cos(7 * phase)
    assert wave.tone_amplitude(samples, 3) == pytest.approx(2.0)
    assert wave.tone_amplitude(samples, 7) == pytest.approx(0.5)
    assert wave.tone_amplitude(samples, 5) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(wave.WaveError):
        wave.tone_amplitude(samples, 128)


def test_frequency_gcd():
    assert wave.frequency_gcd(Fraction("1e6"), Fraction("200e6")) == 1_000_000
    assert wave.frequency_gcd(Fraction("1.5e6"), Fraction("200e6")) == 500_000
    assert wave.frequency_gcd(Fraction("0.25"), Fraction("0.375")) == Fraction(1, 8)


def test_last_cycles_counts_only_after_settle(tmp_path):
    path = write_record(tmp_path / "span.txt", [0.0, 5.3e-6], [0.0, 0.0])
    record = wave.read_record(path)
    start, stop, cycles = wave.last_cycles(record, 1e-6, 1e-6)
    assert cycles == 4
    assert stop == 5.3e-6
    assert start == pytest.approx(1.3e-6)


# EVERY SCRIPT REJECTS A BAD RECORD

SCRIPTS = {
    "thd.py": ["--freq", "1e6"],
    "wakeup.py": ["--release", "1e-7", "--expect", "1e-4"],
    "lowpass.py": ["--f1", "1e6", "--f2", "200e6", "--in1", "1e-4", "--in2", "2.5e-5"],
    "step.py": ["--step", "1e-6"],
}

BAD_RECORDS = {
    "empty": "",
    "garbled": " 0.0 1.0\n 1e-9 1.0\n 2e-9 1.0?\n 3e-9 1.0\n",
    "three_columns": " 0.0 1.0\n 1e-9 1.0 1.0\n 2e-9 1.0\n",
    "nan": " 0.0 1.0\n 1e-9 NaN\n 2e-9 1.0\n",
    "backwards": " 0.0 1.0\n 2e-9 1.0\n 1e-9 1.0\n",
    "single_row": " 0.0 1.0\n",
    "too_short": " 0.0 1.0\n 1e-9 1.0\n 2e-9 1.0\n 3e-9 1.0\n",
}


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


@pytest.mark.parametrize("script", SCRIPTS)
@pytest.mark.parametrize("case", BAD_RECORDS)
def test_script_rejects_bad_record(tmp_path, script, case):
    path = tmp_path / f"{case}.txt"
    path.write_text(BAD_RECORDS[case])
    assert_failed(run_post(script, path, *SCRIPTS[script]))


@pytest.mark.parametrize("script", SCRIPTS)
def test_script_rejects_missing_file(tmp_path, script):
    result = run_post(script, tmp_path / "absent.txt", *SCRIPTS[script])
    assert_failed(result)
    assert "no such file" in result.stderr


@pytest.mark.parametrize("script", SCRIPTS)
def test_script_rejects_missing_option(tmp_path, script):
    path = write_record(tmp_path / "flat.txt", np.linspace(0, 5e-6, 501), np.full(501, 1e-4))
    assert_failed(run_post(script, path))
