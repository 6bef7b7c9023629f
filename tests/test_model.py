import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, hibquad  # noqa: E402
from model.hibquad import HIBQUAD, Filter, Integrator, Tap  # noqa: E402
from records import noise_deck_dr_db  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "model_standin.sp"
BOLTZMANN = 1.380649e-23
GM = 2e-3
C = 8e-12


def ideal(g=0.0, gm=GM, c=C, weight=1.4):
    return Integrator(g=g, c=c, taps={"a": Tap(gm), "b": Tap(weight * gm)})


def biquad(one, two):
    return Filter(HIBQUAD, {"a1": one, "a2": two})


# LOOP FIGURES

def test_ideal_integrators_give_the_loop_of_taps_one_and_1_4():
    model = biquad(ideal(), ideal())
    assert model.q == pytest.approx(5 / 7, rel=1e-9)
    assert model.h0 == pytest.approx(1.4, rel=1e-9)
    assert model.w0 == pytest.approx(GM / C, rel=1e-9)
    assert model.cutoff() == pytest.approx(1.0100 * GM / (2 * math.pi * C), rel=2e-4)
    assert abs(model.response(1e3)) == pytest.approx(1.4, rel=1e-6)


def test_node_a_loss_lowers_q_and_h0_by_the_derived_amount():
    loss = 0.05
    model = biquad(ideal(g=loss * GM), ideal(g=loss * GM))
    exact_q = math.sqrt(1 + 1.4 * loss + loss**2) / (1.4 + 2 * loss)
    assert model.q == pytest.approx(exact_q, rel=1e-9)
    assert 5 / 7 - model.q == pytest.approx((2 / 1.4**2 - 1 / 2) * loss, rel=0.15)
    assert model.h0 == pytest.approx(1.4 / (1 + 1.4 * loss + loss**2), rel=1e-9)

    # a negative conductance raises Q instead
    gain = biquad(ideal(g=-loss * GM), ideal(g=-loss * GM))
    assert gain.q > 5 / 7 > model.q


def test_integrators_of_unequal_capacitance_set_w0_by_their_product():
    model = biquad(ideal(c=C), ideal(c=2 * C))
    assert model.w0 == pytest.approx(GM / C / math.sqrt(2), rel=1e-9)
    assert model.q == pytest.approx(math.sqrt(2) / (1.4 * 2), rel=1e-9)


def test_a_node_b_pole_raises_the_cutoff_and_a_loop_without_damping_fails():
    plain = biquad(ideal(), ideal())
    slow = Integrator(g=0, c=C, taps={"a": Tap(GM, pole=1e9), "b": Tap(1.4 * GM, pole=1e9)})
    late = biquad(slow, slow)
    assert late.q == pytest.approx(plain.q)
    assert 1.01 * plain.cutoff() < late.cutoff() < 1.2 * plain.cutoff()
    with pytest.raises(hibquad.ModelError):
        biquad(ideal(weight=0), ideal(weight=0)).q


# NOISE

def test_one_white_source_at_a1_integrates_to_its_closed_form():
    model = biquad(ideal(), ideal())
    frequency = np.geomspace(1.0, 1e12, 221)
    density = 1e-22
    model.noise_frequency = frequency
    model.integrators["a1"].noise = {"mirror": np.full_like(frequency, density)}
    model.integrators["a2"].noise = {}
    model.output_noise_sources = {}

    # integral of |H|^2 df over all frequencies for a second-order low-pass: H0^2 w0 Q / 4
    expected = density * 1.4**2 * model.w0 * model.q / 4
    total = hibquad.integrate(frequency, model.output_noise()[("a1", "mirror")], (1.0, 1e12))
    assert total == pytest.approx(expected, rel=0.01)
    rms = math.sqrt(expected) / 1.4
    assert model.input_noise_rms((1.0, 1e12)) == pytest.approx(rms, rel=0.01)
    assert model.dynamic_range_db(15, (1.0, 1e12)) == pytest.approx(
        20 * math.log10(192e-6 / math.sqrt(2) / rms), abs=0.05)


def test_noise_at_a2_reaches_the_output_with_weight_s_plus_d_over_f():
    model = biquad(ideal(), ideal())
    weight = model.node_transfer([1e3], "a2")[0] / model.response([1e3])[0]
    assert abs(weight) == pytest.approx(1.4, rel=1e-3)


def test_power_law_integration():
    frequency = np.geomspace(1e3, 1e6, 7)
    assert hibquad.integrate(frequency, np.full(7, 2.0), (1e3, 1e6)) == pytest.approx(2 * (1e6 - 1e3))
    assert hibquad.integrate(frequency, 1 / frequency, (1e3, 1e6)) == pytest.approx(math.log(1e3))
    assert hibquad.integrate(frequency, frequency**2, (1e3, 1e6)) == pytest.approx((1e18 - 1e9) / 3)
    with pytest.raises(hibquad.ModelError):
        hibquad.integrate(frequency, np.ones(7), (1e2, 1e6))
    with pytest.raises(hibquad.ModelError):
        hibquad.integrate(frequency, -np.ones(7), (1e3, 1e6))


