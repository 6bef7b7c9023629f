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
IB0_UA = float(re.search(r"ib0=(\S+)u", (ROOT / "benches" / "bias.sp").read_text()).group(1))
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


def simulate(name, tmp_path, standin=STANDIN, bias=None):
    """Runs one locked bench deck on a stand-in, laid out as signoff lays it out."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    bench = benches()[name]
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "ip").mkdir()
    (tmp_path / "benches").mkdir()
    shutil.copy(standin, tmp_path / "ip" / "hibquad.sp")
    for part in ("fixture.sp", "bias.sp"):
        shutil.copy(ROOT / "benches" / part, tmp_path / "benches" / part)
    if bias is not None:
        (tmp_path / "benches" / "bias.sp").write_text(bias)

    lines = (ROOT / bench["deck"]).read_text().splitlines()
    deck = [lines[0], f".param vdd={VDD}", ".temp 27", ".option method=gear reltol=1e-4", *lines[1:]]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")  # ngspice takes two threads unless told
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, HOME=str(tmp_path)))
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout) if "(" not in key}
    return result.returncode, result.stdout + result.stderr, figures


def run_bench(name, tmp_path, bias=None):
    """Runs a bench deck and its post step on the stand-in, and fails on any simulator error."""
    bench = benches()[name]
    code, log, figures = simulate(name, tmp_path, bias=bias)
    assert code == 0 and not re.search(r"rror|failed", log), log[-3000:]

    if "post" in bench:
        words = [word.replace("$SIGNOFF_DIR", str(tmp_path)) for word in shlex.split(bench["post"])]
        command = [str(tmp_path / word) if word == "benches/bias.sp" else word for word in words]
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
    assert figures["fund_ua"] == pytest.approx(IB0_UA * response(1e6), rel=0.005)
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
    assert figures["final_ua"] == pytest.approx(IB0_UA * H0, rel=0.005)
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


# BIAS LAW
# Every amplitude follows benches/bias.sp. A law of 20 uA at code 0 and 240 uA at code 15 must move
# each bench's input and post step with it, so an amplitude typed into a deck or a post argument fails.
OTHER_LAW = ".param ib0=20u ib15=240u\n"
CURRENT_LITERAL = re.compile(r"(?<![\w.])[-+]?(\d+\.?\d*|\.\d+)(e-\d+|[munpf])(?![\w])", re.I)


def test_amplitudes_follow_the_bias_law(tmp_path):
    assert run_bench("thd", tmp_path / "thd", OTHER_LAW)["fund_ua"] == pytest.approx(20 * response(1e6), rel=0.005)

    wakeup = run_bench("wakeup", tmp_path / "wakeup", OTHER_LAW)
    assert wakeup["final_ua"] == pytest.approx(20 * H0, rel=0.005)
    assert wakeup["t_wake_ns"] < 200

    lowpass = run_bench("lowpass", tmp_path / "lowpass", OTHER_LAW)
    assert lowpass["gain_db"] == pytest.approx(20 * math.log10(response(1e6)), abs=0.02)

    density = 0.25**2 * 4 * BOLTZMANN * 300.15 * (3e3 + 1e3)
    input_rms = math.sqrt(density * (100e6 - 10e3)) / H0
    noise = run_bench("noise", tmp_path / "noise", OTHER_LAW)
    assert noise["dr_db"] == pytest.approx(20 * math.log10(240e-6 / math.sqrt(2) / input_rms), abs=0.1)


def test_the_old_amplitude_fails_under_another_law(tmp_path):
    bench = benches()["wakeup"]
    code, log, _ = simulate("wakeup", tmp_path, bias=OTHER_LAW)
    assert code == 0
    stale = shlex.split(bench["post"].replace("1.4*ib0", "16.8e-6").replace("$SIGNOFF_DIR", str(tmp_path)))
    post = subprocess.run(stale, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert "dead or wrong" in post.stderr


def source_values(text):
    """The current values of a source's text: pwl values, sin offset and peak, or its dc value."""
    shape = re.match(r"(pwl|sin)\((.*)\)", text, re.I)
    if not shape:
        return text.split()[:2]
    points = shape.group(2).split()
    return points[1::2] if shape.group(1).lower() == "pwl" else points[:2]


def test_source_values_split_a_line():
    assert source_values("pwl(0 0 0.5u 0 0.501u 3u)") == ["0", "0", "3u"]
    assert source_values("sin(0 6u 1meg)") == ["0", "6u"]
    assert source_values("dc {ib0/2} ac 0.5") == ["dc", "{ib0/2}"]
    assert CURRENT_LITERAL.search("3u") and CURRENT_LITERAL.search("-6e-6") and not CURRENT_LITERAL.search("{ib0/2}")


def test_no_deck_types_a_signal_current(tmp_path):
    decks = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches" / "blocks").glob("*.sp"))
    typed = []
    for deck in decks:
        for line in deck.read_text().splitlines():
            words = line.split()
            # current sources other than the bench's reference, whose 12 uA the specification fixes
            if words and words[0][0].lower() == "i" and not words[0].lower().startswith("iref"):
                if any(CURRENT_LITERAL.search(value) for value in source_values(" ".join(words[3:]))):
                    typed.append(f"{deck.name}: {line}")
    assert not typed, typed
    for bench in benches().values():
        words = shlex.split(bench.get("post", ""))
        for flag, value in zip(words, words[1:]):
            if flag in ("--expect", "--in1", "--in2"):
                assert re.fullmatch(r"[\d.]+\*ib(0|15)", value), bench["post"]


# OUTPUT OFFSET
# 1 uA at code 0 and -2.5 uA at code 15 into outp, a ramp of 0.5 uA over the last 1 us, and 8 uA of
# start-up junk before 2 us that the mean must leave out: offsets of 1.25 and -2.25 uA
OFFSET_SOURCE = ("bofs outp 0 i = 1u*(1 - v(code3)/v(vdd)) - 2.5u*v(code3)/v(vdd)"
                 " + ((time > 2u) ? 0.5u*(time - 2u)/1u : 8u)\n")


def test_offset_reads_the_mean_of_the_last_microsecond(tmp_path):
    shifted = tmp_path / "offset.sp"
    shifted.write_text(STANDIN.read_text().replace(".ends hibquad", OFFSET_SOURCE + ".ends hibquad"))
    code, log, figures = simulate("offset", tmp_path / "run", standin=shifted)
    assert code == 0 and not re.search(r"rror|failed", log), log[-3000:]
    assert figures["offset0_ua"] == pytest.approx(1.25, abs=0.01)
    assert figures["offset15_ua"] == pytest.approx(-2.25, abs=0.01)

    # all of it on one pin, so the common mode, the mean of the two pins, is half of it
    assert figures["icm0_ua"] == pytest.approx(0.625, abs=0.01)
    assert figures["icm15_ua"] == pytest.approx(-1.125, abs=0.01)


def test_offset_of_the_clean_stand_in_is_zero(tmp_path):
    figures = run_bench("offset", tmp_path)
    assert abs(figures["offset0_ua"]) < 1e-3 and abs(figures["offset15_ua"]) < 1e-3
    assert abs(figures["icm0_ua"]) < 1e-3 and abs(figures["icm15_ua"]) < 1e-3

