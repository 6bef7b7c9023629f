import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "hibquad3"
CASES = ROOT / "tests" / "cases" / "lock"
PROBE = ROOT / "tests" / "cases" / "cosim"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
STANDINS = ("--logic", str(CASES / "hq_cal_standin.sv"), "--logic", str(CASES / "hq_cal_cosim_standin.sv"),
            "--swap", f"ip/hibquad3.sp={CASES / 'hibquad3_standin.sp'}",
            "--swap", f"ip/hq3_filter.sp={CASES / 'hq3_filter_standin.sp'}")



def standins_with_filter(tmp_path, text):
    """STANDINS with another stand-in filter, which the stand-in top includes by name."""
    filter_path = tmp_path / "filter_standin.sp"
    filter_path.write_text(text)
    top = tmp_path / "top_standin.sp"
    top.write_text((CASES / "hibquad3_standin.sp").read_text().replace(
        ".include hq3_filter_standin.sp", f".include {filter_path}"))
    return [arg.replace(str(CASES / "hq3_filter_standin.sp"), str(filter_path))
               .replace(str(CASES / "hibquad3_standin.sp"), str(top)) for arg in STANDINS]


spec = importlib.util.spec_from_file_location("lock", BENCHES / "lock.py")
lock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lock)

# CLOSED-FORM ANSWERS OF THE STAND-INS
UNIT = 2.3e6
OSC_RATIO = 1.015
THREE_DB = (10**0.3 - 1) ** 0.25       # the -3 dB point of a Butterworth pair against its f0
HELD_TRIM = 9


def standin_cutoff(code, trim):
    return UNIT * (2.5 + code) * (1 + 0.02 * (trim - 8)) * THREE_DB


def standin_count(clock, code):
    """clk cycles over 12 periods of the oscillation divided by 4, at mid-scale trim."""
    return clock * 48 / (OSC_RATIO * UNIT * (2.5 + code))


def tools():
    try:
        lock.ngspice_library()
    except lock.LockError as error:
        pytest.fail(str(error))
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")


# D_COSIM WITH ICARUS

def test_d_cosim_runs_icarus_between_bridges(tmp_path):
    tools()
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "probe.vvp"), str(PROBE / "probe.sv")], check=True)
    shutil.copy(PROBE / "probe.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")  # ngspice takes two threads unless told
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {key: float(value) for key, value in FIGURE.findall(done.stdout)}
    assert done.returncode == 0, done.stdout[-2000:]

    # 50 MHz divided by 4, and 15 periods of it counted modulo 8 by 1.2 us
    assert figures["div_period_ns"] == pytest.approx(80, abs=0.1)
    assert figures["count_final"] == 7
    assert 51 < figures["first_ns"] < 55


# THE FRAME ON THE STAND-INS

def run_lock(folder, args=(), environment=None, header=".param vdd=1.2\n.temp 27\n"):
    tools()
    (folder / "header.spice").write_text("* stand-in\n" + header)
    (folder / "cells.spice").write_text("* no cells\n")
    environment = environment or dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                                      SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, str(BENCHES / "lock.py"), *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    return done, {key: float(value) for key, value in FIGURE.findall(done.stdout)}


def test_the_lock_bench_reads_the_held_code_and_trim_and_meets_the_closed_form(tmp_path):
    done, figures = run_lock(tmp_path, (*STANDINS, "--code-pins", "8"))
    assert done.returncode == 0, done.stderr

    for target, clock in (("24", 48e6), ("16", 32e6)):
        assert figures[f"code{target}"] == 8
        assert figures[f"trim{target}"] == HELD_TRIM
        cutoff = standin_cutoff(8, HELD_TRIM)
        assert figures[f"fc{target}_mhz"] == pytest.approx(cutoff / 1e6, rel=2e-4)
        signed = (cutoff / (clock / 2) - 1) * 100
        assert figures[f"err{target}_signed_pct"] == pytest.approx(signed, abs=0.02)
        assert figures[f"err{target}_pct"] == pytest.approx(abs(signed), abs=0.02)
        assert abs(figures[f"count{target}"] - standin_count(clock, 8)) <= 2

        # reset to cal at 0.5 us, then 28 clock cycles of kick and settling and 13 divided edges
        known = (28 + 2) / clock + 13 * 4 / (OSC_RATIO * UNIT * 10.5)
        assert figures[f"cal{target}_us"] == pytest.approx(known * 1e6, abs=0.15)


def test_the_lock_bench_runs_16_mhz_only_at_typical(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_CORNER="ff_hot")
    done, figures = run_lock(tmp_path, (*STANDINS, "--code-pins", "8"), environment=environment,
                             header=".param vdd=1.32\n.temp 105\n")
    assert done.returncode == 0, done.stderr
    assert "err24_pct" in figures and "err16_pct" not in figures
    assert figures["code24"] == 8 and figures["trim24"] == HELD_TRIM