# FITS

def grid():
    return np.array([10 ** (2 + k / 20) for k in range(141)])


def test_tap_fit_recovers_gm_pole_and_zero():
    frequency = grid()
    for zero in (8e9, -5e9):
        truth = Tap(1.5e-3, pole=3e9, zero=zero)
        tap = hibquad.fit_tap(frequency, truth(2j * math.pi * frequency))
        assert tap.gm == pytest.approx(1.5e-3, rel=1e-6)
        assert tap.pole == pytest.approx(3e9, rel=1e-3)
        assert tap.zero == pytest.approx(zero, rel=1e-3)


def test_node_fit_recovers_a_signed_loss_and_c_eff():
    frequency = grid()
    for g in (4e-5, -3e-6):
        admittance = g + 2j * math.pi * frequency * 6e-12
        assert hibquad.fit_node(frequency, admittance) == pytest.approx((g, 6e-12), rel=1e-6)
    with pytest.raises(hibquad.ModelError):
        hibquad.fit_node(frequency, 1e-5 - 2j * math.pi * frequency * 6e-12)


def test_a_tap_of_no_gain_fails():
    frequency = grid()
    with pytest.raises(hibquad.ModelError):
        hibquad.fit_tap(frequency, np.zeros_like(frequency, dtype=complex))


# NOISE GROUPS

def test_device_groups_follow_block_and_device_type():
    assert hibquad.device_group("onoise_n.xint1.x12.nsg13_lv_nmos") == "mirror"
    assert hibquad.device_group("onoise_n.xint2.xsp3.nsg13_lv_pmos") == "array"
    assert hibquad.device_group("onoise_r.xint1.x233.r1") == "passive"
    assert hibquad.device_group("onoise_n.xcm2.xpd.nsg13_lv_pmos") == "cmff"
    assert hibquad.device_group("onoise_n.xdyn.xm4r.nsg13_lv_nmos") == "bias"
    assert hibquad.device_group("onoise_rinp") == "source"
    assert hibquad.device_group("onoise_rref") == "bench"
    with pytest.raises(hibquad.ModelError):
        hibquad.device_group("onoise_n.xother.x1.nsg13_lv_nmos")


def test_grouped_noise_keeps_device_totals_only():
    frequency = np.array([1e4, 1e5])
    plot = {"frequency": frequency,
            "onoise_spectrum": np.array([3.0, 5.0]),
            "onoise_n.xint1.x1.nsg13_lv_nmos": np.array([1.0, 2.0]),
            "onoise_n.xint1.x1.nsg13_lv_nmos_flicker": np.array([0.5, 1.0]),
            "onoise_n.xcm1.x2.nsg13_lv_pmos": np.array([2.0, 3.0])}
    groups = hibquad.grouped_noise(plot, gain_squared=np.array([2.0, 10.0]))
    assert groups["mirror"] == pytest.approx([2.0, 20.0])
    assert groups["cmff"] == pytest.approx([4.0, 30.0])
    plot["onoise_spectrum"] = np.array([6.0, 5.0])
    with pytest.raises(hibquad.ModelError):
        hibquad.grouped_noise(plot)


# READERS

