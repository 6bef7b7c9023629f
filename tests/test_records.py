import csv
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "records"
sys.path.insert(0, str(ROOT))
from model import records  # noqa: E402


def copy_cases(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path / "cases"


def mismatch(tmp_path, cases=CASES, model_samples=5, transistor_samples=4):
    argv = ["mismatch", "--model", str(cases / "mismatch-model"), "--model-command", "sim model",
            "--transistors", str(cases / "mismatch-ac"), "--transistor-command", "sim ac",
            "--model-samples", str(model_samples), "--transistor-samples", str(transistor_samples),
            "--commit", "abc1234", "--csv", str(tmp_path / "mismatch.csv"), "--md", str(tmp_path / "mismatch.md")]
    status = records.main(argv)
    return status, read_csv(tmp_path / "mismatch.csv"), (tmp_path / "mismatch.md").read_text()


def temperature(tmp_path, cases=CASES):
    argv = ["temperature", "--model", str(cases / "temperature-model"), "--model-command", "sim model",
            "--transistors", str(cases / "temperature-ac"), "--transistor-command", "sim ac",
            "--processes", "tt,ss", "--vdds", "1.2", "--temps=-40,105", "--corners", "tt,ss_cold",
            "--commit", "abc1234", "--csv", str(tmp_path / "temperature.csv"), "--md", str(tmp_path / "temperature.md")]
    status = records.main(argv)
    return status, read_csv(tmp_path / "temperature.csv"), (tmp_path / "temperature.md").read_text()


def read_csv(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        return reader.fieldnames, list(reader)


def table_row(text, first):
    return next(line for line in text.splitlines() if line.startswith(f"| {first} |"))


# STATISTICS

def test_spread_is_the_sample_sigma():
    mean, sigma, ratio = records.spread([9.0, 10.0, 11.0])
    assert mean == pytest.approx(10.0)
    assert sigma == pytest.approx(1.0)
    assert ratio == pytest.approx(0.1)


@pytest.mark.parametrize("values", [[10.0], []])
def test_a_spread_needs_two_samples(values):
    with pytest.raises(records.RecordError):
        records.spread(values)


# MISMATCH RECORD

def test_mismatch_known_sigma_over_mean_without_the_failed_samples(tmp_path):
    status, (columns, rows), text = mismatch(tmp_path)
    assert status == 1
    assert columns == ["source", "sample", "code", "fc_mhz"]
    assert sorted({(row["source"], row["sample"]) for row in rows}) == [
        ("model", "1"), ("model", "2"), ("model", "3"),
        ("transistors", "1"), ("transistors", "2"), ("transistors", "3")]
    for code in (0, 7, 15):
        cells = table_row(text, code).split("|")[2:-1]
        # model: 10 + 2c MHz at (1 - d, 1, 1 + d), d = (c + 1)%; transistors: 8 + 2c MHz at 0.95, 1, 1.05
        assert float(cells[0]) == pytest.approx(10 + 2 * code, rel=1e-3)
        assert cells[2].strip() == f"{code + 1:.2f}%"
        assert cells[3].strip() == f"{code + 1:.2f}%"
        assert float(cells[4]) == pytest.approx(8 + 2 * code, rel=1e-3)
        assert cells[6].strip() == "5.00%"
    # 9.9 MHz against 7.6 MHz
    assert "(the worst is +30.26% at sample 1, code 0)" in text
    assert "from 3 samples, the transistor figures from 3" in text
    assert ("Sigma/mean is 1.00% from the model and 5.00% from the transistors at code 0, "
            "and 16.00% from the model and 5.00% from the transistors at code 15.") in text


def test_mismatch_lists_every_failed_sample(tmp_path):
    _, _, text = mismatch(tmp_path)
    failed = text.split("## Failed runs", 1)[1]
    assert "3 item(s) failed" in failed
    assert "| model | tt_sample_4" in failed and "fc_model_mhz" in failed
    assert "| model | tt_sample_5" in failed and "model.csv: no such file" in failed and "no stable" in failed
    assert "| transistors | tt_sample_4" in failed and "not printed: fc7_mhz" in failed


def test_a_missing_sample_is_a_failure(tmp_path):
    status, _, text = mismatch(tmp_path, model_samples=6)
    assert status == 1
    assert "| model | sample 6 | no run |" in text


def test_a_clean_mismatch_record_passes_and_names_its_run(tmp_path):
    status, _, text = mismatch(tmp_path, model_samples=3, transistor_samples=3)
    assert status == 0
    assert "None. Every run was read." in text
    assert "commit abc1234" in text and "sim model\nsim ac" in text
    assert "hq_int extracted from its layout" in text
    assert "| model | 0 | 5.0 min |" in text


# RUN READERS

def sample(name):
    return CASES / "mismatch-model" / "spec" / "model_spread" / name


def test_a_good_model_run_reads():
    run = records.read_model_run(sample("tt_sample_3"), noise=False)
    assert run.failure is None
    assert run.fc[0] == pytest.approx(10.1)
    assert run.fc[15] == pytest.approx(46.4)
    assert (run.process, run.vdd, run.temp, run.sample) == ("tt", 1.2, 27.0, 3)


def test_a_missing_model_csv_fails():
    run = records.read_model_run(sample("tt_sample_5"), noise=False)
    assert run.fc == {}
    assert "model.csv: no such file" in run.failure


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],                                      # code 15 missing
    lambda lines: lines + [lines[-1]],                             # code 15 twice
    lambda lines: [lines[0].replace("fc_model_mhz", "fc")] + lines[1:],
    lambda lines: lines[:3] + ["2,nan,0.714,2.9,1"] + lines[4:],
    lambda lines: lines[:3] + ["2,-13.58,0.714,2.9,1"] + lines[4:],
    lambda lines: lines[:3] + ["2,13.58,0.714"] + lines[4:],
    lambda lines: lines[:3] + ["2,13.7,0.714,2.9,1"] + lines[4:],  # disagrees with the printed fc2
    lambda lines: [],
])
def test_a_garbled_model_csv_fails(tmp_path, edit):
    folder = tmp_path / "tt_sample_1"
    shutil.copytree(sample("tt_sample_1"), folder)
    lines = (folder / "model.csv").read_text().splitlines()
    (folder / "model.csv").write_text("\n".join(edit(lines)) + "\n")
    run = records.read_model_run(folder, noise=False)
    assert run.failure
    assert run.fc == {}


