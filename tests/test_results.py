import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
LIMITS = """
[[spec]]
name = "fc15"
figure = "ac.fc15_mhz"
min = 24
unit = "MHz"
about = "Cutoff at code 15"

[[spec]]
name = "thd0"
figure = "thd.thd_dbc"
max = -36
unit = "dBc"
about = "THD at code 0"

[[spec]]
name = "function"
figure = "lowpass.gain_db"
min = 1.9
max = 3.9
unit = "dB"
about = "Passband gain"
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def run(tmp_path, values, *extra):
    limits = write(tmp_path, "limits.toml", LIMITS)
    csv_path = write(tmp_path, "values.csv", values)
    return results.main(["--config", limits, "--source", "extracted", csv_path, *extra])


def row_line(text, about):
    return next(line for line in text.splitlines() if line.startswith(f"| {about} |"))


def test_worst_corner_and_margin_of_a_min_row(tmp_path, capsys):
    values = HEADER + "fc15,tt,40,MHz,layout\nfc15,ss_hot,28,MHz,layout\nfc15,ff_hot,41,MHz,layout\n"
    assert run(tmp_path, values) == 0
    cells = [cell.strip() for cell in row_line(capsys.readouterr().out, "Cutoff at code 15").split("|")]
    assert cells[3:9] == ["40", "", "28", "41", "ss_hot", "+4"]


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_a_max_row_picks_the_largest_in_either_order(tmp_path, capsys, order):
    first, second = order
    values = HEADER + f"thd0,{first},-40,dBc,layout\nthd0,{second},-37,dBc,layout\n"
    assert run(tmp_path, values) == 0
    cells = [cell.strip() for cell in row_line(capsys.readouterr().out, "THD at code 0").split("|")]
    assert cells[7:9] == [second, "+1"]


def test_a_two_sided_row_takes_the_nearer_limit(tmp_path, capsys):
    values = HEADER + "function,tt,2.0,dB,layout\nfunction,ss_cold,3.7,dB,layout\n"
    assert run(tmp_path, values) == 0
    cells = [cell.strip() for cell in row_line(capsys.readouterr().out, "Passband gain").split("|")]
    assert cells[7:9] == ["tt", "+0.1"]


def test_samples_count_at_their_corner_and_a_miss_is_negative(tmp_path, capsys):
    values = HEADER + "thd0,tt,-40,dBc,layout\nthd0,tt sample 3,-34,dBc,layout\n"
    assert run(tmp_path, values) == 0
    cells = [cell.strip() for cell in row_line(capsys.readouterr().out, "THD at code 0").split("|")]
    assert cells[3] == "-34" and cells[8] == "-2"


def test_two_sources_give_two_lines(tmp_path, capsys):
    limits = write(tmp_path, "limits.toml", LIMITS)
    extracted = write(tmp_path, "a.csv", HEADER + "fc15,tt,38,MHz,layout\n")
    schematic = write(tmp_path, "b.csv", HEADER + "fc15,tt,40,MHz,schematic\n")
    assert results.main(["--config", limits, "--source", "extracted", extracted, "--source", "schematic", schematic]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| Cutoff")]
    assert [line.split("|")[-2].strip() for line in lines] == ["extracted", "schematic"]
    assert [line.split("|")[3].strip() for line in lines] == ["38", "40"]


def test_splice_replaces_only_the_marked_block(tmp_path):
    document = write(tmp_path, "doc.md", f"top\n{results.BEGIN}\nold\n{results.END}\nbottom\n")
    results.splice(document, "new\n")
    assert Path(document).read_text() == f"top\n{results.BEGIN}\nnew\n{results.END}\nbottom\n"


@pytest.mark.parametrize("values", [
    "",
    "row,where,value\nfc15,tt,40\n",
    HEADER + "fc15,tt,forty,MHz,layout\n",
    HEADER + "fc15,tt,nan,MHz,layout\n",
    HEADER + "fc15,tt,40,MHz\n",
])
def test_garbled_values_fail(tmp_path, values):
    assert run(tmp_path, values) == 1


def test_a_missing_file_fails(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS)
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"), "--config", limits,
                             "--source", "extracted", str(tmp_path / "none.csv")], capture_output=True, text=True)
    assert result.returncode == 1 and "none.csv" in result.stderr


def test_a_document_without_markers_fails(tmp_path):
    values = HEADER + "fc15,tt,40,MHz,layout\n"
    assert run(tmp_path, values, "--into", write(tmp_path, "doc.md", "no markers\n")) == 1


def test_a_row_that_no_run_measured_is_shown_as_such(tmp_path, capsys):
    values = HEADER + "fc15,tt,40,MHz,layout\n"
    assert run(tmp_path, values) == 0
    cells = [cell.strip() for cell in row_line(capsys.readouterr().out, "THD at code 0").split("|")]
    assert cells[3:9] == [""] * 6 and cells[-2] == "not measured"


def test_two_runs_under_one_label_are_merged(tmp_path, capsys):
    limits = write(tmp_path, "limits.toml", LIMITS)
    first = write(tmp_path, "a.csv", HEADER + "fc15,tt,38,MHz,layout\n")
    second = write(tmp_path, "b.csv", HEADER + "thd0,tt,-40,dBc,layout\n")
    assert results.main(["--config", limits, "--source", "extracted", first, "--source", "extracted", second]) == 0
    text = capsys.readouterr().out
    assert row_line(text, "Cutoff at code 15").split("|")[3].strip() == "38"
    assert row_line(text, "THD at code 0").split("|")[3].strip() == "-40"


def test_a_model_row_names_the_model_and_its_blocks(tmp_path, capsys):
    limits = write(tmp_path, "limits.toml", LIMITS + '\n[[spec]]\nname = "model_fc15"\nfigure = "model.fc15_mhz"\n'
                   'min = 24\nunit = "MHz"\nabout = "Model cutoff"\n')
    values = write(tmp_path, "a.csv", HEADER + "fc15,tt,38,MHz,layout\nmodel_fc15,tt,39,MHz,layout\n")
    assert results.main(["--config", limits, "--source", "extracted", values]) == 0
    text = capsys.readouterr().out
    assert row_line(text, "Model cutoff").split("|")[-2].strip() == "model, extracted blocks"
    assert row_line(text, "Cutoff at code 15").split("|")[-2].strip() == "extracted"
