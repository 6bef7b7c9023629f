import copy
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "hibquad3"
STANDIN = ROOT / "tests" / "cases" / "lock" / "hq_cal_standin.sv"

spec = importlib.util.spec_from_file_location("cells", BENCHES / "cells.py")
cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells)

LIBRARY = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
           "sg13g2_dfrbp_1": ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]}
INV = {"A": "input", "Y": "output"}
FLOP = {"Q": "output", "Q_N": "output", "CLK": "input", "D": "input", "RESET_B": "input"}


def ports(**bits):
    """hq_cal's ports, each on its own new bit unless given."""
    layout = [("clk", 1), ("rst_n", 1), ("cal", 1), ("sel", 1), ("pd", 1), ("osc", 1), ("code_pin", 4),
              ("code", 4), ("trim", 4), ("calm", 1), ("kick", 1), ("done", 1)]
    result, next_bit = {}, 2
    for name, width in layout:
        given = bits.get(name)
        if given is None:
            given = list(range(next_bit, next_bit + width))
            next_bit += width
        result[name] = {"direction": "input" if name in ("clk", "rst_n", "cal", "sel", "pd", "osc", "code_pin")
                        else "output", "bits": given}
    return result


def design():
    """done = a flop of ~osc clocked by clk and reset by rst_n; calm is done; kick is tied low."""
    layout = ports(calm=[100], kick=["0"], done=[100])
    return {"modules": {"hq_cal": {"ports": layout, "cells": {
        "$inv": {"type": "sg13g2_inv_1", "port_directions": INV,
                 "connections": {"A": layout["osc"]["bits"], "Y": [90]}},
        "$flop": {"type": "sg13g2_dfrbp_1", "port_directions": FLOP,
                  "connections": {"CLK": layout["clk"]["bits"], "D": [90], "RESET_B": layout["rst_n"]["bits"],
                                  "Q": [100]}},
    }}}}


# KNOWN ANSWER

def test_a_known_netlist_becomes_its_subcircuit():
    text, count = cells.spice(design(), LIBRARY, [STANDIN])
    lines = text.splitlines()
    assert count == 2
    assert f".subckt hq_cal {' '.join(cells.PORTS)}" in lines
    assert lines[-1] == ".ends hq_cal"

    # pins in the order of the kit's subcircuits, the unused Q_N on a net of its own
    assert "x0 calm nc0_q_n clk n90 rst_n vdd vss sg13g2_dfrbp_1" in lines
    assert "x1 n90 osc vdd vss sg13g2_inv_1" in lines

    # a port on another port's net is joined by 0 V, and a constant goes to its rail
    assert "vjoin_done done calm 0" in lines
    assert "vtie_kick kick vss 0" in lines
    assert f".include {cells.CELLS}" in lines


def test_every_port_of_the_cosim_view_is_a_port_of_the_cells():
    view = (BENCHES / "hq_cal_cosim.sp").read_text().replace("\n+", " ")
    subckt = re.search(r"^\.subckt hq_cal (.*)$", view, re.M).group(1).split()
    assert tuple(subckt) == cells.PORTS


def test_the_kit_cells_are_read_with_their_port_order():
    library = cells.cell_ports()
    assert library["sg13g2_dfrbp_1"] == LIBRARY["sg13g2_dfrbp_1"]
    assert library["sg13g2_tiehi"] == ["L_HI", "VDD", "VSS"]


# WHAT MUST FAIL

def test_a_cell_that_the_kit_lacks_fails():
    broken = copy.deepcopy(design())
    broken["modules"]["hq_cal"]["cells"]["$inv"]["type"] = "$_NOT_"
    with pytest.raises(cells.CellsError, match=r"\$_NOT_, which is no cell"):
        cells.spice(broken, LIBRARY, [STANDIN])


def test_an_unconnected_input_fails():
    broken = copy.deepcopy(design())
    del broken["modules"]["hq_cal"]["cells"]["$flop"]["connections"]["RESET_B"]
    with pytest.raises(cells.CellsError, match="leaves RESET_B unconnected"):
        cells.spice(broken, LIBRARY, [STANDIN])


def test_a_missing_port_fails():
    broken = copy.deepcopy(design())
    del broken["modules"]["hq_cal"]["ports"]["kick"]
    with pytest.raises(cells.CellsError, match="lacks the ports kick"):
        cells.spice(broken, LIBRARY, [STANDIN])


def test_an_undriven_bit_fails():
    broken = copy.deepcopy(design())
    broken["modules"]["hq_cal"]["cells"]["$flop"]["connections"]["D"] = ["x"]
    with pytest.raises(cells.CellsError, match=r"undriven bit \(x\)"):
        cells.spice(broken, LIBRARY, [STANDIN])


def test_another_top_fails():
    broken = {"modules": {"hq_other": design()["modules"]["hq_cal"]}}
    with pytest.raises(cells.CellsError, match="no module hq_cal"):
        cells.spice(broken, LIBRARY, [STANDIN])


def test_a_missing_source_fails(tmp_path):
    done = subprocess.run([sys.executable, str(BENCHES / "cells.py"), str(tmp_path / "gone.sv"),
                           "--out", str(tmp_path / "hq_cal_cells.sp")], capture_output=True, text=True)
    assert done.returncode != 0 and "no such file" in done.stderr
    assert not (tmp_path / "hq_cal_cells.sp").exists()


# END TO END ON THE STAND-IN

def test_yosys_maps_the_stand_in_onto_kit_cells(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    out = tmp_path / "hq_cal_cells.sp"
    done = subprocess.run([sys.executable, str(BENCHES / "cells.py"), str(STANDIN), "--out", str(out)],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    kinds = re.findall(r"^x\d+ .* (sg13g2_\w+)$", text, re.M)
    library = cells.cell_ports()
    assert kinds and all(kind in library for kind in kinds)

    # the stand-in's 33 flip-flops with asynchronous reset and the clock gate's latch
    assert sum(kind.startswith("sg13g2_dfrbp") for kind in kinds) == 33
    assert sum(kind.startswith("sg13g2_dlh") for kind in kinds) == 1
    assert "tests/cases/lock/hq_cal_standin.sv" in text.splitlines()[1]
