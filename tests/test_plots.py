import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from records import jittered_grid

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "doc"))
import plot_data as data  # noqa: E402

CORNERS = data.signoff_corners(CASES / "plots.toml")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    return write(tmp_path / case, text.replace(old, new, 1))


# FILES

def test_drawing_is_the_only_user_of_matplotlib():
    code = "import sys; sys.path.insert(0, 'doc'); import plot_data; assert 'matplotlib' not in sys.modules"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("code,fc_model_mhz,fc_transistor_mhz\n", "no data rows"),
    ("code,fc_model_mhz\n0,10\n", "no column fc_transistor_mhz"),
    ("code,fc_model_mhz,fc_transistor_mhz\n0,10\n", ":2: 2 fields"),
    ("code,fc_model_mhz,fc_transistor_mhz\n0,10,1x\n", ":2: '1x' is no number"),
    ("code,fc_model_mhz,fc_transistor_mhz\n0,10,nan\n", "not finite"),
])
def test_csv_reader_rejects(tmp_path, text, message):
    path = write(tmp_path / "bad.csv", text)
    with pytest.raises(data.PlotError, match=message):
        data.model_cutoffs(path)


def test_csv_reader_rejects_missing_file(tmp_path):
    with pytest.raises(data.PlotError, match="absent.csv: no such file"):
        data.model_cutoffs(tmp_path / "absent.csv")


@pytest.mark.parametrize("text, message", [
    (" 1e4 1.0\n", "fewer than two"),
    (" 1e4 1.0\n 1e5 2.0 3.0\n", ":2: 3 fields"),
    (" 1e4 1.0\n 1e5 2.0?\n", ":2:"),
    (" 1e5 1.0\n 1e4 2.0\n", "does not rise"),
])
def test_column_reader_rejects(tmp_path, text, message):
    with pytest.raises(data.PlotError, match=message):
        data.read_columns(write(tmp_path / "bad.txt", text), 2)


# RUNS AND LIMITS

@pytest.mark.parametrize("case, expected", [
    ("cells_schematic.spice", "schematic"),
    ("cells_extracted.spice", "extracted core"),
    ("cells_two_leaves.spice", "extracted hq_cmff, hq_int"),
    ("cells_every_leaf.spice", "every leaf extracted"),
])
def test_netlist_of_a_run(tmp_path, case, expected):
    shutil.copy(CASES / case, tmp_path / "cells.spice")
    assert data.netlist(tmp_path) == expected


def test_netlist_needs_the_cells(tmp_path):
    with pytest.raises(data.PlotError, match="cells.spice: no such file"):
        data.netlist(tmp_path)
    write(tmp_path / "cells.spice", "* The cells of bench ac\n.subckt x a b\n.ends\n")
    with pytest.raises(data.PlotError, match="names no cell"):
        data.netlist(tmp_path)


def test_runs_on_two_netlists_are_refused(tmp_path):
    for name, case in (("one", "cells_schematic.spice"), ("two", "cells_extracted.spice")):
        (tmp_path / name).mkdir()
        shutil.copy(CASES / case, tmp_path / name / "cells.spice")
    assert data.common_netlist([tmp_path / "one", tmp_path / "one"]) == "schematic"
    with pytest.raises(data.PlotError, match="different netlists"):
        data.common_netlist([tmp_path / "one", tmp_path / "two"])


def test_limits_and_post_options():
    assert [corner["name"] for corner in CORNERS] == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert CORNERS[2] == {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 105.0}
    assert data.row_limit(CASES / "plots.toml", "fc15", "min") == 24
    assert data.row_limit(CASES / "plots.toml", "fc15_mismatch", "max") == 0.04
    options = data.post_options(CASES / "plots.toml", "wakeup")
    assert (options["release"], options["window"], options["band"]) == ("100e-9", "0.2e-6", "0.01")
    with pytest.raises(data.PlotError, match="no row fc7"):
        data.row_limit(CASES / "plots.toml", "fc7", "min")
    with pytest.raises(data.PlotError, match="no bench noise"):
        data.post_options(CASES / "plots.toml", "noise")


