import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import bias_law  # noqa: E402

TOP = ROOT / "ip" / "hibquad3.sp"
TRIM = ROOT / "ip" / "hq_trim.sp"
BIAS = ROOT / "benches" / "hibquad3" / "bias.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ("hq_int3", "hq_cmff3", "hq_bias", "hq_dynbias", "hq_xbar", "hq_cmp", "hq_trim")

# UNIT CURRENT
# hq_bias's vbp diode is 136u of array fingers at 8 x 12 uA, N more 8u fingers on vbp share
# that current, and I_u is what 16u of it carries
IREF_DIODE = 96e-6
DIODE_FINGERS = 17
FLOOR = 2.5                                  # hq_int3's fixed units, in I_u
MID_SCALE = 8


def trim_fingers(text, trim=MID_SCALE):
    """8u fingers of hq_trim on vbp at a trim: fixed diodes, and each gate gk on while bit k is low."""
    fingers = 0.0
    found = 0
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("xd") or words[5] != "sg13_lv_pmos":
            continue
        width = re.search(r"\bw=(\d+(?:\.\d+)?)u\b", line)
        if width is None or words[1] != "vbp" or words[3] != "vdd":
            raise ValueError(f"cannot read {line.strip()!r}")
        gate = words[2]
        if gate == "vbp":
            on = True
        elif re.fullmatch(r"g[0-3]", gate):
            on = not (trim >> int(gate[1])) & 1
        else:
            raise ValueError(f"{words[0]}: gate {gate} is neither vbp nor a trim bit")
        fingers += float(width.group(1)) / 8 if on else 0
        found += 1
    if found == 0:
        raise ValueError("no diode fingers on vbp")
    return fingers


def bias_from_trim(text, trim=MID_SCALE):
    """ib0 and ib15 that the trim cell sets: I_B(code) = (2.5 + code) I_u."""
    unit = 2 * IREF_DIODE / (DIODE_FINGERS + trim_fingers(text, trim))
    return {"ib0": FLOOR * unit, "ib15": (FLOOR + 15) * unit}


def check_bias(trim_text, bias_path):
    expected = bias_from_trim(trim_text)
    law = bias_law.read(bias_path)
    for name, value in expected.items():
        if abs(law[name] / value - 1) > 1e-4:
            raise AssertionError(f"{bias_path}: {name} is {law[name]:.5g}, the trim cell gives {value:.5g}")


def test_bias_file_follows_the_trim_cell():
    check_bias(TRIM.read_text(), BIAS)


def test_mid_scale_gives_the_seven_fingers_of_the_chosen_point():
    assert trim_fingers(TRIM.read_text()) == pytest.approx(7)
    assert bias_from_trim(TRIM.read_text())["ib0"] == pytest.approx(20e-6)


def test_trim_law_is_monotonic_at_about_two_percent_a_step():
    units = [2 * IREF_DIODE / (DIODE_FINGERS + trim_fingers(TRIM.read_text(), trim)) for trim in range(16)]
    steps = np.diff(units) / np.array(units[:-1])
    assert np.all(steps > 0.015) and np.all(steps < 0.03)
    assert units[MID_SCALE] == pytest.approx(8e-6)


def instance_nets(text, name):
    """The nets of one instance, its continuation lines joined."""
    joined = text.replace("\n+", " ")
    return next(line for line in joined.splitlines() if line.startswith(name + " ")).split()[1:-1]


def test_the_top_level_drives_the_filter_from_the_logic():
    text = TOP.read_text()
    filter_nets = instance_nets(text, "xfilter")
    logic_nets = instance_nets(text, "xlogic")
    # hq3_filter: ... code0-3 trim0-3 calm kick pd iref osc; hq_cal: ... code0-3 trim0-3 calm kick done
    assert filter_nets[4:14] == logic_nets[10:20]
    assert filter_nets[16] == logic_nets[5] == "osc"


def test_the_idle_view_of_the_logic_holds_the_trim_at_mid_scale():
    text = (ROOT / "benches" / "hibquad3" / "hq_cal_idle.sp").read_text()
    ties = {words[1]: words[3:] for words in (line.split() for line in text.splitlines())
            if len(words) >= 4 and words[0][0] in "ev"}
    assert ties["trim3"][0] == "vdd" and all(ties[name][0] == "0" for name in ("trim0", "trim1", "trim2", "calm", "kick"))
    assert [ties[f"code{bit}"][0] for bit in range(4)] == [f"code_pin{bit}" for bit in range(4)]


