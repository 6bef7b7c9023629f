import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "noise_groups.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# one device of each group, with parts that add up to the device
PARTS = {
    "n.xdut.xint1.xm1p.nsg13_lv_nmos": {"flicker": 1e-14, "idid": 2e-14},
    "n.xdut.xint2.xtap.nsg13_lv_nmos": {"idid": 1e-14},
    "n.xdut.xint2.xm1n.nsg13_lv_nmos": {"idid": 4e-14},
    "n.xdut.xcm1.xpap.nsg13_lv_pmos": {"idid": 1e-14},
    "n.xdut.xint2.xtbp.nsg13_lv_nmos": {"flicker": 0.5e-14, "idid": 0.5e-14},
    "n.xdut.xdyn.xm4r.nsg13_lv_nmos": {"idid": 1e-15},
    "rinp": {"thermal": 1e-15, "1overf": 0.0},
}
EXPECTED = {"a1": 4e-14, "a2": 5e-14, "out": 1e-14, "bias": 1e-15, "bench": 1e-15}


def write_plot(path, parts=PARTS, total=None, extra=()):
    lines = ["dr_db = 5.0e+01"]
    grand = 0.0
    for device, components in parts.items():
        lines.append(f"onoise_total_{device} = {2 * sum(components.values()):.10e}")
        for component, value in components.items():
            lines.append(f"onoise_total_{device}_{component} = {value:.10e}")
            grand += value
    lines.insert(0, f"onoise_total = {grand if total is None else total:.10e}")
    lines.extend(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (FIGURE.match(line).groups() for line in result.stdout.splitlines())}


def test_known_shares(tmp_path):
    shares = figures(run(write_plot(tmp_path / "plot.txt")))
    grand = sum(EXPECTED.values())
    for group, power in EXPECTED.items():
        assert shares[f"noise_{group}_pct"] == pytest.approx(100 * power / grand, rel=1e-4)


def test_tap_b_of_integrator_1_feeds_a1_and_of_integrator_2_the_output(tmp_path):
    parts = {"n.xdut.xint1.xtbp.nsg13_lv_nmos": {"idid": 1e-14},
             "n.xdut.xint2.xtbp.nsg13_lv_nmos": {"idid": 3e-14}}
    shares = figures(run(write_plot(tmp_path / "plot.txt", parts)))
    assert shares["noise_a1_pct"] == pytest.approx(25)
    assert shares["noise_out_pct"] == pytest.approx(75)


def test_parts_that_miss_the_total_fail(tmp_path):
    result = run(write_plot(tmp_path / "plot.txt", total=2e-13))
    assert result.returncode != 0 and result.stdout == ""


def test_unknown_device_fails(tmp_path):
    parts = dict(PARTS, **{"n.xdut.xint3.xq1.nsg13_lv_nmos": {"idid": 1e-14}})
    result = run(write_plot(tmp_path / "plot.txt", parts))
    assert result.returncode != 0 and "no node group" in result.stderr


def test_garbled_line_fails(tmp_path):
    result = run(write_plot(tmp_path / "plot.txt", extra=["onoise_total_rinn_thermal = 1.0e-1x"]))
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("text", ["", "dr_db = 50\n", "onoise_total = 0\n"])
def test_empty_or_missing_total_fails(tmp_path, text):
    path = tmp_path / "plot.txt"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0 and result.stdout == ""