# RESPONSE AND CUTOFF AGAINST CODE

def test_response_needs_every_code(tmp_path):
    for code in range(16):
        write(tmp_path / f"curve{code}.dat", f" 1e5 {code}\n 1e6 {code - 3}\n")
    curves = data.response_curves(tmp_path)
    assert [curve[1, 1] for curve in curves] == [code - 3 for code in range(16)]
    (tmp_path / "curve7.dat").unlink()
    with pytest.raises(data.PlotError, match="curve7.dat: no such file"):
        data.response_curves(tmp_path)


def test_model_cutoffs_keep_their_columns():
    cutoffs = data.model_cutoffs(CASES / "model.csv")
    assert cutoffs["code"].tolist() == list(range(16))
    assert cutoffs["model"][15] == 25
    assert cutoffs["transistors"][15] == 40.5


@pytest.mark.parametrize("old, new, message", [
    ("15,25,40.5", "14,25,40.5", "listed twice"),
    ("15,25,40.5", "16,25,40.5", "expected 0 to 15"),
    ("15,25,40.5", "15.5,25,40.5", "not a whole number"),
])
def test_model_cutoffs_need_each_code_once(tmp_path, old, new, message):
    with pytest.raises(data.PlotError, match=message):
        data.model_cutoffs(edited(tmp_path, "model.csv", old, new))


# NOISE

def test_noise_groups_add_up_to_the_total():
    # column k of the case holds 2^k, so each sum of columns has one answer
    frequency, groups, total = data.noise_groups(CASES / "noise15.csv")
    assert frequency.tolist() == [1e4, 1e6, 1e8]
    scale = 1e-24 * np.array([1, 2, 4])
    assert groups["A1"] == pytest.approx((2 + 4 + 16 + 32 + 64 + 2**19) * scale)
    assert groups["A2"] == pytest.approx((128 + 256 + 1024 + 2048 + 4096 + 2**20) * scale)
    assert groups["output"] == pytest.approx((8192 + 16384 + 65536 + 131072 + 262144 + 2**21) * scale)
    assert groups["bias"] == pytest.approx((8 + 512 + 32768) * scale)
    assert sum(groups.values()) == pytest.approx(total, rel=1e-6)


@pytest.mark.parametrize("old, new, message", [
    (",total", ",all", "no column total"),
    ("a2_bias,", "a2_bias,a2_extra,", "fields"),
    (",4.194302e-18", ",8.388604e-18", "add up to the total only"),
    (",2e-24,", ",-2e-24,", "negative density in a1_array"),
    ("1e+06,", "1e+09,", "frequency does not rise"),
])
def test_noise_groups_reject(tmp_path, old, new, message):
    with pytest.raises(data.PlotError, match=message):
        data.noise_groups(edited(tmp_path, "noise15.csv", old, new))


def test_noise_groups_reject_an_unknown_column(tmp_path):
    lines = (CASES / "noise15.csv").read_text().splitlines()
    text = "\n".join(line + (",a3_mirror" if number == 0 else ",0") for number, line in enumerate(lines))
    with pytest.raises(data.PlotError, match="unknown column a3_mirror"):
        data.noise_groups(write(tmp_path / "noise15.csv", text + "\n"))


def test_transistor_noise(tmp_path):
    frequency, density = data.transistor_noise(CASES / "noise_spectrum.txt")
    assert frequency.tolist() == [1e4, 1e6, 1e8]
    assert density.tolist() == [7.5e-19, 1.5e-20, 4.0e-22]
    with pytest.raises(data.PlotError, match="not positive"):
        data.transistor_noise(edited(tmp_path, "noise_spectrum.txt", "1.5e-20", "0"))


# CUTOFF AGAINST TEMPERATURE

