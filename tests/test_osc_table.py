import math
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, osc_table  # noqa: E402
from model.hibquad import HIBQUAD3, Filter, Integrator, Tap  # noqa: E402
from test_model3 import write_node_runs  # noqa: E402

C = 8e-12
EXPONENT = 0.8


def unit_gm(code):
    return 2e-3 * ((2.5 + code) / 17.5) ** EXPONENT


def ideal_filter(code, pole=math.inf, g=0.0):
    gm = unit_gm(code)

    def integrator(a, b):
        return Integrator(g=g, c=C, taps={"a": Tap(a * gm, pole), "b": Tap(b * gm, pole)}, unit_gm=gm)

    return Filter(HIBQUAD3, {"a0": integrator(2.6, 1.4), "a1": integrator(1, 1.4), "a2": integrator(1.8, 2.0)})


def write_corner(folder, **options):
    """A corner's node runs: ideal integrators whose gm follows the code as a power law."""
    folder.mkdir(parents=True)
    for code in blocks.CODES:
        scratch = folder.parent / f"scratch{code}"
        write_node_runs(scratch, ideal_filter(code, **options))
        for path in scratch.glob(f"*_ac_{code}.dat"):
            shutil.move(path, folder / path.name)
        shutil.rmtree(scratch)
    shutil.copy(ROOT / "benches" / "hibquad3" / "nodes.sp", folder / "nodes.sp")
    return folder


def test_interpolation_is_exact_for_a_power_law_of_the_current():
    per_code = [(2.5 + code) ** 0.7 for code in range(16)]
    for code, trim in ((0, 0), (0, 15), (7, 3), (15, 15), (15, 0)):
        units = (2.5 + code) * (1 + 0.02 * (trim - 8))
        assert osc_table.interpolate(per_code, code, trim) == pytest.approx(units ** 0.7, rel=1e-9)
    assert osc_table.interpolate(per_code, 9, 8) == pytest.approx(per_code[9], rel=1e-12)