def test_missing_and_garbled_block_results_fail(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(tmp_path / "none.dat", ["v_re"])
    good = "frequency v_re v_im\n1e2 1 2\n1e3 3 4\n"
    (tmp_path / "good.dat").write_text(good)
    data = blocks.complex_columns(tmp_path / "good.dat", ["v"])
    assert data["v"] == pytest.approx([1 + 2j, 3 + 4j])
    for name, text in (("short.dat", good.replace("3 4", "3")), ("word.dat", good.replace("3 4", "3 x")),
                       ("order.dat", good.replace("1e3", "1e1")), ("named.dat", good.replace("v_im", "w_im")),
                       ("nan.dat", good.replace("3 4", "3 nan"))):
        (tmp_path / name).write_text(text)
        with pytest.raises(blocks.BlockError):
            blocks.complex_columns(tmp_path / name, ["v"])


def test_a_truncated_rawfile_fails(tmp_path):
    raw = ("Title: t\nDate: d\nPlotname: noise\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
           "Variables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nValues:\n"
           " 0\t1e4\n\t2e-18\n\n 1\t1e5\n\t1e-18\n")
    (tmp_path / "good.raw").write_text(raw)
    assert blocks.read_raw(tmp_path / "good.raw")["onoise_spectrum"] == pytest.approx([2e-18, 1e-18])
    (tmp_path / "cut.raw").write_text(raw[:-8])
    with pytest.raises(blocks.BlockError):
        blocks.read_raw(tmp_path / "cut.raw")
    (tmp_path / "none.raw").write_text(raw.replace("No. Points: 2\n", ""))
    with pytest.raises(blocks.BlockError):
        blocks.read_raw(tmp_path / "none.raw")


def test_unmeasured_or_unprinted_cutoffs_fail():
    text = "\n".join(f"fc{code}_mhz = {10 + code}" for code in range(16))
    assert blocks.filter_cutoffs(text)[15] == pytest.approx(25e6)
    with pytest.raises(blocks.BlockError):
        blocks.filter_cutoffs(text.replace("fc7_mhz = 17", "fc7_mhz = -1e-06"))
    with pytest.raises(blocks.BlockError):
        blocks.filter_cutoffs(text.replace("fc7_mhz = 17", ""))


def test_compose_swaps_cells_for_the_netlist_and_sets_parameters(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ip/hq_int.sp\n.include benches/fixture.sp\n.csparam perdec=20\n.end\n")
    text = blocks.compose(deck, "/h.spice", "/n.spice", tmp_path, {"perdec": 10}).read_text()
    assert text.splitlines()[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert "ip/hq_int.sp" not in text and f".include {ROOT / 'benches/fixture.sp'}" in text
    assert ".csparam perdec=10" in text
    with pytest.raises(blocks.BlockError):
        blocks.compose(deck, "/h.spice", "/n.spice", tmp_path, {"points": 10})


# THE NODE DECK AGAINST THE TOP LEVEL

def connections(path, ammeters=False):
    nets = {}
    lines = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if ammeters and len(fields) == 4 and re.fullmatch(r"vt[ab]\d[pn]", fields[0]) and fields[3] == "0":
            nets[fields[2]] = fields[1]
        if fields and re.fullmatch(r"x(int|cm|bias|dyn|w)\w*", fields[0]):
            lines[fields[0]] = fields[1:]
    return {name: [nets.get(net, net) for net in fields] for name, fields in lines.items()}


def test_the_node_deck_wires_the_blocks_as_the_top_level_does():
    top = connections(ROOT / "ip" / "hibquad.sp")
    deck = connections(blocks.NODES_DECK, ammeters=True)
    assert deck == top


# END TO END ON THE STAND-IN

def run_standin(tmp_path, netlist=STANDIN, args=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = tmp_path / "header.spice"
    header.write_text("* stand-in\n.param vdd=1.2\n.temp 27\n.option method=gear reltol=1e-4\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path), HOME=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"), *args], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done, figures


def test_the_model_reads_the_stand_in_blocks_and_meets_its_filter(tmp_path):
    done, figures = run_standin(tmp_path)
    assert done.returncode == 0, done.stderr

    # fits against the stand-in's own values
    data = blocks.read_nodes(tmp_path)
    for code in (0, 15):
        fitted = hibquad.integrators({"a1": data["a1"][code], "a2": data["a2"][code]})
        one, two = fitted["a1"], fitted["a2"]
        gm = (1 + code) * 100e-6
        for integrator in (one, two):
            assert integrator.taps["a"].gm == pytest.approx(gm, rel=1e-3)
            assert integrator.taps["b"].gm == pytest.approx(1.4 * gm, rel=1e-3)
        assert one.taps["a"].pole == pytest.approx(2e9, rel=0.01)
        assert one.g == pytest.approx(10e-6 + 1e-6, rel=0.01)          # and the source's 1 MOhm
        assert two.g == pytest.approx(10e-6, rel=0.01)
        assert one.c == pytest.approx(5e-12 + 0.2e-12 + 60e-15, rel=0.005)   # bench and wire
        assert two.c == pytest.approx(5e-12 + 60e-15, rel=0.005)

    # the model against the ac bench on the same blocks
    assert figures["fc_error_pct"] < 0.5
    known = biquad(
        Integrator(g=11e-6, c=5.26e-12, taps={"a": Tap(1.6e-3, pole=2e9), "b": Tap(2.24e-3, pole=2e9)}),
        Integrator(g=10e-6, c=5.06e-12, taps={"a": Tap(1.6e-3, pole=2e9), "b": Tap(2.24e-3, pole=2e9)}))
    assert figures["fc15_mhz"] == pytest.approx(known.cutoff() / 1e6, rel=0.003)

    # the noise of the four 100 kOhm and two 1 MOhm resistors, against the noise bench
    deck = blocks.compose(ROOT / "benches" / "noise.sp", tmp_path / "header.spice", STANDIN, tmp_path)
    bench = noise_deck_dr_db(deck, tmp_path)
    assert figures["dr_db"] == pytest.approx(bench, abs=0.1)
    assert 70 < bench < 100


def test_the_model_bench_fails_when_a_simulation_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(STANDIN.read_text().replace(".subckt hq_cmff", ".subckt hq_cmff_gone"))
    done, figures = run_standin(tmp_path, netlist=broken)
    assert done.returncode != 0
    assert "fc_error_pct" not in figures


def test_the_model_bench_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