def test_model_curves_at_the_sign_off_supply():
    rows = data.temperature_rows(CASES / "temperature.csv")
    supplies = data.process_supplies(CORNERS)
    assert supplies == {"tt": 1.2, "ss": 1.08, "ff": 1.32}
    curves = data.model_temperature(rows, "ss", supplies["ss"], (0, 15))
    temperature, fc = curves[15]
    assert temperature.tolist() == [-40, 27, 105]
    # the made-up record: (7 + 2.5 code) x 0.9 for ss x (1 - 0.002 (T - 27)), and a 99 MHz row at 1.2 V
    assert fc == pytest.approx([44.5 * 0.9 * 1.134, 44.5 * 0.9, 44.5 * 0.9 * 0.844], rel=1e-4)
    assert curves[0][1][1] == pytest.approx(6.3)


def test_transistor_points_at_each_corner():
    rows = data.temperature_rows(CASES / "temperature.csv")
    points = data.transistor_temperature(rows, CORNERS, (0, 15))
    assert sorted(points) == ["ff_hot", "ss_cold", "ss_hot", "tt"]
    assert points["ss_hot"][15] == pytest.approx(1.01 * 44.5 * 0.9 * 0.844, rel=1e-4)
    assert points["ss_cold"][15] == pytest.approx(1.01 * 44.5 * 0.9 * 1.134, rel=1e-4)
    assert points["tt"][0] == pytest.approx(7.07)


@pytest.mark.parametrize("old, new, message", [
    ("transistors,ss,1.08,105,15,", "transistors,ss,1.2,105,15,", "is at no sign-off corner"),
    ("transistors,ff,1.32,105,15,", "transistors,ff,1.32,105,1,", "no transistor row at ff_hot for code 15"),
])
def test_transistor_points_reject(tmp_path, old, new, message):
    rows = data.temperature_rows(edited(tmp_path, "temperature.csv", old, new))
    with pytest.raises(data.PlotError, match=message):
        data.transistor_temperature(rows, CORNERS, (0, 15))


@pytest.mark.parametrize("old, new, message", [
    ("source,process,vdd,temp_c", "source,process,temp_c,vdd", "header"),
    ("model,tt,1.2,27,0,", "simulated,tt,1.2,27,0,", "source 'simulated'"),
    ("model,tt,1.2,27,0,", "model,tt,1.2,27,16,", "outside 0 to 15"),
    ("model,tt,1.2,27,0,", "model,tt,1.2,27,3,", "listed twice"),
    ("model,tt,1.2,27,0,7,", "model,tt,1.2,27,0,-7,", "not positive"),
])
def test_temperature_record_rejects(tmp_path, old, new, message):
    with pytest.raises(data.PlotError, match=message):
        data.temperature_rows(edited(tmp_path, "temperature.csv", old, new))


def test_model_curve_needs_its_rows():
    rows = data.temperature_rows(CASES / "temperature.csv")
    with pytest.raises(data.PlotError, match="0 model rows at ss, 1.08 V, code 1"):
        data.model_temperature(rows, "ss", 1.08, (0, 1))


def test_one_process_at_two_supplies_is_refused():
    corners = [dict(CORNERS[1]), dict(CORNERS[2], vdd=1.2)]
    with pytest.raises(data.PlotError, match="process ss"):
        data.process_supplies(corners)


# CUTOFF UNDER MISMATCH

def test_sigma_over_mean_per_code():
    spread = data.mismatch_spread(CASES / "mismatch.csv")
    codes, ratio, counts = spread["transistors"]
    assert codes.tolist() == [0, 15]
    assert ratio == pytest.approx([10.0, 5.0])
    assert counts.tolist() == [3, 3]
    codes, ratio, counts = spread["model"]
    assert ratio == pytest.approx([2.5, np.sqrt(2 / 3)])
    assert counts.tolist() == [3, 4]
    assert data.count_text(counts) == "3 to 4 samples"
    assert data.count_text(np.array([16, 16])) == "16 samples"


