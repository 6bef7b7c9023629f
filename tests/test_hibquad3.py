import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import bias_law  # noqa: E402

TOP = ROOT / "ip" / "hibquad3.sp"
BIAS = ROOT / "benches" / "hibquad3" / "bias.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ("hq_int3", "hq_cmff3", "hq_bias", "hq_dynbias")

# UNIT CURRENT
# hq_bias's vbp diode is 136u wide, 34 widths of hibquad3's 4u extra finger, at 8 x 12 uA.
# N extra fingers on vbp share that current, and an array unit of 2 I_u is 8 such widths
IREF_DIODE = 96e-6
DIODE_FINGERS = 34


def extra_diode_fingers(text):
    found = re.findall(r"^\.param\b.*\bextra_diode_fingers\s*=\s*(\d+)\b", text, re.M | re.I)
    if len(found) != 1:
        raise ValueError(f"expected one extra_diode_fingers, found {len(found)}")
    return int(found[0])


def bias_from_top(text):
    """ib0 and ib15 that the netlist's N sets: I_B(code) = (2 + code) I_u."""
    unit = 4 * IREF_DIODE / (DIODE_FINGERS + extra_diode_fingers(text))
    return {"ib0": 2 * unit, "ib15": 17 * unit}


def check_bias(top_text, bias_path):
    expected = bias_from_top(top_text)
    law = bias_law.read(bias_path)
    for name, value in expected.items():
        if abs(law[name] / value - 1) > 1e-4:
            raise AssertionError(f"{bias_path}: {name} is {law[name]:.5g}, the netlist's N gives {value:.5g}")


def test_bias_file_follows_the_netlist():
    check_bias(TOP.read_text(), BIAS)


def test_unit_current_of_the_first_design_point():
    assert bias_from_top(".param extra_diode_fingers=0\n")["ib15"] == pytest.approx(192e-6)
    assert bias_from_top(".param extra_diode_fingers=34\n")["ib0"] == pytest.approx(192e-6 / 17)


@pytest.mark.parametrize("fingers", [2, 8])
def test_a_changed_n_fails_against_the_bias_file(fingers):
    text = re.sub(r"extra_diode_fingers=\d+", f"extra_diode_fingers={fingers}", TOP.read_text())
    with pytest.raises(AssertionError, match="netlist's N"):
        check_bias(text, BIAS)


def test_a_bias_file_for_another_n_fails(tmp_path):
    other = tmp_path / "bias.sp"
    other.write_text(".param ib0=21.335u ib15=181.33u\n")
    with pytest.raises(AssertionError, match="ib0"):
        check_bias(TOP.read_text(), other)
    check_bias(TOP.read_text().replace("extra_diode_fingers=0", "extra_diode_fingers=2"), other)


@pytest.mark.parametrize("text", ["", ".param extra_diode_fingers=two\n", ".param extra_diode_fingers=1\n.param extra_diode_fingers=2\n"])
def test_a_missing_or_garbled_n_fails(text):
    with pytest.raises(ValueError):
        bias_from_top(text)


# VARIANTS AGAINST HQ_INT
# the array, mirror family, cascodes of M1 and the cross devices, and clamps are hq_int's line for line

def devices(path, skip):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower().startswith("x") and not re.match(skip, words[0].lower()):
            found[words[0].lower()] = " ".join(words[1:]).lower()
    return found


def test_integrator_variant_keeps_hq_ints_devices():
    drawn = devices(ROOT / "ip" / "hq_int.sp", r"xt[ab]|xc[12]$")
    variant = devices(ROOT / "ip" / "hq_int3.sp", r"xt[abc]|xc[12]$")
    assert len(drawn) > 60
    assert variant == drawn


# TRANSISTOR RUNS
# the schematics at tt, with the kit's models as signoff loads them

def header():
    libraries = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                 ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
    lines = [f".lib {KIT / 'models' / name} {section}" for name, section in libraries]
    lines += [".option seed=1 method=gear reltol=1e-4", ".temp 27", ".param vdd=1.2"]
    return lines + [f".include {ROOT / 'ip' / (cell + '.sp')}" for cell in CELLS]


