import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from logic import run_benches  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_the_committed_table_gives_no_failure_at_typical(tmp_path, capsys):
    assert run_benches.main(["--out", str(tmp_path), "--corners", "tt", "--strict"]) == 0
    assert figures(capsys.readouterr().out) == {"failures": "0", "unknown_outputs": "0"}


def test_a_missing_or_garbled_table_is_a_failure_not_a_pass(tmp_path, capsys):
    assert run_benches.main(["--out", str(tmp_path / "missing"), "--corners", "tt",
                             "--table", str(tmp_path / "nothing.txt")]) == 0
    assert int(figures(capsys.readouterr().out)["failures"]) > 0

    garbled = tmp_path / "garbled.txt"
    lines = (ROOT / run_benches.TABLE).read_text().splitlines()
    lines[100] = lines[100].replace("e+07", "e+07x", 1).replace(" ", " ?", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert run_benches.main(["--out", str(tmp_path / "garbled"), "--corners", "tt", "--table", str(garbled),
                             "--strict"]) == 1
    assert int(figures(capsys.readouterr().out)["failures"]) > 0


def test_a_bench_that_prints_no_figure_fails_the_run(tmp_path, monkeypatch, capsys):
    silent = tmp_path / "tb_silent.sv"
    silent.write_text("module tb; initial $finish; endmodule\n")
    monkeypatch.setattr(run_benches, "RESET", str(silent))
    assert run_benches.main(["--out", str(tmp_path), "--corners", "tt"]) == 1
    assert "unknown_outputs" in capsys.readouterr().err


def test_a_missing_netlist_fails_the_gate_level_run(tmp_path, capsys):
    assert run_benches.main(["--out", str(tmp_path), "--gates", str(tmp_path / "none.v")]) == 1
    assert "none.v" in capsys.readouterr().err