def test_a_model_run_needs_its_dynamic_range_with_noise():
    run = records.read_model_run(sample("tt_sample_1"), noise=True)
    assert "not printed: dr_db" in run.failure


def test_a_void_ac_run_fails():
    run = records.read_transistor_run(CASES / "temperature-ac" / "spec" / "ac" / "ss_cold")
    assert "timestep too small" in run.failure


# TEMPERATURE RECORD

def test_temperature_rows_and_columns(tmp_path):
    status, (columns, rows), _ = temperature(tmp_path)
    assert status == 1
    assert columns == ["source", "process", "vdd", "temp_c", "code", "fc_mhz", "h0_db", "q", "dr_db"]
    model = [row for row in rows if row["source"] == "model"]
    assert sorted({(row["process"], row["temp_c"]) for row in model}) == [("tt", "-40"), ("tt", "105")]
    assert len(model) == 32
    assert all(row["dr_db"] == "" for row in model if row["code"] != "15")
    assert sorted(row["dr_db"] for row in model if row["code"] == "15") == ["51.4", "51.6"]
    cold = next(row for row in model if row["temp_c"] == "-40" and row["code"] == "15")
    assert (float(cold["fc_mhz"]), float(cold["q"]), float(cold["h0_db"])) == (pytest.approx(45.6), 0.71, 2.6)
    transistors = [row for row in rows if row["source"] == "transistors"]
    assert len(transistors) == 16
    assert all(row["h0_db"] == row["q"] == row["dr_db"] == "" for row in transistors)
    assert float(transistors[15]["fc_mhz"]) == pytest.approx(47.5)


def test_temperature_tables_and_failures(tmp_path):
    _, _, text = temperature(tmp_path)
    fc15 = text.split("## Cutoff at code 15", 1)[1]
    assert table_row(fc15, "tt").startswith("| tt | 1.2 V | 45.6 | 30.4 | 30.4 to 45.6 |")
    assert table_row(fc15, "ss").startswith("| ss | 1.2 V | failed | failed | no run |")
    assert "code 15 is 30.4 MHz at tt, 1.2 V, 105 C, the highest 45.6 MHz at tt, 1.2 V, -40 C." in fc15
    assert "| tt | 1.2 V | 0.7 to 0.71 | 2.4 to 2.6 | 51.4 to 51.6 |" in text
    # the model at tt, -40 C is 1.2/1.25 of the ac bench's cutoff at every code
    assert "| tt | tt, 1.2 V, -40 C | 10 | 9.6 | 47.5 | 45.6 | -4.00% |" in text
    failed = text.split("## Failed runs", 1)[1]
    assert "| model | ss_hot_temp_-40.0_vdd_1.2 (ss, 1.2 V, -40 C) | not printed" in failed
    assert "no -3 dB point" in failed
    assert "| model | ss, 1.2 V, 105 C | no run |" in failed
    assert "| transistors | ss_cold (ss, 1.2 V, -40 C) | run.log: Error: timestep too small" in failed