def transistor_run(deck, folder, drop=(), fixture_drop=(), control=None):
    """Runs a hibquad3 deck with the lines matching drop (and fixture_drop in its fixture) taken out."""
    if shutil.which("ngspice") is None or not KIT.is_dir():
        pytest.fail("ngspice or the kit's models are missing")
    folder.mkdir(parents=True, exist_ok=True)
    fixture = folder / "fixture.sp"
    fixture_lines = (ROOT / "benches" / "hibquad3" / "fixture.sp").read_text().splitlines()
    fixture.write_text("\n".join(line for line in fixture_lines if not any(re.match(p, line) for p in fixture_drop)))

    lines = (ROOT / deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if any(re.match(pattern, line) for pattern in drop):
            continue
        include = re.match(r"\.include\s+(\S+)", line)
        if include:
            path = fixture if include.group(1).endswith("fixture.sp") else ROOT / include.group(1)
            line = f".include {path}"
        body.append(line)
    if control is not None:
        body = body[:body.index(".control")] + control
    (folder / "run.sp").write_text("\n".join([lines[0], *header(), *body]) + "\n")
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900,
                            env=dict(os.environ, PDK="ihp-sg13g2", HOME=str(folder)))
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
    return result.stdout + result.stderr, figures


def test_parameters_reach_every_device(tmp_path):
    control = [".control", "op", "listing expand > listing.txt", ".endc", ".end"]
    transistor_run("benches/hibquad3/power.sp", tmp_path, control=control)
    sizes = {}
    for line in (tmp_path / "listing.txt").read_text().splitlines():
        found = re.match(r"\s*\d+ : n\.xdut\.(\w+\.\w+)\.nsg13_lv_[np]mos .* w=\s*(\S+)\s+l=.* nf=\s*(\S+)", line)
        if found:
            sizes[found.group(1)] = (float(found.group(2)), float(found.group(3)))

    def device(name, fingers, finger_width):
        assert sizes[name] == (pytest.approx(fingers * finger_width), fingers), name

    # taps: 2u/0.3u fingers under 8u/0.5u cascodes
    for name, fingers in [("xint0.xtap", 13), ("xint0.xtbn", 3), ("xint0.xtcp", 4), ("xint1.xtan", 5),
                          ("xint1.xtbp", 3), ("xint1.xtcn", 4), ("xint2.xtap", 9), ("xint2.xtbn", 5),
                          ("xint2.xtcp", 5)]:
        device(name, fingers, 2e-6)
        device(name[:-1] + "c" + name[-1], fingers, 8e-6)

    # CMFF: sense pairs, diode and outputs
    for instance, out_a, out_b in [("xcm0", 13, 7), ("xcm1", 5, 7), ("xcm2", 9, 10)]:
        device(f"{instance}.xsp", 3, 2e-6)
        device(f"{instance}.xpd", 6, 14e-6)
        device(f"{instance}.xpap", out_a, 14e-6)
        device(f"{instance}.xpbn", out_b, 14e-6)
    assert "xpx" not in " ".join(sizes)


# BAD BENCH INPUTS
# a floating code pin or a missing reference current leaves a figure that fails its row

def test_intact_power_deck_prints_its_figure(tmp_path):
    log, figures = transistor_run("benches/hibquad3/power.sp", tmp_path)
    assert "out of range" not in log
    assert 3 < figures["p_mw"] < 20


def test_power_with_a_floating_code_pin_prints_nothing(tmp_path):
    log, figures = transistor_run("benches/hibquad3/power.sp", tmp_path, drop=[r"vc3 "])
    assert "bench inputs out of range" in log
    assert "p_mw" not in figures


def test_power_without_reference_current_prints_nothing(tmp_path):
    log, figures = transistor_run("benches/hibquad3/power.sp", tmp_path, fixture_drop=[r"iref "])
    assert "bench inputs out of range" in log
    assert "p_mw" not in figures


def test_ac_with_a_floating_code_pin_fails_the_cutoff(tmp_path):
    log, figures = transistor_run("benches/hibquad3/ac.sp", tmp_path, drop=[r"vc0 "])
    assert "bench inputs out of range" in log
    assert figures["fc15_mhz"] < 0 and figures["fc_ratio"] < 0


def test_thd_without_reference_current_writes_no_record(tmp_path):
    log, _ = transistor_run("benches/hibquad3/thd.sp", tmp_path, fixture_drop=[r"iref "])
    assert "bench inputs out of range" in log
    assert not (tmp_path / "thd.dat").exists()