@pytest.mark.parametrize("old, new, message", [
    ("source,sample,code,fc_mhz", "source,code,sample,fc_mhz", "header"),
    ("model,4,15,100", "model,3,15,100", "model sample 3 at code 15 is listed twice"),
    ("model,4,15,100", "spice,4,15,100", "source 'spice'"),
    ("transistors,3,0,11", "transistors,3,0,eleven", "'eleven' is no number"),
])
def test_mismatch_record_rejects(tmp_path, old, new, message):
    with pytest.raises(data.PlotError, match=message):
        data.mismatch_spread(edited(tmp_path, "mismatch.csv", old, new))


def test_mismatch_needs_two_samples_a_code(tmp_path):
    text = (CASES / "mismatch.csv").read_text()
    text = text.replace("transistors,2,15,40\n", "").replace("transistors,3,15,42\n", "")
    with pytest.raises(data.PlotError, match="one transistors sample at code 15"):
        data.mismatch_spread(write(tmp_path / "mismatch.csv", text))


def test_mismatch_record_needs_both_sources(tmp_path):
    text = "".join(line for line in (CASES / "mismatch.csv").read_text().splitlines(True)
                   if not line.startswith("model"))
    with pytest.raises(data.PlotError, match="no model rows"):
        data.mismatch_spread(write(tmp_path / "mismatch.csv", text))


# WAKE-UP

OPTIONS = {"release": "100e-9", "window": "0.2e-6", "band": "0.01"}
FINAL = 12e-6


def write_wakeup(folder, final_ua, stop=1e-6):
    time = jittered_grid(stop, 1e-9, 3)
    value = FINAL * (1 - np.exp(-np.clip(time - 100e-9, 0, None) / 20e-9))
    np.savetxt(folder / "wakeup.dat", np.column_stack((time, value)), fmt=" %.8e  %.8e ")
    write(folder / "post.log", f"t_wake_ns = 92.1\nfinal_ua = {final_ua}\n")


def test_wakeup_trace(tmp_path):
    write_wakeup(tmp_path, 12.0)
    trace = data.wakeup_trace(tmp_path, OPTIONS)
    assert trace["final"] == pytest.approx(FINAL, rel=1e-6)
    assert trace["release"] == 100e-9
    assert trace["band"] == 0.01
    assert trace["t_wake"] == pytest.approx(92.1e-9)


@pytest.mark.parametrize("final_ua, message", [(24.0, "in post.log"), (-12.0, "in post.log")])
def test_wakeup_final_must_match_the_post_step(tmp_path, final_ua, message):
    write_wakeup(tmp_path, final_ua)
    with pytest.raises(data.PlotError, match=message):
        data.wakeup_trace(tmp_path, OPTIONS)


def test_wakeup_rejects(tmp_path):
    with pytest.raises(data.PlotError, match="wakeup.dat: no such file"):
        data.wakeup_trace(tmp_path, OPTIONS)
    write_wakeup(tmp_path, 12.0, stop=0.25e-6)
    with pytest.raises(data.PlotError, match="final window"):
        data.wakeup_trace(tmp_path, OPTIONS)
    write_wakeup(tmp_path, 12.0)
    (tmp_path / "post.log").write_text("final_ua = 12\n")
    with pytest.raises(data.PlotError, match="no t_wake_ns"):
        data.wakeup_trace(tmp_path, OPTIONS)
    with pytest.raises(data.PlotError, match="lacks"):
        data.wakeup_trace(tmp_path, {"release": "100e-9"})


# COMMAND LINE

def test_missing_inputs_fail_naming_each_file(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "doc" / "plots.py"), "--run", str(tmp_path / "run"),
         "--records", str(tmp_path / "records"), "--out", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 1
    assert result.stdout == ""
    for name, missing in (("response", "ac/tt"), ("fc_code", "model/tt"), ("noise15", "model/tt"),
                          ("wakeup0", "wakeup/tt"), ("fc_temperature", "temperature.csv"),
                          ("fc_mismatch", "mismatch.csv")):
        assert f"{name}.png not drawn: " in result.stderr
        assert missing in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_noise_groups_are_the_models():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from model import hibquad
    assert data.NOISE_GROUPS == hibquad.GROUPS