@pytest.mark.parametrize("name, content, failed", [
    ("temperature-model.status", "1 600\n", "exited 1"),
    ("temperature-ac.status", "2 90\n", "exited 2"),
    ("temperature-ac.status", "done\n", "temperature-ac.status: 'done' is not 'status seconds'"),
    ("temperature-model.status", None, "temperature-model.status: no such file"),
])
def test_a_failed_or_unknown_signoff_sim_fails(tmp_path, name, content, failed):
    cases = copy_cases(tmp_path)
    if content is None:
        (cases / name).unlink()
    else:
        (cases / name).write_text(content)
    _, _, text = temperature(tmp_path, cases)
    assert f"| signoff sim | {failed}" in text.split("## Failed runs", 1)[1]


def test_an_ac_sim_that_exits_1_is_a_result(tmp_path):
    _, _, text = temperature(tmp_path)
    assert "| transistors | signoff sim |" not in text


# DISTORTION RECORD

def distortion(tmp_path, cases=CASES, samples=4, config=ROOT / "signoff" / "hibquad.toml",
               spread=ROOT / "benches" / "spread.toml"):
    argv = ["distortion", "--runs", str(cases / "mismatch-distortion"), "--command", "sim thd offset",
            "--samples", str(samples), "--commit", "abc1234",
            "--config", str(config), "--spread", str(spread),
            "--csv", str(tmp_path / "distortion.csv"), "--md", str(tmp_path / "distortion.md")]
    status = records.main(argv)
    return status, read_csv(tmp_path / "distortion.csv"), (tmp_path / "distortion.md").read_text()


def distortion_run(cases, bench, name):
    return cases / "mismatch-distortion" / "spec" / bench / name


def swap_samples(cases, first, second):
    for bench, log in (("thd", "post.log"), ("offset", "run.log")):
        one, other = distortion_run(cases, bench, first) / log, distortion_run(cases, bench, second) / log
        texts = one.read_text(), other.read_text()
        one.write_text(texts[1])
        other.write_text(texts[0])


def failed_rows(text):
    return text.split("## Failed runs", 1)[1]


def test_distortion_reads_every_sample_with_its_sign(tmp_path):
    status, (columns, rows), text = distortion(tmp_path)
    assert status == 0
    assert columns == ["sample", "thd_dbc", "hd2_dbc", "hd3_dbc", "fund_ua", "dc_ua", "offset0_ua", "offset15_ua"]
    # the unsampled tt run, at -20 dBc and 100 uA, is left out
    assert [row["sample"] for row in rows] == ["1", "2", "3", "4"]
    assert rows[0] == {"sample": "1", "thd_dbc": "-30", "hd2_dbc": "-31", "hd3_dbc": "-45", "fund_ua": "30",
                       "dc_ua": "-3.1", "offset0_ua": "-3", "offset15_ua": "-20"}
    assert table_row(text, 1) == "| 1 | -30.00 | -31.00 | -45.00 | 30.00 | -3 | -20 |"
    assert table_row(text, 3) == "| 3 | -38.50 | -50.00 | -50.00 | 31.50 | +1 | +20 |"
    assert "None. Every run was read." in text
    assert "sim thd offset" in text and "commit abc1234" in text
    assert "| thd and offset | 1 | 30.0 min |" in text
    assert "hq_int extracted from its layout" in text


@pytest.mark.parametrize("swapped, thd_sample, hd2_sample, hd3_sample", [
    (False, 1, 1, 4),   # worst THD and HD2 first, worst HD3 last
    (True, 4, 4, 1),
])
def test_distortion_worst_in_either_order(tmp_path, swapped, thd_sample, hd2_sample, hd3_sample):
    cases = copy_cases(tmp_path)
    if swapped:
        swap_samples(cases, "tt_sample_1", "tt_sample_4")
    status, _, text = distortion(tmp_path, cases)
    assert status == 0
    assert f"The worst THD is -30.00 dBc at sample {thd_sample}." in text
    assert (f"The worst HD2 is -31.00 dBc at sample {hd2_sample}, "
            f"the worst HD3 -44.00 dBc at sample {hd3_sample}.") in text