@pytest.mark.parametrize("old, new", [("w=4u l=1u ng=1\nxd1", "w=8u l=1u ng=1\nxd1"),
                                      ("xdf vbp vbp vdd vdd sg13_lv_pmos w=24u", "xdf vbp vbp vdd vdd sg13_lv_pmos w=32u")])
def test_a_changed_trim_cell_fails_against_the_bias_file(old, new):
    text = TRIM.read_text()
    assert old in text
    with pytest.raises(AssertionError, match="trim cell"):
        check_bias(text.replace(old, new), BIAS)


def test_a_bias_file_for_another_trim_fails(tmp_path):
    other = tmp_path / "bias.sp"
    other.write_text(".param ib0=26.667u ib15=186.67u\n")
    with pytest.raises(AssertionError, match="ib0"):
        check_bias(TRIM.read_text(), other)


@pytest.mark.parametrize("text", ["", "xd0 vbp g7 vdd vdd sg13_lv_pmos w=4u l=1u\n",
                                  "xd0 vbp g0 vdd vdd sg13_lv_pmos w=four l=1u\n"])
def test_a_missing_or_garbled_trim_cell_fails(text):
    with pytest.raises(ValueError):
        trim_fingers(text)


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
    floor = {name: variant.pop(name) for name in ("xsfp3", "xwfp3", "xsfn3", "xwfn3")}
    assert len(drawn) > 60
    assert variant == drawn
    # its own floor: one more fixed half unit a side, a codeb0 half unit's source and switch, gated by pd
    assert floor["xsfp3"] == drawn["xsp1"].replace("sp1", "sp0c")
    assert floor["xwfp3"] == drawn["xwp1"].replace("sp1", "sp0c").replace("codeb0", "pd")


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
    # the kit's .spiceinit, and one thread: ngspice takes two when num_threads is not set
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900,
                            env=dict(os.environ, PDK="ihp-sg13g2", HOME=str(folder)))
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
    return result.stdout + result.stderr, figures


def test_parameters_reach_every_device(tmp_path):
    control = [".control", "op", "listing expand > listing.txt", ".endc", ".end"]
    transistor_run("benches/hibquad3/power.sp", tmp_path, control=control)
    sizes = {}
    for line in (tmp_path / "listing.txt").read_text().splitlines():
        found = re.match(r"\s*\d+ : n\.xdut\.xfilter\.(\w+\.\w+)\.nsg13_lv_[np]mos .* w=\s*(\S+)\s+l=.* nf=\s*(\S+)", line)
        if found:
            sizes[found.group(1)] = (float(found.group(2)), float(found.group(3)))

    def device(name, fingers, finger_width):
        assert sizes[name] == (pytest.approx(fingers * finger_width), fingers), name

    # taps: 2u/0.3u fingers under 8u/0.5u cascodes
    for name, fingers in [("xint0.xtap", 13), ("xint0.xtbn", 3), ("xint0.xtcp", 4), ("xint1.xtan", 5),
                          ("xint1.xtbp", 3), ("xint1.xtcn", 4), ("xint2.xtap", 8), ("xint2.xtbn", 5),
                          ("xint2.xtcp", 4)]:
        device(name, fingers, 2e-6)
        device(name[:-1] + "c" + name[-1], fingers, 8e-6)

    # CMFF: sense pairs, diode and outputs
    for instance, out_a, out_b in [("xcm0", 13, 7), ("xcm1", 5, 7), ("xcm2", 8, 9)]:
        device(f"{instance}.xsp", 1, 2e-6)
        device(f"{instance}.xpd", 2, 14e-6)
        device(f"{instance}.xpap", out_a, 14e-6)
        device(f"{instance}.xpbn", out_b, 14e-6)

    # unit current trim: 28u fixed and 4u to 32u switched, on 8u/1u and 4u/1u fingers
    for name, width, fingers in [("xtrim.xdf", 24e-6, 3), ("xtrim.xdh", 4e-6, 1), ("xtrim.xd0", 4e-6, 1),
                                 ("xtrim.xd1", 8e-6, 2), ("xtrim.xd2", 16e-6, 4), ("xtrim.xd3", 32e-6, 8)]:
        assert sizes[name] == (pytest.approx(width), fingers), name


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
