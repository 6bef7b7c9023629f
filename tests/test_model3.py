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
from model import bench, blocks, hibquad  # noqa: E402
from model.hibquad import HIBQUAD3, OUTPUT, Filter, Integrator, Tap  # noqa: E402
from records import noise_deck_dr_db  # noqa: E402

DESIGN = bench.DESIGNS["hibquad3"]
STANDIN = ROOT / "tests" / "cases" / "model_standin3.sp"
TOP = ROOT / "ip" / "hq3_filter.sp"
FIXTURE = ROOT / "benches" / "hibquad3" / "fixture.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
GM = 2e-3
C = 8e-12
WU = GM / C
FINGERS = {"a0": 13, "a1": 5, "a2": 9}


def ideal(a, b, g=0.0, pole=math.inf):
    return Integrator(g=g, c=C, taps={"a": Tap(a * GM, pole), "b": Tap(b * GM, pole)}, unit_gm=GM)


def architecture(**options):
    """The architecture's loop: f0 2.6, d0 1.4, f 1, d 1.4, g 1.8, o 2.0."""
    return Filter(HIBQUAD3, {"a0": ideal(2.6, 1.4, **options), "a1": ideal(1, 1.4, **options),
                             "a2": ideal(1.8, 2.0, **options)})


# SYNTHETIC NODE RUNS
# what the node deck writes for a known filter: each node driven by 1 A with the others held

def write_node_runs(folder, model, frequency=np.geomspace(100, 1e9, 141)):
    folder.mkdir(parents=True, exist_ok=True)
    s = 2j * math.pi * frequency
    for node in HIBQUAD3.nodes:
        integrator = model.integrators[node]
        admittance = integrator.admittance(s)
        for landing in HIBQUAD3.landings:
            if landing.source == node and landing.node == node:
                admittance = admittance + landing.sign * integrator.taps[landing.tap](s)
        columns = {"v": 1 / admittance}
        for name, tap in integrator.taps.items():
            columns[f"tap_{name}"] = tap(s) * columns["v"]
        names = DESIGN.columns[node]
        header = "frequency " + " ".join(f"{name}_{part}" for name in names for part in ("re", "im"))
        rows = [" ".join([f"{f:.12g}"] + [f"{getattr(columns[name][k], part):.12g}" for name in names
                                          for part in ("real", "imag")]) for k, f in enumerate(frequency)]
        for code in blocks.CODES:
            (folder / f"{node}_ac_{code}.dat").write_text(header + "\n" + "\n".join(rows) + "\n")


def fitted(folder, code=15):
    data = blocks.read_nodes(folder, noise=False, columns=DESIGN.columns)
    return hibquad.from_runs({node: data[node][code] for node in HIBQUAD3.nodes}, HIBQUAD3, FINGERS)


def test_ideal_node_runs_give_the_architectures_third_order_loop(tmp_path):
    write_node_runs(tmp_path, architecture())
    model = fitted(tmp_path)
    assert model.real_pole / WU == pytest.approx(1.4, rel=1e-5)
    assert model.w0 / WU == pytest.approx(1.342, abs=1e-3)
    assert model.q == pytest.approx(0.958, abs=1e-3)
    assert model.h0 == pytest.approx(2.06, abs=0.005)
    assert model.cutoff() * 2 * math.pi / WU == pytest.approx(1.32, abs=0.005)
    for node in HIBQUAD3.nodes:
        assert model.integrators[node].c == pytest.approx(C, rel=1e-6)
        assert abs(model.integrators[node].g) < 1e-9
    assert model.integrators["a0"].unit == pytest.approx(2.6 * GM * 5 / 13, rel=1e-6)
    assert model.integrators["a2"].unit == pytest.approx(GM, rel=1e-6)


def test_node_runs_of_lossy_integrators_give_back_their_loss_and_tap_poles(tmp_path):
    known = architecture(g=2e-5, pole=2e9)
    write_node_runs(tmp_path, known)
    model = fitted(tmp_path)
    for node in HIBQUAD3.nodes:
        integrator = model.integrators[node]
        assert integrator.g == pytest.approx(2e-5, rel=1e-3)
        assert integrator.c == pytest.approx(C, rel=2e-3)
        for name, tap in integrator.taps.items():
            assert tap.gm == pytest.approx(known.integrators[node].taps[name].gm, rel=1e-6)
            assert tap.pole == pytest.approx(2e9, rel=1e-3)
    assert model.cutoff() == pytest.approx(known.cutoff(), rel=1e-3)