def test_distortion_counts_and_spread(tmp_path):
    _, _, text = distortion(tmp_path)
    # -30, -36.5, -38.5 and -36 dBc: -36 itself is not over the limit
    assert "- 1 of 4 samples are over -36 dBc." in text
    assert "- 3 of 4 samples are over the -37.5 dBc budget." in text
    # mean -35.25 dBc, squared deviations 40.25 over n - 1 = 3
    assert "THD has a mean of -35.25 dBc and a sigma of 3.66 dB." in text
    # offset0 -3, 1, 1, 1 uA and offset15 -20, 20, 20, 20 uA: sigma 2 and 20 uA with n - 1
    assert "| 0 | +0 | 2 | 2.4 | 0.83 |" in text
    assert "| 15 | +10 | 20 | 38.4 | 0.52 |" in text
    # |offset0| of 3, 1, 1, 1 against HD2 of -31, -40, -50, -45 dBc
    assert "the correlation between |offset0_ua| and HD2 in dBc is r = +0.864." in text


def test_a_missing_distortion_sample_is_a_failure(tmp_path):
    status, (_, rows), text = distortion(tmp_path, samples=5)
    assert status == 1
    assert len(rows) == 4
    assert "| thd | sample 5 | no run |" in failed_rows(text)
    assert "| offset | sample 5 | no run |" in failed_rows(text)
    assert table_row(text, 5) == "| 5 | failed | failed | failed | failed | failed | failed |"
    assert "1 of 4 samples are over -36 dBc" in text


@pytest.mark.parametrize("bench, log, old, new, failure", [
    ("thd", "post.log", "hd2_dbc = -40", "hd2_dbc = -4o", "post.log: not printed: hd2_dbc"),
    ("thd", "post.log", "hd3_dbc = -47\n", "", "post.log: not printed: hd3_dbc"),
    ("thd", "post.log", "fund_ua = 31", "fund_ua = -31", "post.log: not a positive figure: fund_ua"),
    ("thd", "post.log", "thd_dbc = -36.5", "thd_dbc = nan", "post.log: not printed: thd_dbc"),
    ("offset", "run.log", "offset15_ua = 2.000000000e+01", "offset15_ua =", "not printed: offset15_ua"),
    ("offset", "run.log", "offset0_ua = 1.0", "offset0_ua = x1.0", "not printed: offset0_ua"),
])
def test_a_garbled_or_missing_figure_fails(tmp_path, bench, log, old, new, failure):
    cases = copy_cases(tmp_path)
    path = distortion_run(cases, bench, "tt_sample_2") / log
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    status, (_, rows), text = distortion(tmp_path, cases)
    assert status == 1
    assert f"| {bench} | tt_sample_2 (tt, 1.2 V, 27 C) | {failure}" in failed_rows(text)
    names = ("thd_dbc", "hd2_dbc") if bench == "thd" else ("offset0_ua", "offset15_ua")
    assert all(rows[1][name] == "" for name in names)


def test_a_failed_post_step_names_its_error(tmp_path):
    cases = copy_cases(tmp_path)
    (distortion_run(cases, "thd", "tt_sample_3") / "post.log").write_text(
        "thd.py: thd.dat: no fundamental at 1e+06 Hz\n")
    status, _, text = distortion(tmp_path, cases)
    assert status == 1
    assert ("| thd | tt_sample_3 (tt, 1.2 V, 27 C) | post.log: not printed: thd_dbc, hd2_dbc, hd3_dbc, fund_ua "
            "and more (thd.py: thd.dat: no fundamental at 1e+06 Hz) |") in failed_rows(text)
    assert "- 1 of 3 samples are over -36 dBc." in text


def test_a_missing_post_log_fails(tmp_path):
    cases = copy_cases(tmp_path)
    (distortion_run(cases, "thd", "tt_sample_4") / "post.log").unlink()
    status, _, text = distortion(tmp_path, cases)
    assert status == 1
    assert "| thd | tt_sample_4 (tt, 1.2 V, 27 C) | post.log: no such file |" in failed_rows(text)


