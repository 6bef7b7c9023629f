import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "crossings.py"

CONFIG = """include = "signoff/hibquad.toml"

[[corner]]
name = "x_one"
process = "ff"
vdd = 1.08
temp = 105

[[corner]]
name = "x_two"
process = "ss"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
"""

LIMITS = """kind = "models"

[[spec]]
name = "fc15"
figure = "ac.fc15_mhz"
min = 24
unit = "MHz"

[[spec]]
name = "thd0"
figure = "thd.thd_dbc"
max = -36
unit = "dBc"

[[spec]]
name = "function"
figure = "lowpass.gain_db"
min = 1.9
max = 3.9
unit = "dB"

[[spec]]
name = "thd0_mismatch"
figure = "thd.thd_dbc"
max = -36
samples = 8

[[spec]]
name = "power15"
figure = "power.p_mw"
max = 7
"""

DOC = """# Crossings

Design text.

## Results

The tables below are written by `make crossings`.

old table

## Findings

Hand-written notes.
"""


def block_logs(gain, half):
    lines = []
    for code in range(16):
        lines.append(f"dc_gain{code} = {gain + code:.6e}")
        lines.append(f"dc_gain{code}_half = {half + 2 * code:.6e}")
    return "\n".join(lines)


def dynbias_logs(low, high):
    lines = []
    for code in range(16):
        for name in ("lower", "upper", "replica"):
            lines.append(f"{name}{code}_mv = {high - code:.6e}")
            lines.append(f"{name}{code}_half_mv = {low + code:.6e}")
    return "\n".join(lines)


def cmff_logs(residual):
    return "\n".join(f"icm{code}_ua = {residual if code == 7 else 0.01:.6e}" for code in range(16))


RUNS = {
    ("ac", "x_one"): "fc15_mhz = 3.1e+01",
    ("ac", "x_two"): "fc15_mhz = 2.2e+01",
    ("thd", "x_one"): ("", "thd_dbc = -40.5"),
    ("thd", "x_two"): ("", "thd_dbc = -35.2"),
    ("lowpass", "x_one"): ("", "gain_db = 2.5\ngain_db = 3.95"),
    ("lowpass", "x_two"): ("", "gain_db = 1.85\ngain_db = 2.2"),
    ("blk_int", "x_one"): block_logs(30, 25),
    ("blk_int", "x_two"): block_logs(12, 40),
    ("blk_dynbias", "x_one"): dynbias_logs(-20, 80),
    ("blk_dynbias", "x_two"): dynbias_logs(15, 60),
    ("blk_cmff", "x_one"): cmff_logs(-0.8),
    ("blk_cmff", "x_two"): cmff_logs(0.3),
}


def make_project(tmp_path, runs=RUNS):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "doc.md").write_text(DOC)
    spec = tmp_path / "spec"
    for (bench, corner), logs in runs.items():
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        run_log, post_log = (logs, None) if isinstance(logs, str) else logs
        (folder / "run.log").write_text(run_log + "\n")
        if post_log is not None:
            (folder / "post.log").write_text(post_log + "\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nfc15,x_one,31,MHz,schematic\n")
    return tmp_path


