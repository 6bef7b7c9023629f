import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "analysis"))
import offset_sources as analysis  # noqa: E402

CELLS = """\
.subckt hq_int ap an oap oan obp obn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss
xm1p bp ap vss vss sg13_lv_nmos w=10u l=0.3u ng=5
xm3p ap vbi bp vss sg13_lv_nmos w=40u l=0.5u ng=5
xsfp sp0 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
.ends hq_int
.subckt hq_cmff ap an vbi oap oan obp obn pdb vdd vss
xsp sp ap vss vss sg13_lv_nmos w=6u l=0.3u ng=3
.ends hq_cmff
"""

RUN_DECK = """\
* run at tt, 1.2 V, 27 C
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.include cells.spice
.subckt hibquad inp inn outp outn code0 code1 code2 code3 pd iref vdd vss
xint1 inp inn an2 ap2 inp inn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int
xcm1 inp inn vbi an2 ap2 inp inn pdb vdd vss hq_cmff
xint2 ap2 an2 inp inn outp outn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss hq_int
.ends hibquad
iref 0 iref 12u
.param ib0=12u ib15=192u
isp 0 inp sin(0 {ib0/2} 1meg)
isn 0 inn sin(0 {-ib0/2} 1meg)
.control
tran 2n 4u 0 2n
.endc
.end
"""

AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}


def device(name):
    return analysis.find_device(analysis.subcircuit(CELLS, "hq_int"), name)


# KIT AND SIGMA