def test_ideal_integrators_oscillate_at_w0_and_the_table_follows_the_trim(tmp_path):
    write_corner(tmp_path / "tt")
    f_w0, f_lin, fc = osc_table.corner_codes(tmp_path / "tt")
    for code in blocks.CODES:
        w0 = math.sqrt(1.8) * unit_gm(code) / C / (2 * math.pi)
        assert f_w0[code] == pytest.approx(w0, rel=1e-4)
        assert f_lin[code] == pytest.approx(w0, rel=1e-3)
        assert fc[code] / f_w0[code] == pytest.approx(1.32 / 1.342, abs=0.005)

    out = tmp_path / "table.txt"
    assert osc_table.main(["--runs", str(tmp_path), "--corners", "tt", "--out", str(out), "--commit", "abc"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# Written by model/osc_table.py") and "abc" in lines[0]
    rows = {(int(code), int(trim)): [float(value) for value in rest]
            for corner, code, trim, *rest in (line.split() for line in lines if not line.startswith("#"))}
    assert len(rows) == 256
    for code, trim in ((4, 8), (4, 13), (12, 2)):
        units = (2.5 + code) * (1 + 0.02 * (trim - 8))
        w0 = math.sqrt(1.8) * 2e-3 * (units / 17.5) ** EXPONENT / C / (2 * math.pi)
        assert rows[code, trim][2] == pytest.approx(0.990 * w0, rel=1e-3)

    # fc/f_lin is the same everywhere, so the target is 8 k/0.99 counts a period
    k = 1.32 / 1.342
    target = [line for line in lines if line.startswith("# window 10 ")][0].split()
    assert float(target[5]) == pytest.approx(80 * k / 0.990, rel=0.005)


def test_node_losses_pull_the_oscillation_under_w0_as_the_closed_form_says(tmp_path):
    # A1's admittance g + 0.2 gm + jwC + 1.8 gm^2/(g + jwC) is real where (wC)^2 = 1.8 gm^2 - g^2,
    # while w0 carries the loop's full damping: w0^2 C^2 = 1.8 gm^2 + (g + 1.4 gm) g
    loss = 1e-4
    write_corner(tmp_path / "ss_hot", g=loss)
    f_w0, f_lin, _ = osc_table.corner_codes(tmp_path / "ss_hot")
    for code in blocks.CODES:
        gm = unit_gm(code)
        assert f_lin[code] == pytest.approx(math.sqrt(1.8 * gm**2 - loss**2) / C / (2 * math.pi), rel=1e-3)
        assert f_w0[code] == pytest.approx(math.sqrt(1.8 * gm**2 + (loss + 1.4 * gm) * loss) / C / (2 * math.pi),
                                           rel=5e-4)


def test_a_missing_or_garbled_node_run_fails_by_name(tmp_path, capsys):
    source = write_corner(tmp_path / "source" / "tt")
    out = tmp_path / "table.txt"

    garbled = tmp_path / "garbled"
    shutil.copytree(source.parent, garbled)
    path = garbled / "tt" / "a1_ac_5.dat"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(" ", " nonsense ", 1)
    path.write_text("\n".join(lines) + "\n")
    assert osc_table.main(["--runs", str(garbled), "--corners", "tt", "--out", str(out)]) == 1
    assert "a1_ac_5.dat" in capsys.readouterr().err
    assert not out.exists()

    # a corner with no runs at all
    assert osc_table.main(["--runs", str(source.parent), "--corners", "tt,ff_hot", "--out", str(out)]) == 1
    assert "ff_hot" in capsys.readouterr().err
    assert not out.exists()

    (source / "a2_ac_11.dat").unlink()
    assert osc_table.main(["--runs", str(source.parent), "--corners", "tt", "--out", str(out)]) == 1
    assert "a2_ac_11.dat" in capsys.readouterr().err
    assert not out.exists()


def test_a_ratio_far_from_one_is_refused(tmp_path, capsys):
    write_corner(tmp_path / "tt")
    out = tmp_path / "table.txt"
    assert osc_table.main(["--runs", str(tmp_path), "--corners", "tt", "--ratio", "0.099", "--out", str(out)]) == 1
    assert "ratio" in capsys.readouterr().err


# MEASURED f_osc

def write_measured(folder, ratios):
    lines = ["osc: some other line"] + [f"fc_over_fosc{code} = {value}" for code, value in zip((0, 7, 15), ratios)]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("ratios", [(1.00, 1.02, 1.05), (1.05, 1.02, 1.00)])
def test_measured_fc_over_fosc_sets_the_oscillation_and_the_target(tmp_path, ratios):
    write_measured(write_corner(tmp_path / "tt"), ratios)
    out = tmp_path / "table.txt"
    assert osc_table.main(["--runs", str(tmp_path), "--corners", "tt", "--measured", "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    rows = {(int(code), int(trim)): [float(value) for value in rest]
            for corner, code, trim, *rest in (line.split() for line in lines if not line.startswith("#"))}
    # at trim 8 the measured codes carry their own ratio exactly
    for code, ratio in zip((0, 7, 15), ratios):
        f_osc, fc = rows[code, 8][2], rows[code, 8][3]
        assert fc / f_osc == pytest.approx(ratio, rel=2e-6)      # the table's six digits
    # between them the ratio is linear in the log of the units: code 3 at trim 8
    x0, x7, x3 = (math.log(2.5 + code) for code in (0, 7, 3))
    expected = ratios[0] + (ratios[1] - ratios[0]) * (x3 - x0) / (x7 - x0)
    assert rows[3, 8][3] / rows[3, 8][2] == pytest.approx(expected, rel=2e-6)
    # the target count is 8 n times fc/f_osc midway over the best settings
    used = [rows[code, trim][3] / rows[code, trim][2] for code, trim in rows]
    header = [line for line in lines if line.startswith("# fc/f_osc at the best settings")][0]
    low, high = map(float, re.search(r"MHz: (\S+) to (\S+), midway", header).groups())
    assert min(used) - 1e-6 <= low <= high <= max(used) + 1e-6
    target = [line for line in lines if line.startswith("# window 10 ")][0].split()
    assert float(target[5]) == pytest.approx(80 * (low + high) / 2, rel=1e-4)
    assert "q = fc/f_osc of the oscillation bench" in lines[1]


@pytest.mark.parametrize("text, words", [(None, "command.log"), ("fc_over_fosc0 = 1.0\nfc_over_fosc7 = 1.01\n", "fc_over_fosc15"),
                                         ("fc_over_fosc0 = 1.0\nfc_over_fosc7 = one\nfc_over_fosc15 = 1.02\n", "fc_over_fosc7"),
                                         ("fc_over_fosc0 = 0.3\nfc_over_fosc7 = 1.01\nfc_over_fosc15 = 1.02\n", "not near 1")])
def test_a_missing_or_garbled_oscillation_run_fails(tmp_path, capsys, text, words):
    folder = write_corner(tmp_path / "tt")
    if text is not None:
        (folder / "command.log").write_text(text)
    out = tmp_path / "table.txt"
    assert osc_table.main(["--runs", str(tmp_path), "--corners", "tt", "--measured", "--out", str(out)]) == 1
    assert words in capsys.readouterr().err
    assert not out.exists()
