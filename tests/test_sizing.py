import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))

import gmid  # noqa: E402
import lookup  # noqa: E402
import report  # noqa: E402

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
COARSE = (0.1, 1.2, 0.05)


def at(table, vgs):
    index = int(np.argmin(np.abs(table["vgs"] - vgs)))
    assert math.isclose(table["vgs"][index], vgs, abs_tol=1e-9)
    return {name: float(values[index]) for name, values in table.items()}


# REAL SWEEPS

@pytest.fixture(scope="module")
def nmos(tmp_path_factory):
    return gmid.sweep(NMOS, 0.13, "tt", tmp_path_factory.mktemp("nmos"), vgs=COARSE, vds=(0.6,))[0.6]


@pytest.fixture(scope="module")
def pmos(tmp_path_factory):
    return gmid.sweep(PMOS, 0.5, "tt", tmp_path_factory.mktemp("pmos"), vgs=COARSE)


@pytest.fixture(scope="module")
def tables(tmp_path_factory, nmos):
    folder = tmp_path_factory.mktemp("tables")
    gmid.write_table(folder / lookup.table_name(NMOS, 0.13, "tt"), nmos)
    return folder


def test_nmos_weak_inversion_gm_id(nmos):
    assert 20 < at(nmos, 0.2)["gm_id"] < 35


def test_nmos_gm_id_falls_with_vgs(nmos):
    above = nmos["gm_id"][nmos["vgs"] >= 0.3 - 1e-9]
    assert np.all(np.diff(above) < 0)
    assert at(nmos, 1.2)["gm_id"] < at(nmos, 0.5)["gm_id"] / 3


def test_nmos_current_density(nmos):
    assert np.all(nmos["id_per_um"] > 0)
    assert np.all(np.diff(nmos["id_per_um"]) > 0)
    assert 4.5e-6 < at(nmos, 0.5)["id_per_um"] < 9e-6


def test_nmos_threshold(nmos):
    assert 0.42 <= at(nmos, 0.5)["vth"] <= 0.46


def test_nmos_vdsat_and_caps(nmos):
    assert 0.08 < at(nmos, 0.2)["vdsat"] < 0.2
    assert at(nmos, 1.0)["vdsat"] > at(nmos, 0.5)["vdsat"] + 0.1
    # total gate cap, overlaps included: about 1.2 fF/um, intrinsic alone is 0.26
    assert 0.8e-15 < at(nmos, 0.5)["cgg_per_um"] < 1.6e-15
    assert np.all(nmos["gds_id"] > 0)

    row = at(nmos, 0.5)
    assert math.isclose(row["ft"], row["gm_id"] * row["id_per_um"] / (2 * math.pi * row["cgg_per_um"]),
                        rel_tol=1e-9)


def test_pmos_magnitudes(pmos):
    for table in pmos.values():
        for name in lookup.COLUMNS:
            assert np.all(table[name] > 0), name
        assert np.all(np.diff(table["id_per_um"]) > 0)
    assert 20 < at(pmos[0.6], 0.2)["gm_id"] < 35
    assert 0.33 <= at(pmos[0.6], 0.5)["vth"] <= 0.40
    assert at(pmos[0.2], 0.8)["id_per_um"] < at(pmos[0.6], 0.8)["id_per_um"]


# FAILED RUNS

def test_failed_ngspice_run_raises(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* no models here\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(gmid.SweepError, match="ngspice failed"):
        gmid.sweep(NMOS, 0.13, "tt", tmp_path / "run", vgs=COARSE)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", "nokit-ngspice")
    with pytest.raises(gmid.SweepError, match="ngspice not found"):
        gmid.sweep(NMOS, 0.13, "tt", tmp_path, vgs=COARSE)


def test_cli_fails_without_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert gmid.main(["--corner", "tt", "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.csv"))


# LOOKUP

def test_lookup_unit_device(tables):
    gm_id = 2e-3 / 192e-6
    width = lookup.width_for(NMOS, 0.13, "tt", gm_id, 192e-6, folder=tables)
    assert 9 < width < 11.5
    assert 0.5 < lookup.vgs_for(NMOS, 0.13, "tt", gm_id, folder=tables) < 0.7
    assert 0.15 < lookup.vdsat_for(NMOS, 0.13, "tt", gm_id, folder=tables) < 0.22
    assert math.isclose(lookup.gm_id_for_density(NMOS, 0.13, "tt", 192e-6 / width, folder=tables),
                        gm_id, rel_tol=1e-6)


def test_width_scales_with_current(tables):
    single = lookup.width_for(NMOS, 0.13, "tt", 12, 100e-6, folder=tables)
    double = lookup.width_for(NMOS, 0.13, "tt", 12, 200e-6, folder=tables)
    assert math.isclose(double, 2 * single, rel_tol=1e-12)


def test_missing_table_raises(tables):
    with pytest.raises(FileNotFoundError):
        lookup.width_for(NMOS, 0.13, "ss_hot", 12, 100e-6, folder=tables)
    with pytest.raises(FileNotFoundError):
        lookup.load(NMOS, 0.13, "tt", vds=0.2, folder=tables)


@pytest.mark.parametrize("gm_id", [50, 0.5])
def test_gm_id_out_of_range_raises(tables, gm_id):
    with pytest.raises(ValueError, match="outside"):
        lookup.width_for(NMOS, 0.13, "tt", gm_id, 100e-6, folder=tables)


def test_density_out_of_range_raises(tables):
    with pytest.raises(ValueError, match="outside"):
        lookup.gm_id_for_density(NMOS, 0.13, "tt", 1.0, folder=tables)


@pytest.mark.parametrize("garble", [
    lambda cells: cells[:-1],
    lambda cells: cells[:2] + ["x"] + cells[3:],
    lambda cells: cells[:2] + ["nan"] + cells[3:],
])
def test_garbled_line_raises(tables, tmp_path, garble):
    name = lookup.table_name(NMOS, 0.13, "tt")
    lines = (tables / name).read_text().splitlines()
    lines[5] = ",".join(garble(lines[5].split(",")))
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=":6:"):
        lookup.width_for(NMOS, 0.13, "tt", 12, 100e-6, folder=tmp_path)


def test_wrong_header_raises(tables, tmp_path):
    name = lookup.table_name(NMOS, 0.13, "tt")
    text = (tables / name).read_text().replace("gm_id", "gmid", 1)
    (tmp_path / name).write_text(text)
    with pytest.raises(ValueError, match="header"):
        lookup.load(NMOS, 0.13, "tt", folder=tmp_path)


# WHOLE SWEEP

def test_build_and_report(tmp_path, capsys):
    assert gmid.main(["--out", str(tmp_path)]) == 0
    count = sum(len(lengths) for lengths in gmid.LENGTHS.values()) * len(gmid.CORNERS) * len(gmid.VDS)
    assert len(list(tmp_path.glob("*.csv"))) == count

    capsys.readouterr()
    assert report.main(["--tables", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "W = " in printed
    for corner in gmid.CORNERS:
        assert corner in printed