@pytest.mark.parametrize("bench", ["thd", "offset"])
def test_a_void_distortion_run_fails(tmp_path, bench):
    cases = copy_cases(tmp_path)
    log = distortion_run(cases, bench, "tt_sample_3") / "run.log"
    log.write_text(log.read_text() + "Error: timestep too small; initial timepoint\n")
    status, _, text = distortion(tmp_path, cases)
    assert status == 1
    assert f"| {bench} | tt_sample_3 (tt, 1.2 V, 27 C) | run.log: Error: timestep too small" in failed_rows(text)


@pytest.mark.parametrize("content, failed", [
    ("2 90\n", "exited 2"),
    ("done\n", "mismatch-distortion.status: 'done' is not 'status seconds'"),
    (None, "mismatch-distortion.status: no such file"),
])
def test_a_bad_distortion_status_fails(tmp_path, content, failed):
    cases = copy_cases(tmp_path)
    status_file = cases / "mismatch-distortion.status"
    if content is None:
        status_file.unlink()
    else:
        status_file.write_text(content)
    status, _, text = distortion(tmp_path, cases)
    assert status == 1
    assert f"| thd and offset | signoff sim | {failed} |" in failed_rows(text)


def test_a_distortion_record_needs_two_samples_for_its_statistics(tmp_path):
    status, _, text = distortion(tmp_path, samples=1)
    assert status == 1
    failed = failed_rows(text)
    assert "| thd | statistics | 1 sample(s), a spread needs 2 |" in failed
    assert "| offset | statistics | code 0: 1 sample(s)" in failed
    assert "| thd and offset | correlation |" in failed


def cases_without_netlists(tmp_path, netlist):
    """The distortion cases with no netlists folder, and signoff's netlist mark set to netlist."""
    cases = copy_cases(tmp_path)
    shutil.rmtree(cases / "mismatch-distortion" / "netlists")
    (cases / "mismatch-distortion" / "spec" / "values.csv").write_text(
        f"row,where,value,unit,netlist\nthd0,tt,-48.2,dBc,{netlist}\n")
    return cases


def test_a_schematic_sim_names_its_cells_from_a_run(tmp_path):
    cases = cases_without_netlists(tmp_path, "schematic")
    (distortion_run(cases, "thd", "tt_sample_1") / "cells.spice").write_text(
        "* The cells of bench thd\n* hq_bias\n.subckt hq_bias iref vdd vss\n.ends\n"
        "* hq_int\n.subckt hq_int ap an vdd vss\nx1 a b hq_leaf\n.ends\n")
    status, _, text = distortion(tmp_path, cases)
    assert status == 0
    assert "The runs simulate hq_bias, hq_int from their schematics." in text


def test_a_sim_without_netlists_and_not_on_schematics_fails(tmp_path):
    cases = cases_without_netlists(tmp_path, "extracted")
    status, _, text = distortion(tmp_path, cases)
    assert status == 1
    assert "| thd and offset | signoff sim | left no netlists folder |" in failed_rows(text)


def test_distortion_limits_come_from_the_configurations(tmp_path):
    config = tmp_path / "filter.toml"
    config.write_text('[[spec]]\nname = "thd0_mismatch"\nmax = -30\n\n'
                      '[[spec]]\nname = "thd0_mismatch_budget"\nmax = -20\n')
    spread = tmp_path / "spread.toml"
    spread.write_text('[[spec]]\nname = "offset0_sigma"\nmax = 4.8\n\n'
                      '[[spec]]\nname = "offset15_sigma"\nmax = 9.6\n')
    status, _, text = distortion(tmp_path, config=config, spread=spread)
    assert "- 0 of 4 samples are over -30 dBc." in text
    assert "- 0 of 4 samples are over the -20 dBc budget." in text
    assert "| 0 | +0 | 2 | 4.8 | 0.42 |" in text
    assert "| 15 | +10 | 20 | 9.6 | 2.08 |" in text


def test_distortion_without_its_limit_row_fails(tmp_path):
    config = tmp_path / "filter.toml"
    config.write_text('[[spec]]\nname = "thd0_mismatch"\nmax = -36\n')
    with pytest.raises(records.RecordError, match="no row thd0_mismatch_budget"):
        distortion(tmp_path, config=config)
    with pytest.raises(records.RecordError, match="absent.toml: no such file"):
        distortion(tmp_path, spread=tmp_path / "absent.toml")
