import math
import os
import re
import shlex
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "hibquad.toml"
STANDIN = ROOT / "tests" / "cases" / "standin.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
VDD = 1.2
BOLTZMANN = 1.380649e-23

# CLOSED-FORM ANSWERS OF THE STAND-IN
F0 = 10e6
Q = 1 / math.sqrt(2)
H0 = 1.4


def response(frequency):
    ratio = frequency / F0
    return H0 / math.sqrt((1 - ratio**2) ** 2 + (ratio / Q) ** 2)


def benches():
    with open(CONFIG, "rb") as handle:
        return {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}


def simulate(name, tmp_path, standin=STANDIN):
    """Runs one locked bench deck on a stand-in, laid out as signoff lays it out."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    bench = benches()[name]
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "ip").mkdir()
    (tmp_path / "benches").mkdir()
    shutil.copy(standin, tmp_path / "ip" / "hibquad.sp")
    shutil.copy(ROOT / "benches" / "fixture.sp", tmp_path / "benches" / "fixture.sp")

    lines = (ROOT / bench["deck"]).read_text().splitlines()
    deck = [lines[0], f".param vdd={VDD}", ".temp 27", ".option method=gear reltol=1e-4", *lines[1:]]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, HOME=str(tmp_path)))
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout) if "(" not in key}
    return result.returncode, result.stdout + result.stderr, figures


def run_bench(name, tmp_path):
    """Runs a bench deck and its post step on the stand-in, and fails on any simulator error."""
    bench = benches()[name]
    code, log, figures = simulate(name, tmp_path)
    assert code == 0 and not re.search(r"rror|failed", log), log[-3000:]

    if "post" in bench:
        command = [word.replace("$SIGNOFF_DIR", str(tmp_path)) for word in shlex.split(bench["post"])]
        post = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
        assert post.returncode == 0, post.stderr
        figures.update((key, float(value)) for key, value in FIGURE.findall(post.stdout))
    return figures


def test_ac_finds_the_cutoff_and_gain(tmp_path):
    figures = run_bench("ac", tmp_path)
    for code in range(16):
        assert figures[f"fc{code}_mhz"] == pytest.approx(F0 / 1e6, rel=0.01)
    assert figures["fc_ratio"] == pytest.approx(1.0, rel=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(H0), abs=0.02)
    assert abs(figures["peak_db"]) < 0.05


def test_thd_sees_the_full_scale_input(tmp_path):
    figures = run_bench("thd", tmp_path)
    assert figures["fund_ua"] == pytest.approx(12 * response(1e6), rel=0.005)
    assert figures["thd_dbc"] < -60


def test_noise_reads_the_known_output_noise(tmp_path):
    figures = run_bench("noise", tmp_path)
    density = 0.25**2 * 4 * BOLTZMANN * 300.15 * (3e3 + 1e3)
    input_rms = math.sqrt(density * (100e6 - 10e3)) / H0
    expected = 20 * math.log10(192e-6 / math.sqrt(2) / input_rms)
    assert figures["dr_db"] == pytest.approx(expected, abs=0.1)
    assert figures["dr_strict_db"] == pytest.approx(expected - 20 * math.log10(2), abs=0.1)


def test_noise_groups_follow_the_nets_of_the_stand_in(tmp_path):
    figures = run_bench("noise", tmp_path)
    assert figures["noise_a2_pct"] == pytest.approx(75, abs=0.5)
    assert figures["noise_bias_pct"] == pytest.approx(25, abs=0.5)
    assert figures["noise_a1_pct"] < 0.1 and figures["noise_out_pct"] < 0.1
    assert figures["noise_bench_pct"] < 0.5


def test_power_and_power_down_current(tmp_path):
    assert run_bench("power", tmp_path / "power")["p_mw"] == pytest.approx(1e3 * VDD * VDD * 1e-3, rel=0.005)
    assert run_bench("pdown", tmp_path / "pdown")["i_pd_ua"] == pytest.approx(2 * VDD, rel=0.005)


def test_wakeup_expects_the_right_sign(tmp_path):
    figures = run_bench("wakeup", tmp_path)
    assert figures["final_ua"] == pytest.approx(12 * H0, rel=0.005)
    assert figures["t_wake_ns"] < 200


def test_lowpass_gains_at_both_tones(tmp_path):
    figures = run_bench("lowpass", tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(response(1e6)), abs=0.02)
    assert figures["gain2_db"] == pytest.approx(20 * math.log10(response(200e6)), abs=0.1)
    assert figures["reject_db"] == pytest.approx(figures["gain_db"] - figures["gain2_db"], abs=1e-3)


def test_step_overshoot_of_a_butterworth_loop(tmp_path):
    figures = run_bench("step", tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * Q / math.sqrt(1 - Q**2)), abs=0.2)


def test_ac_prints_no_cutoff_for_a_dead_output(tmp_path):
    dead = tmp_path / "dead.sp"
    dead.write_text(STANDIN.read_text().replace("y 0 0.7", "y 0 0").replace("y 0 -0.7", "y 0 0"))
    code, log, figures = simulate("ac", tmp_path / "run", standin=dead)
    assert re.search(r"rror|failed", log)
    assert all(value <= 0 for key, value in figures.items() if key.startswith("fc"))