def test_a_missing_or_garbled_hibquad3_node_run_fails_by_name(tmp_path):
    source = tmp_path / "source"
    write_node_runs(source, architecture())
    fitted(source)

    garbled = tmp_path / "garbled"
    shutil.copytree(source, garbled)
    path = garbled / "a2_ac_7.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.BlockError, match="a2_ac_7.dat"):
        fitted(garbled)

    # a section run written with hibquad's output column
    columns = tmp_path / "columns"
    shutil.copytree(source, columns)
    path = columns / "a0_ac_0.dat"
    path.write_text(path.read_text().replace("tap_b_im", "tap_b_im out_re", 1))
    with pytest.raises(blocks.BlockError, match="a0_ac_0.dat: columns"):
        fitted(columns)

    (source / "a0_ac_11.dat").unlink()
    with pytest.raises(blocks.BlockError, match="a0_ac_11.dat: no such file"):
        fitted(source)


def test_hibquads_node_runs_are_not_read_as_hibquad3(tmp_path):
    for node, names in blocks.NODE_COLUMNS.items():
        header = "frequency " + " ".join(f"{name}_{part}" for name in names for part in ("re", "im"))
        for code in blocks.CODES:
            (tmp_path / f"{node}_ac_{code}.dat").write_text(header + "\n1e2" + " 1" * 2 * len(names) + "\n")
    with pytest.raises(blocks.BlockError, match="a0_ac_0.dat"):
        blocks.read_nodes(tmp_path, noise=False, columns=DESIGN.columns)


def test_tap_fingers_follow_the_top_levels_parameters(tmp_path):
    assert blocks.tap_fingers(DESIGN.nodes_deck) == {"a0": 13, "a1": 5, "a2": int(parameter("feedback_fingers"))}
    assert blocks.tap_fingers(blocks.NODES_DECK) == {}
    deck = tmp_path / "nodes.sp"
    deck.write_text(DESIGN.nodes_deck.read_text().replace("tap_a={feedback_fingers}", "tap_a={feedback}"))
    with pytest.raises(blocks.BlockError, match="xint2"):
        blocks.tap_fingers(deck)


# THE NODE DECK AGAINST THE TOP LEVEL

def parameter(name):
    found = re.findall(rf"^\.param\b.*\b{name}\s*=\s*(\S+)", TOP.read_text(), re.M)
    assert len(found) == 1, name
    return found[0]


def instances(path, ammeters=False):
    """Every subcircuit instance by name, its nets and parameters, ammeter nets taken back to their landings."""
    nets = {}
    lines = {}
    for line in blocks.deck_lines(path):
        fields = line.split()
        if ammeters and len(fields) == 4 and re.fullmatch(r"vt[ab]\d[pn]", fields[0]) and fields[3] == "0":
            nets[fields[2]] = fields[1]
        if fields and fields[0].lower().startswith("x"):
            lines[fields[0]] = fields[1:]
    return {name: [nets.get(field, field) for field in fields] for name, fields in lines.items()}


def test_the_hibquad3_node_deck_wires_the_cells_as_the_top_level_does():
    top = instances(TOP)
    deck = instances(DESIGN.nodes_deck, ammeters=True)
    assert deck == top
    assert {"xint0", "xint1", "xint2", "xcm0", "xcm1", "xcm2", "xbias", "xdyn", "xtrim", "xbar", "xcmp", "xwa1p",
            "xrvbi"} <= set(deck)


def test_the_hibquad3_node_deck_keeps_the_fixture():
    # the node deck holds hq3_filter, which has no clk, rst_n, cal, sel or done
    lines = set(DESIGN.nodes_deck.read_text().splitlines())
    for line in FIXTURE.read_text().splitlines():
        if line.strip() and not line.startswith(("*", "xdut ", "rclk ", "rrst ", "rcal ", "rsel ", "cdone ")):
            assert line in lines, line


# END TO END ON THE STAND-IN

def run_bench(folder, netlist=STANDIN, args=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = folder / "header.spice"
    header.write_text("* stand-in\n.param vdd=1.2\n.temp 27\n.option method=gear reltol=1e-4\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), HOME=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"), "--design", "hibquad3", *args],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    return done, {key: float(value) for key, value in FIGURE.findall(done.stdout)}