def run(project, *extra):
    command = [sys.executable, str(SCRIPT), str(project / "crossings.toml"), str(project / "spec"),
               "--limits", str(project / "limits.toml"), "--commit", "abc1234",
               "--out", str(project / "table.md"), *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def row(table, name):
    lines = [line for line in table.splitlines() if line.startswith(f"| {name} ")]
    assert len(lines) == 1, table
    return [field.strip() for field in lines[0].strip("|").split("|")]


def test_rows_hold_or_miss_against_their_limits(tmp_path):
    project = make_project(tmp_path)
    result = run(project)
    assert result.returncode == 0, result.stderr
    table = (project / "table.md").read_text()
    assert row(table, "fc15") == ["fc15", "ac.fc15_mhz", "at least 24 MHz", "31", "**22 misses**"]
    assert row(table, "thd0") == ["thd0", "thd.thd_dbc", "at most -36 dBc", "-40.5", "**-35.2 misses**"]
    assert "commit abc1234" in table and "netlist: schematic" in table
    assert "thd0_mismatch" in table.splitlines()[-1] and "power15" in table.splitlines()[-1]


def test_a_two_sided_row_takes_the_value_nearest_a_bound_in_either_order(tmp_path):
    project = make_project(tmp_path)
    assert run(project).returncode == 0
    table = (project / "table.md").read_text()
    assert row(table, "function")[3:] == ["**3.95 misses**", "**1.85 misses**"]

    swapped = dict(RUNS)
    swapped[("lowpass", "x_one")] = ("", "gain_db = 3.95\ngain_db = 2.5")
    swapped[("lowpass", "x_two")] = ("", "gain_db = 2.2\ngain_db = 1.85")
    other = make_project(tmp_path / "swapped", swapped)
    assert run(other).returncode == 0
    assert row((other / "table.md").read_text(), "function")[3:] == ["**3.95 misses**", "**1.85 misses**"]


def test_block_figures_take_the_worst_code(tmp_path):
    project = make_project(tmp_path)
    assert run(project).returncode == 0
    table = (project / "table.md").read_text()
    assert row(table, "Integrator DC gain, m = 0")[2:] == ["30", "**12 misses**"]
    assert row(table, "Integrator DC gain, m = 1/2")[2:] == ["25", "40"]
    assert row(table, "Cascode lower margin, m = 0 (mV)")[2:] == ["65", "45"]
    assert row(table, "Cascode lower margin, m = 1/2 (mV)")[2:] == ["-20", "15"]
    assert row(table, "CMFF residual at the output pins (uA)")[2:] == ["-0.8", "0.3"]


def test_the_results_section_of_the_page_is_replaced(tmp_path):
    project = make_project(tmp_path)
    assert run(project, "--doc", str(project / "doc.md")).returncode == 0
    page = (project / "doc.md").read_text()
    assert page.startswith("# Crossings\n\nDesign text.\n\n## Results\n\nThe tables below are written by `make crossings`.\n")
    assert "old table" not in page and (project / "table.md").read_text() in page
    assert page.endswith("\n\n## Findings\n\nHand-written notes.\n")


def test_a_page_without_the_generator_line_fails(tmp_path):
    project = make_project(tmp_path)
    (project / "doc.md").write_text("# Crossings\n\n## Results\n\nhand-written table\n")
    result = run(project, "--doc", str(project / "doc.md"))
    assert result.returncode != 0 and "hand-written table" in (project / "doc.md").read_text()


@pytest.mark.parametrize("change, word", [
    (("ac", "x_two", None), "no run"),
    (("ac", "x_two", "Error: no such vector fc"), "void"),
    (("ac", "x_two", "meas ac f3 failed!\nfc15_mhz = 2.5e+01"), "void"),
    (("ac", "x_two", "fc15_mhz = 2.5e+0x"), "no value"),
    (("blk_int", "x_one", "dc_gain0 = 30"), "no dc_gain1"),
])
def test_a_missing_or_garbled_run_fails(tmp_path, change, word):
    bench, corner, text = change
    runs = dict(RUNS)
    if text is None:
        del runs[(bench, corner)]
    else:
        runs[(bench, corner)] = text
    project = make_project(tmp_path, runs)
    result = run(project)
    assert result.returncode != 0
    assert word in (project / "table.md").read_text()


def test_a_missing_configuration_fails(tmp_path):
    project = make_project(tmp_path)
    (project / "crossings.toml").unlink()
    result = run(project)
    assert result.returncode != 0 and not (project / "table.md").exists()


def test_a_configuration_without_crossings_fails(tmp_path):
    project = make_project(tmp_path)
    (project / "crossings.toml").write_text('include = "signoff/hibquad.toml"\n')
    assert run(project).returncode != 0