def test_kit_avt_is_read(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n")
    assert analysis.kit_avt(path) == {"nmos": pytest.approx(3.9e-3), "pmos": pytest.approx(2.2e-3)}


def test_kit_avt_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    with pytest.raises(analysis.AnalysisError, match="pmos"):
        analysis.kit_avt(path)
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = x\n.param sg13g2_lv_pmos_delvto_mm = 0.0022\n")
    with pytest.raises(analysis.AnalysisError):
        analysis.kit_avt(path)
    with pytest.raises(analysis.AnalysisError, match="cannot read"):
        analysis.kit_avt(tmp_path / "absent.lib")


def test_sigma_uses_total_width():
    # 5 fingers of 2u/0.3u: 3.9 mV um over sqrt(3 um2), not over one finger's 0.6 um2
    assert analysis.sigma_vt(device("xm1p"), AVT) == pytest.approx(2.2517e-3, rel=1e-4)
    assert analysis.sigma_vt(device("xsfp"), AVT) == pytest.approx(0.38891e-3, rel=1e-4)


def test_spice_numbers():
    assert analysis.spice_number("0.3u") == pytest.approx(0.3e-6)
    assert analysis.spice_number("12u") == pytest.approx(12e-6)
    with pytest.raises(analysis.AnalysisError):
        analysis.spice_number("3meg")


# INJECTIONS

def test_current_injection_direction():
    # + conducts more: NMOS drain to source, PMOS source to drain
    lines, gate = analysis.injection_lines(device("xm1p"), "i", 0.5e-6)
    assert gate is None
    assert lines[0].split()[:3] == ["iof_xm1p", "bp", "vss"]
    assert float(lines[0].split()[4]) == pytest.approx(0.5e-6)
    lines, _ = analysis.injection_lines(device("xsfp"), "i", 0.5e-6)
    assert lines[0].split()[:3] == ["iof_xsfp", "vdd", "sp0"]


def test_gate_offset_sign():
    # V(new gate) - V(gate) is +sigma for NMOS and -sigma for PMOS, both conduct more
    lines, gate = analysis.injection_lines(device("xm1p"), "vt", 2e-3)
    fields = lines[0].split()
    assert fields[1:3] == [gate, "ap"] and float(fields[4]) == pytest.approx(2e-3)
    lines, gate = analysis.injection_lines(device("xsfp"), "vt", 2e-3)
    fields = lines[0].split()
    assert fields[1:3] == [gate, "vbp"] and float(fields[4]) == pytest.approx(-2e-3)


def test_injected_value_is_gm_times_sigma():
    key = ("int2", "xm1p")
    points = {key: {"gm": 285.7e-6, "ids": 13.79e-6}}
    sigma = {key: 2.2517e-3}
    current = analysis.Injection("int2", "xm1p", "i", -2.0)
    gate = analysis.Injection("int2", "xm1p", "vt", 0.5)
    assert analysis.injected_value(current, points, sigma) == pytest.approx(-2 * 0.6433e-6, rel=1e-3)
    assert analysis.injected_value(gate, points, sigma) == pytest.approx(1.1259e-3, rel=1e-4)


def test_netlist_touches_one_instance_only():
    deck = analysis.parse_run_deck(RUN_DECK)
    injection = analysis.Injection("int2", "xm1p", "vt", 1.0)
    netlist = analysis.build_netlist(CELLS, deck["top"], (injection,), {injection: 2e-3})
    assert ".subckt hq_int_int2 " in netlist
    assert netlist.count(".subckt hq_int ") == 1
    top = netlist[netlist.index(".subckt hibquad"):]
    assert top.splitlines()[1].split()[-1] == "hq_int"        # xint1 untouched
    assert top.splitlines()[3].split()[-1] == "hq_int_int2"   # xint2 rewired
    variant = analysis.subcircuit(netlist, "hq_int_int2")
    assert "xm1p bp ap_vt_xm1p vss vss" in variant
    assert "vof_xm1p ap_vt_xm1p ap dc 2.0" in variant
    assert "xm1p bp ap vss vss" in analysis.subcircuit(netlist, "hq_int")


def test_unknown_device_or_double_injection_fails():
    deck = analysis.parse_run_deck(RUN_DECK)
    missing = analysis.Injection("int1", "xnone", "i", 1.0)
    with pytest.raises(analysis.AnalysisError, match="xnone"):
        analysis.build_netlist(CELLS, deck["top"], (missing,), {missing: 1e-6})
    one = analysis.Injection("int1", "xm1p", "i", 1.0)
    two = analysis.Injection("int1", "xm1p", "vt", 1.0)
    with pytest.raises(analysis.AnalysisError, match="twice"):
        analysis.build_netlist(CELLS, deck["top"], (one, two), {one: 1e-6, two: 1e-3})
    with pytest.raises(analysis.AnalysisError, match="MOS"):
        cells = CELLS.replace(".ends hq_int", "xr a b rhigh w=1u l=1u\n.ends hq_int")
        analysis.find_device(analysis.subcircuit(cells, "hq_int"), "xr")


# DECKS

def test_run_deck_without_header_line_fails():
    with pytest.raises(analysis.AnalysisError, match=".temp"):
        analysis.parse_run_deck(RUN_DECK.replace(".temp 27\n", ""))
    with pytest.raises(analysis.AnalysisError, match="cells"):
        analysis.parse_run_deck(RUN_DECK.replace(".include cells.spice\n", ""))


def test_dc_deck_has_no_input_and_its_own_control():
    deck = analysis.parse_run_deck(RUN_DECK)
    thd, dc = analysis.decks(deck, "netlist.spice")
    assert "isp 0 inp" in thd and "isp 0 inp" not in dc
    assert "tran 2n 3e-06 0 2n" in dc and "wrdata dc.dat iout" in dc
    assert "let iout = -(vmp#branch - vmn#branch)" in dc
    assert ".subckt hibquad" not in thd and ".include netlist.spice" in thd
    with pytest.raises(analysis.AnalysisError, match="isp"):
        analysis.quiet_bench([line for line in deck["bench"] if not line.startswith("isn")])


def test_bias_scale_moves_iref_and_ib0_together():
    deck = analysis.parse_run_deck(RUN_DECK)
    scaled = analysis.scale_bias(deck["bench"], 2.0)
    assert "iref 0 iref 2.400000000e-05" in scaled
    assert any(line.startswith(".param ib0=2.400000000e-05 ib15=192u") for line in scaled)
    with pytest.raises(analysis.AnalysisError, match="iref"):
        analysis.scale_bias([line for line in deck["bench"] if not line.startswith("iref")], 2.0)


# OPERATING POINT AND FIGURES

def test_op_lines_are_parsed():
    probes = {("int2", "xm1p"): "nmos", ("cmff1", "xsp"): "nmos"}
    text = """
@n.xdut.xint2.xm1p.nsg13_lv_nmos[gm] = 2.8570e-04
@n.xdut.xint2.xm1p.nsg13_lv_nmos[ids] = 1.3790e-05
@n.xdut.xcm1.xsp.nsg13_lv_nmos[gm] = 1.7270e-04
@n.xdut.xcm1.xsp.nsg13_lv_nmos[ids] = 8.3500e-06
"""
    points = analysis.parse_op(text, probes)
    assert points[("int2", "xm1p")] == {"gm": pytest.approx(285.7e-6), "ids": pytest.approx(13.79e-6)}
    with pytest.raises(analysis.AnalysisError, match="xcm1.xsp"):
        analysis.parse_op(text.replace("[ids] = 8.3500e-06", "[ids] = garbled"), probes)
    with pytest.raises(analysis.AnalysisError, match="int2.xm1p"):
        analysis.parse_op("\n".join(text.splitlines()[2:]), probes)


def test_thd_figures_must_all_be_there():
    text = "thd_dbc = -43.3\nfund_ua = 16.7\nhd2_dbc = -53.3\nhd3_dbc = -43.0\ndc_ua = 1.2\n"
    assert analysis.parse_figures(text)["hd2_dbc"] == pytest.approx(-53.3)
    with pytest.raises(analysis.AnalysisError, match="hd3_dbc"):
        analysis.parse_figures(text.replace("hd3_dbc = -43.0\n", ""))
    with pytest.raises(analysis.AnalysisError):
        analysis.parse_figures(text + "Error: something\n")
    with pytest.raises(analysis.AnalysisError):
        analysis.parse_figures(text.replace("-53.3", "nan"))


def write_record(path, time, value):
    np.savetxt(path, np.column_stack((time, value)), fmt=" %.10e  %.10e ")
    return path


def test_dc_offset_is_mean_of_last_microsecond(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    value = np.where(time < 2e-6, 5e-6, 1.5e-6) + 0.2e-6 * np.sin(2 * np.pi * 4e6 * time)
    last, drift = analysis.dc_offset(write_record(tmp_path / "dc.dat", time, value))
    assert last == pytest.approx(1.5e-6, abs=2e-9)
    assert drift == pytest.approx(-3.5e-6, abs=2e-8)


def test_short_dc_record_fails(tmp_path):
    time = np.linspace(0, 2.5e-6, 101)
    with pytest.raises(analysis.AnalysisError, match="before"):
        analysis.dc_offset(write_record(tmp_path / "dc.dat", time, np.zeros_like(time)))


def test_hd2_phasor_size_and_sign(tmp_path):
    time = np.linspace(0, 4e-6, 8001)
    phase = 2 * np.pi * 1e6 * time
    plus = analysis.hd2_phasor(write_record(tmp_path / "p.dat", time, 8e-6 * np.sin(phase) + 8e-8 * np.cos(2 * phase)))
    minus = analysis.hd2_phasor(write_record(tmp_path / "m.dat", time, 8e-6 * np.sin(phase) - 8e-8 * np.cos(2 * phase)))
    shifted = analysis.hd2_phasor(write_record(tmp_path / "s.dat", time,
                                               8e-6 * np.sin(phase + 1.0) + 8e-8 * np.cos(2 * phase + 2.0)))
    assert abs(plus) == pytest.approx(0.01, rel=1e-3)
    assert minus == pytest.approx(-plus, abs=1e-5)
    assert shifted == pytest.approx(plus, abs=1e-5)  # a time shift does not move it


# SUPERPOSITION AND BUDGET

def test_bad_signs_line_up_the_phasors():
    phasors = [0.01 * cmath.exp(1j * 1.2), -0.004 * cmath.exp(1j * 1.3), 0.002 * cmath.exp(1j * -1.9)]
    assert analysis.bad_signs(phasors) == [1, -1, -1]


def test_prediction_adds_signed_differences():
    reference = {"hd2": 0j, "offset_ua": 0.1}
    singles = [{"hd2": 0.002 + 0j, "offset_ua": 1.1}, {"hd2": -0.001 + 0j, "offset_ua": -0.4}]
    hd2, offset = analysis.predicted(reference, singles, [1, -1])
    assert hd2 == pytest.approx(20 * math.log10(0.003))
    assert offset == pytest.approx(0.1 + 1.0 + 0.5)


def test_budget_sums_powers_per_family():
    reference = {"hd2": 0j, "offset_ua": 0.0}
    singles = []
    for device, hd2, offset in (("xm1p", 0.002, 1.0), ("xm1n", -0.002, -1.0), ("xtbp", 0.0, 1.0)):
        case = analysis.Case(device, (analysis.Injection("int2", device, "vt", 1.0),), "single")
        case.figures = {"hd2": complex(hd2), "offset_ua": offset}
        singles.append(case)
    rows, totals = analysis.budget(reference, singles)
    assert totals["vt"][0] == pytest.approx(8e-6)
    assert totals["vt"][1] == pytest.approx(3.0)
    assert rows[("vt", "int2 M1")] == [pytest.approx(8e-6), pytest.approx(2.0)]
    assert rows[("vt", "int2 tap b")][0] == 0


def test_draws_of_one_source():
    # one source: |HD2| follows |offset| exactly, and the worst of 8 half-normal draws has a median of about 1.73 sigma
    reference = {"hd2": 0j, "offset_ua": 0.0}
    case = analysis.Case("one", (analysis.Injection("int2", "xm1p", "vt", 1.0),), "single")
    case.figures = {"hd2": 0.001 + 0j, "offset_ua": 1.0}
    worst, correlation = analysis.draws(reference, [case], "vt", trials=4000)
    assert correlation == pytest.approx(1.0)
    assert worst == pytest.approx(-60 + 20 * math.log10(1.73), abs=0.3)
