import math
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, hibquad  # noqa: E402
from model.hibquad import HIBQUAD, HIBQUAD3, Filter, Integrator, Landing, Tap, Topology  # noqa: E402

GM = 2e-3
C = 8e-12
WU = GM / C


def integrator(a, b, pole=math.inf, zero=math.inf):
    return Integrator(g=0.0, c=C, taps={"a": Tap(a * GM, pole, zero), "b": Tap(b * GM, pole, zero)}, unit_gm=GM)


def biquad():
    return Filter(HIBQUAD, {"a1": integrator(1, 1.4), "a2": integrator(1, 1.4)})


def third(g=1.8, o=2.0, topology=HIBQUAD3, **tap):
    return Filter(topology, {"a0": integrator(2.6, 1.4, **tap), "a1": integrator(1, 1.4, **tap),
                             "a2": integrator(g, o, **tap)})


def relanded(topology, old, new):
    return replace(topology, landings=tuple(new if landing == old else landing for landing in topology.landings))


# KNOWN ANSWERS

def test_the_ideal_biquad():
    model = biquad()
    assert model.w0 == pytest.approx(WU, rel=1e-9)
    assert model.q == pytest.approx(0.7143, abs=1e-4)
    assert model.h0 == pytest.approx(1.4, rel=1e-9)
    assert model.cutoff() * 2 * math.pi / WU == pytest.approx(1.0100, abs=2e-4)
    assert model.overshoot_pct() == pytest.approx(100 * math.exp(-math.pi * 0.7 / math.sqrt(1 - 0.49)), abs=0.01)


def test_the_ideal_third_order_loop():
    model = third()
    assert model.real_pole / WU == pytest.approx(1.4, rel=1e-6)
    assert model.w0 / WU == pytest.approx(math.sqrt(1.8), rel=1e-6)
    assert model.q == pytest.approx(math.sqrt(1.8) / 1.4, rel=1e-6)
    assert model.h0 == pytest.approx(2.6 * 2.0 / (1.4 * 1.8), rel=1e-9)
    assert model.cutoff() * 2 * math.pi / WU == pytest.approx(1.32, abs=0.005)
    assert model.overshoot_pct() == pytest.approx(7.6, abs=0.1)
    assert sorted(np.abs(model.poles()) / WU) == pytest.approx([math.sqrt(1.8), math.sqrt(1.8), 1.4], rel=1e-6)


def test_swings_at_full_scale():
    swings = third().swings()
    assert swings["a0"] == pytest.approx(1 / (2 * 1.4), rel=1e-3)
    assert swings["a1"] == pytest.approx(0.49, abs=0.01)
    assert swings["a2"] == pytest.approx(2.6 / (1.4 * 1.8) / 2, rel=1e-3)
    assert biquad().swings()["a2"] == pytest.approx(0.5, rel=1e-3)


def test_g_trades_overshoot_against_rejection():
    low, high = third(g=1.6, o=1.8), third(g=2.0, o=2.2)
    assert low.overshoot_pct() < third().overshoot_pct() < high.overshoot_pct()
    assert high.overshoot_pct() == pytest.approx(8.3, abs=0.1)
    assert low.h0 == pytest.approx(2.6 * 1.8 / (1.4 * 1.6), rel=1e-9)


# WRONG LANDINGS

def test_an_uncrossed_forward_tap_turns_the_sign():
    forward = Landing("a0", "a", "a1", crossed=True)
    model = third(topology=relanded(HIBQUAD3, forward, replace(forward, crossed=False)))
    assert model.h0 == pytest.approx(-third().h0, rel=1e-9)


def test_a_crossed_feedback_tap_leaves_no_stable_loop():
    feedback = Landing("a2", "a", "a1", crossed=False)
    model = third(topology=relanded(HIBQUAD3, feedback, replace(feedback, crossed=True)))
    with pytest.raises(hibquad.ModelError):
        model.q
    with pytest.raises(hibquad.ModelError):
        model.overshoot_pct()


def test_a_landing_on_no_node_or_a_missing_tap_fails():
    stray = Topology(nodes=("a1", "a2"), input="a1",
                     landings=HIBQUAD.landings + (Landing("a2", "b", "a3", crossed=False),))
    with pytest.raises(hibquad.ModelError):
        Filter(stray, {"a1": integrator(1, 1.4), "a2": integrator(1, 1.4)})
    with pytest.raises(hibquad.ModelError):
        Filter(HIBQUAD, {"a1": integrator(1, 1.4), "a2": Integrator(g=0, c=C, taps={"a": Tap(GM)})})
    with pytest.raises(hibquad.ModelError):
        Filter(HIBQUAD3, {"a1": integrator(1, 1.4), "a2": integrator(1, 1.4)})


# TAP POLES AND ZEROS

@pytest.mark.parametrize("zero", [math.inf, 6e9, -4e9])
def test_the_step_model_is_the_same_filter(zero):
    model = third(pole=1.5e9, zero=zero)
    e, a, b, c, f = model._state_space()
    a, b = np.linalg.solve(e, a), np.linalg.solve(e, b)
    for frequency in (1e6, 3e7, 2e8):
        s = 2j * math.pi * frequency
        state = np.linalg.solve(s * np.eye(len(a)) - a, b)
        assert (c + s * f) @ state == pytest.approx(model.response(frequency), rel=1e-9)


def test_tap_poles_raise_overshoot_and_cutoff():
    plain, late = third(), third(pole=1e9)
    assert late.overshoot_pct() > plain.overshoot_pct() + 0.5
    assert late.cutoff() > plain.cutoff()


# NODE RUNS

def test_a_missing_or_garbled_node_run_gives_no_model(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    with pytest.raises(blocks.BlockError):
        blocks.read_nodes(source, noise=False)

    frequency = np.geomspace(100, 1e9, 141)
    s = 2j * math.pi * frequency
    v = 1 / (1e-5 + s * 6e-12)
    for code in blocks.CODES:
        for node, names in (("a1", ("v", "tap_a", "tap_b", "out")), ("a2", ("v", "tap_a", "tap_b"))):
            columns = {"v": v, "tap_a": 1e-3 * v, "tap_b": 1.4e-3 * v, "out": 0 * v}
            header = "frequency " + " ".join(f"{name}_{part}" for name in names for part in ("re", "im"))
            rows = [" ".join([f"{f:.9g}"] + [f"{getattr(columns[name][k], part):.9g}" for name in names
                                             for part in ("real", "imag")]) for k, f in enumerate(frequency)]
            (source / f"{node}_ac_{code}.dat").write_text(header + "\n" + "\n".join(rows) + "\n")
    data = blocks.read_nodes(source, noise=False)
    model = hibquad.from_runs({"a1": data["a1"][15], "a2": data["a2"][15]})
    assert model.integrators["a2"].taps["a"].gm == pytest.approx(1e-3, rel=1e-6)

    garbled = tmp_path / "garbled"
    shutil.copytree(source, garbled)
    path = garbled / "a2_ac_7.dat"
    path.write_text(path.read_text().replace("e-", "e~", 1))
    with pytest.raises(blocks.BlockError):
        blocks.read_nodes(garbled, noise=False)
    (source / "a1_ac_3.dat").unlink()
    with pytest.raises(blocks.BlockError):
        blocks.read_nodes(source, noise=False)