def standin_integrators(code):
    """The stand-in's integrators as wired by ip/hq3_filter.sp, its wire loads and the bench's source."""
    sense = float(parameter("sense_fingers"))
    feedback = float(parameter("feedback_fingers"))
    output = float(parameter("output_fingers_b")) + float(parameter("output_fingers_c"))
    finger = (1 + code) * 20e-6
    pole = 2e9
    node = 5e-12 + 2 * 80e-15 + 140e-15 + 2.3e-15 * sense
    loads = {"a0": node + 11.2e-15 * 7 + 66e-15 + 0.2e-12,
             "a1": node + 11.2e-15 * (13 + 7 + feedback) + 66e-15,
             "a2": node + 11.2e-15 * 5 + 61e-15}
    taps = {"a0": (13, 7), "a1": (5, 7), "a2": (feedback, output)}
    loss = {"a0": 11e-6, "a1": 10e-6, "a2": 10e-6}
    return {name: Integrator(g=loss[name], c=loads[name],
                             taps={"a": Tap(a * finger, pole), "b": Tap(b * finger, pole)})
            for name, (a, b) in taps.items()}


def test_the_hibquad3_model_bench_reads_the_stand_in_and_meets_its_filter(tmp_path):
    done, figures = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr

    data = blocks.read_nodes(tmp_path, columns=DESIGN.columns)
    for code in (0, 15):
        model = hibquad.from_runs({node: data[node][code] for node in HIBQUAD3.nodes}, HIBQUAD3,
                                  blocks.tap_fingers(DESIGN.nodes_deck))
        for node, known in standin_integrators(code).items():
            integrator = model.integrators[node]
            assert integrator.g == pytest.approx(known.g, rel=0.01), node
            assert integrator.c == pytest.approx(known.c, rel=0.005), node
            assert integrator.unit == pytest.approx(5 * (1 + code) * 20e-6, rel=1e-3), node
            for name in ("a", "b"):
                assert integrator.taps[name].gm == pytest.approx(known.taps[name].gm, rel=1e-3), (node, name)

            # The output tap is read behind the pins' wire loads and the 250 Ohm load, as the
            # ac bench reads it, so its fitted pole is lower than the stand-in's own.
            for name in ("a", "b") if node != "a2" else ("a",):
                assert integrator.taps[name].pole == pytest.approx(2e9, rel=0.02), (node, name)

    # the model against the ac bench on the same cells, and against the closed form
    assert figures["fc_error_pct"] < 0.5
    known = Filter(HIBQUAD3, standin_integrators(15))
    assert figures["fc15_mhz"] == pytest.approx(known.cutoff() / 1e6, rel=0.003)
    assert figures["h0_db"] == pytest.approx(20 * math.log10(known.h0), abs=0.01)
    assert figures["q15"] == pytest.approx(known.q, rel=0.005)

    # the resistors' noise, against the noise bench
    deck = blocks.compose(ROOT / "benches" / "hibquad3" / "noise.sp", tmp_path / "header.spice", STANDIN, tmp_path,
                          cells=DESIGN.cells)
    bench_dr = noise_deck_dr_db(deck, tmp_path)
    assert figures["dr_db"] == pytest.approx(bench_dr, abs=0.1)
    assert 70 < bench_dr < 100


def test_the_hibquad3_model_bench_fails_on_a_missing_node_run(tmp_path):
    deck = tmp_path / "nodes.sp"
    deck.write_text(DESIGN.nodes_deck.read_text().replace('set file = "a1_ac_', 'set file = "a1_gone_'))
    done, figures = run_bench(tmp_path, args=("--deck", str(deck)))
    assert done.returncode != 0
    assert "model: " in done.stderr and "a1_ac_0.dat: no such file" in done.stderr
    assert "fc_error_pct" not in figures


def test_the_hibquad3_model_bench_fails_when_a_simulation_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(STANDIN.read_text().replace(".subckt hq_cmff3", ".subckt hq_cmff3_gone"))
    done, figures = run_bench(tmp_path, netlist=broken)
    assert done.returncode != 0 and "model: " in done.stderr
    assert "fc_error_pct" not in figures


def test_the_hibquad3_model_bench_refuses_a_floating_code_pin(tmp_path):
    deck = tmp_path / "nodes.sp"
    deck.write_text(DESIGN.nodes_deck.read_text().replace("rc2 code2 code2_drive 1k", ""))
    done, figures = run_bench(tmp_path, args=("--deck", str(deck)))
    assert done.returncode != 0 and "ngspice exit" in done.stderr
    assert "fc_error_pct" not in figures


def test_the_output_landing_is_the_design_points_output_tap():
    landings = [landing for landing in HIBQUAD3.landings if landing.node == OUTPUT]
    assert [(landing.source, landing.tap) for landing in landings] == [("a2", "b")]