def test_a_calibration_without_done_prints_a_figure_that_fails(tmp_path):
    # no kick, so the stand-in never oscillates and its logic gives up with done low
    args = standins_with_filter(tmp_path, (CASES / "hq3_filter_standin.sp").read_text().replace(
        "i = 10u*u(v(kick)", "i = 0*u(v(kick)"))
    done, figures = run_lock(tmp_path, (*args, "--targets", "24", "--limit-us", "25"))
    assert done.returncode == 0, done.stderr
    assert "done never rose within 25 us" in done.stderr
    assert figures["err24_pct"] == -1 and figures["cal24_us"] == -1
    assert figures["count24"] == 0
    assert "code24" not in figures and "fc24_mhz" not in figures


# WHAT MUST FAIL

def test_the_lock_bench_fails_without_signoff_settings(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done, figures = run_lock(tmp_path, STANDINS, environment=environment)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
    assert not figures


def test_the_lock_bench_fails_on_a_missing_logic_source(tmp_path):
    args = [arg.replace("hq_cal_standin.sv", "hq_cal_gone.sv") for arg in STANDINS]
    done, figures = run_lock(tmp_path, args)
    assert done.returncode != 0 and "no logic source" in done.stderr
    assert not figures


def test_the_lock_bench_fails_when_the_logic_prints_no_count(tmp_path):
    quiet = tmp_path / "quiet.sv"
    quiet.write_text((CASES / "hq_cal_cosim_standin.sv").read_text().replace('"hq_cal count = %0d"', '"count %0d"'))
    args = [arg.replace(str(CASES / "hq_cal_cosim_standin.sv"), str(quiet)) for arg in STANDINS]
    done, figures = run_lock(tmp_path, (*args, "--targets", "24"))
    assert done.returncode != 0 and "no 'hq_cal count = N' line" in done.stderr
    assert "err24_pct" not in figures


def test_the_lock_bench_fails_when_a_simulation_fails(tmp_path):
    args = standins_with_filter(tmp_path, (CASES / "hq3_filter_standin.sp").read_text().replace(
        ".subckt hq3_filter", ".subckt hq3_gone"))
    done, figures = run_lock(tmp_path, (*args, "--targets", "24"))
    assert done.returncode != 0 and "lock: " in done.stderr
    assert "err24_pct" not in figures


def test_the_lock_bench_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(lock.shutil, "which", lambda name: None if name == "iverilog" else shutil.which(name))
    with pytest.raises(lock.LockError, match="iverilog is not installed"):
        lock.compile_logic([CASES / "hq_cal_standin.sv"], tmp_path)


def test_the_lock_bench_fails_without_the_d_cosim_shim(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n")
    monkeypatch.setattr(lock.shutil, "which", lambda name: str(fake) if name == "ngspice" else None)
    with pytest.raises(lock.LockError, match="no ivlng.so and ivlng.vpi"):
        lock.ngspice_library()


def test_a_failed_ac_figure_is_not_read(tmp_path):
    log = "fc_mhz = nan\n"
    with pytest.raises(lock.LockError, match="not printed: fc_mhz"):
        lock.printed(log, ("fc_mhz",), "lock_ac.sp")


# DECKS

def fixture_lines():
    return [line for line in (BENCHES / "fixture.sp").read_text().splitlines()
            if line.strip() and not line.startswith(("*", "xdut "))]


LOGIC_PIN_LINES = ("rclk ", "rrst ", "rcal ", "rsel ", "cdone ")


def test_the_lock_ac_deck_keeps_the_fixture_but_the_logic_pins():
    # lock_ac.sp holds hq3_filter, which has no clk, rst_n, cal, sel or done
    lines = set((BENCHES / "lock_ac.sp").read_text().splitlines())
    for line in fixture_lines():
        if not line.startswith(LOGIC_PIN_LINES):
            assert line in lines, line


def test_the_cosim_wrappers_share_one_bit_table():
    def table(path):
        return [line for line in path.read_text().splitlines() if line.startswith("// |")]
    standin, logic = table(CASES / "hq_cal_cosim_standin.sv"), table(ROOT / "logic" / "hq_cal_cosim.sv")
    assert len(logic) == 9 and logic == standin


def test_the_cosim_view_lists_the_bit_table_of_the_stand_in():
    text = (CASES / "hq_cal_cosim_standin.sv").read_text()
    rows = dict(re.findall(r"^// \| (\d+(?::\d+)?) \| (\w+) \|", text, re.M))
    view = (BENCHES / "hq_cal_cosim.sp").read_text().replace("\n+", " ")
    inputs = re.search(r"^ain \[([^\]]+)\]", view, re.M).group(1).split()
    assert inputs == ["code_pin3", "code_pin2", "code_pin1", "code_pin0", "osc", "pd", "sel", "cal", "rst_n", "clk"]
    assert rows["0"] == "clk" and rows["5"] == "osc" and rows["9:6"] == "code_pin"
    outputs = re.search(r"^aout \[([^\]]+)\]", view, re.M).group(1).split()
    assert [name[2:] for name in outputs] == ["done", "kick", "calm", "trim3", "trim2", "trim1", "trim0",
                                              "code3", "code2", "code1", "code0"]
