#!/usr/bin/env python3
import argparse
import csv
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bench, blocks, hibquad  # noqa: E402
from model.hibquad import HIBQUAD3, Filter, Integrator, Tap  # noqa: E402

CELLS = blocks.CELLS
SCALES = (0.6, 0.7, 0.75, 0.8, 0.9, 1.0)      # I_u over today's 192/17 uA
SENSE_FINGERS = (3, 2, 1)                     # CMFF sense fingers a side
REFERENCE = 12e-6                             # iref of every bench
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FEEDBACK = (1.6, 1.8, 2.0)                    # g, with o = g + 0.2
REPLICA = (2, 1)                              # K of hq_dynbias
MIM_SIDES = (29.5, 30.0, 30.5, 31.0, 32.0, 34.5)   # um, two cap_cmim a node pair
MIM_SIDE_NOW = 29.5
UNIT_FINGERS = 5
SUPPLY = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_hot": 1.32}
MIM_AREA = {"tt": 1.0, "ss_cold": 1.1, "ss_hot": 1.1, "ff_hot": 0.9}   # cap corner of cap_carea
MIM_AREA_TT = 1.5e-15                         # F/um2
MIM_PERIMETER = 40e-18                        # F/um
SOURCE = (1e-6, 0.2e-12)                      # bench source at the input node: 1 MOhm, 0.2 pF a side

# hibquad's own taps and landings, in fingers: tap a 5, tap b 7, CMFF outputs the same
HIBQUAD_TAPS = {"a": 5, "b": 7}
HIBQUAD_SENSE = 3
HIBQUAD_OUTPUT_FINGERS = 2 * (5 + 7)          # CMFF output fingers a stage, both halves

BUDGET = {"power_mw": 7.0, "dr15_db": 50.5, "fc15_ss_hot_mhz": 27.0, "fc_ratio": 3.3,
          "overshoot_pct": 8.0, "gain_db": (5.0, 7.0), "reject_db": 35.0}


# SCAN FILES
# Copies under build/ only: the product deck and cells are never edited for a scan.

PROBES = {
    "tap_cgg": "@n.xint1.xtap.nsg13_lv_nmos[cgg]",          # 5 gate fingers on node A
    "cascode_cdd": "@n.xint1.xtacp.nsg13_lv_nmos[cdd]",     # 5 drain fingers on the landing node
    "cascode_cjd": "@n.xint1.xtacp.nsg13_lv_nmos[cjd]",
    "pmos_cdd": "@n.xcm1.xpap.nsg13_lv_pmos[cdd]",          # CMFF output of 5 fingers
    "pmos_cjd": "@n.xcm1.xpap.nsg13_lv_pmos[cjd]",
    "pmos_gds": "@n.xcm1.xpap.nsg13_lv_pmos[gds]",
}


def scale_name(scale):
    return f"s{scale:.2f}".replace(".", "p")


def node_deck(scale):
    """The node deck at iref = scale x 12 uA, with the code-15 operating point of the probes printed."""
    text = blocks.NODES_DECK.read_text(encoding="ascii")
    current = f"iref 0 iref {scale * REFERENCE * 1e6:.4g}u"
    text, count = re.subn(r"^iref 0 iref 12u$", current, text, flags=re.M)
    if count != 1:
        raise SystemExit(f"{blocks.NODES_DECK}: no single 'iref 0 iref 12u' line")
    probe = ["  if code = 15", "    op", *[f"    print {name}" for name in PROBES.values()], "  end"]
    marker = "  alterparam drive1 = 1\n  alterparam drive2 = 0\n  reset\n"
    if text.count(marker) != 1:
        raise SystemExit(f"{blocks.NODES_DECK}: the node-A1 run has moved")
    return text.replace(marker, marker + "\n".join(probe) + "\n")


def cmff_cell(sense):
    """hq_cmff with sense fingers a side, the PMOS diode at twice that, the outputs as drawn."""
    text = (ROOT / "ip" / "hq_cmff.sp").read_text(encoding="ascii")
    swaps = {
        r"^(xs[pn] s[pn] a[pn] vss vss sg13_lv_nmos) w=6u l=0.3u ng=3": rf"\1 w={2 * sense}u l=0.3u ng={sense}",
        r"^(xsc[pn] cm vbi s[pn] vss sg13_lv_nmos) w=18u l=0.5u ng=3": rf"\1 w={6 * sense}u l=0.5u ng={sense}",
        r"^(xpd cm cm vdd vdd sg13_lv_pmos) w=84u l=1.4u ng=6": rf"\1 w={28 * sense}u l=1.4u ng={2 * sense}",
    }
    for pattern, replacement in swaps.items():
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count not in (1, 2) or (pattern.startswith("^(xpd") and count != 1):
            raise SystemExit(f"ip/hq_cmff.sp: {pattern} matched {count} lines")
    return text


def scan_config(sense, folder):
    lines = ['include = "signoff/hibquad.limits.toml"', "", "[library]",
             f"cells = [{', '.join(repr(cell).replace(chr(39), chr(34)) for cell in CELLS)}]",
             f'schematic = "{folder.relative_to(ROOT)}/cmff{sense}/{{cell}}.sp"', "",
             "[spice]", 'options = "method=gear reltol=1e-4"']
    for scale in SCALES:
        deck = folder.relative_to(ROOT) / f"nodes_{scale_name(scale)}.sp"
        lines += ["", "[[bench]]", f'name = "nodes_{scale_name(scale)}"',
                  f'command = "python3 model/bench.py --no-filter --deck {deck}"',
                  f"cell = [{', '.join(repr(cell).replace(chr(39), chr(34)) for cell in CELLS)}]"]
    return "\n".join(lines) + "\n"


def prepare(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for scale in SCALES:
        (folder / f"nodes_{scale_name(scale)}.sp").write_text(node_deck(scale), encoding="ascii")
    for sense in SENSE_FINGERS:
        cells = folder / f"cmff{sense}"
        cells.mkdir(exist_ok=True)
        for cell in CELLS:
            text = cmff_cell(sense) if cell == "hq_cmff" else (ROOT / "ip" / f"{cell}.sp").read_text(encoding="ascii")
            (cells / f"{cell}.sp").write_text(text, encoding="ascii")
        (folder / f"cmff{sense}.toml").write_text(scan_config(sense, folder), encoding="ascii")


# READING THE RUNS

class DesignError(Exception):
    """A run that is missing or cannot be read, or a count that does not close."""


FIGURE = re.compile(r"^([@\w.\[\]]+) = ([-+0-9.eE]+)\s*$")


def printed_figures(path, names):
    """'name = value' lines of a log, every one of names present and finite."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise DesignError(f"{path}: {error}") from None
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DesignError(f"{path}: cannot read {line.strip()[:60]!r}") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise DesignError(f"{path}: not printed: {', '.join(missing)}")
    return {name: values[name] for name in names}


def probe_values(folder, scale):
    """Per-finger capacitance and conductance at code 15 from the node deck's operating point."""
    log = Path(folder) / f"nodes_{scale_name(scale)}.log"
    values = printed_figures(log, list(PROBES.values()))
    named = {key: values[probe] for key, probe in PROBES.items()}
    if not all(value > 0 for value in named.values()):
        raise DesignError(f"{log}: a probe is not positive")
    return {"gate": named["tap_cgg"] / UNIT_FINGERS,
            "drain": (named["cascode_cdd"] + named["cascode_cjd"] + named["pmos_cdd"] + named["pmos_cjd"]) / UNIT_FINGERS,
            "drain_g": named["pmos_gds"] / UNIT_FINGERS}


# POWER

POWER_GROUPS = ("bias", "replica", "array1", "array2", "cmff1", "cmff2", "sense1", "sense2", "total")


def power_groups(log):
    """hibquad's vdd current by block, uA, at each iref scale of the power_groups bench."""
    result = {}
    for scale in SCALES:
        tag = f"s{round(scale * 100)}"
        values = printed_figures(log, [f"{group}_ua_{tag}" for group in POWER_GROUPS])
        groups = {group: values[f"{group}_ua_{tag}"] for group in POWER_GROUPS}
        blocks_sum = sum(groups[name] for name in ("bias", "replica", "array1", "array2", "cmff1", "cmff2"))
        if abs(blocks_sum / groups["total"] - 1) > 0.01:
            raise DesignError(f"{log}: blocks add to {blocks_sum:.1f} uA, the supply gives {groups['total']:.1f}")
        result[scale] = groups
    return result


def hibquad3_fingers(g, o):
    """Tap fingers a half of each integrator of hibquad3, and so its CMFF output fingers."""
    return {"a0": (13, 7), "a1": (5, 7), "a2": (round(UNIT_FINGERS * g), round(UNIT_FINGERS * o))}


def power_count(groups, bias_now, g, o, sense, replica, vdd=SUPPLY["tt"]):
    """hibquad3's supply power in mW from hibquad's measured groups at one scale.

    Arrays: one an integrator. Taps: the CMFF output current of hibquad by output finger,
    times hibquad3's output fingers. Sense: hibquad's by sense finger. Replica: by K over
    hibquad's K = 2. Bias: hq_bias at today's iref, which the extra vbp fingers keep.
    """
    array = (groups["array1"] + groups["array2"]) / 2
    outputs = (groups["cmff1"] - groups["sense1"] + groups["cmff2"] - groups["sense2"]) / (2 * HIBQUAD_OUTPUT_FINGERS)
    per_sense = (groups["sense1"] + groups["sense2"]) / (2 * 2 * HIBQUAD_SENSE)
    fingers = sum(2 * sum(pair) for pair in hibquad3_fingers(g, o).values())
    current = {"array": 3 * array, "taps": fingers * outputs, "sense": 3 * 2 * sense * per_sense,
               "replica": groups["replica"] * replica / 2, "bias": bias_now}
    if any(value < 0 for value in current.values()):
        raise DesignError("a group current is negative")
    return sum(current.values()) * vdd * 1e-3, current


# HIBQUAD3 FROM HIBQUAD'S INTEGRATORS

def mim(side, corner):
    return MIM_AREA[corner] * MIM_AREA_TT * side**2 + MIM_PERIMETER * 4 * side


def scaled(tap, factor):
    return Tap(gm=tap.gm * factor, pole=tap.pole, zero=tap.zero)


def hibquad3(measured, probe, corner, g, side):
    """hibquad3's integrators at one code from hibquad's (a1, a2), as the finger counts change them.

    A differential node sees a single-ended capacitance once and each MIM between the halves
    four times. Gate fingers added on a node add their gate capacitance, tap landings added
    their cascode and CMFF drains (and the CMFF output conductance).
    """
    o = g + 0.2
    one, two = measured["a1"], measured["a2"]
    fingers = hibquad3_fingers(g, o)
    mim_change = 4 * (mim(side, corner) - mim(MIM_SIDE_NOW, corner))

    def node(base, gate_fingers, landing_fingers, source=0):
        c = base.c + mim_change + probe["gate"] * gate_fingers + probe["drain"] * landing_fingers - source * SOURCE[1]
        conductance = base.g + probe["drain_g"] * landing_fingers - source * SOURCE[0]
        return conductance, c

    # section: input node, own damping only lands; hibquad's A1 had tap a of integrator 2 too
    g0, c0 = node(one, sum(fingers["a0"]) - 12, -HIBQUAD_TAPS["a"])
    section = Integrator(g=g0, c=c0, unit_gm=one.taps["a"].gm,
                         taps={"a": scaled(one.taps["a"], fingers["a0"][0] / HIBQUAD_TAPS["a"]),
                               "b": scaled(one.taps["b"], fingers["a0"][1] / HIBQUAD_TAPS["b"])})
    # first: f0 and g land on A1 where hibquad had its feedback tap a, and the bench source is gone
    g1, c1 = node(one, 0, fingers["a0"][0] + fingers["a2"][0] - HIBQUAD_TAPS["a"], source=1)
    first = Integrator(g=g1, c=c1, unit_gm=one.taps["a"].gm, taps=dict(one.taps))
    # second: taps g and o
    g2, c2 = node(two, sum(fingers["a2"]) - 12, 0)
    second = Integrator(g=g2, c=c2, unit_gm=two.taps["a"].gm,
                        taps={"a": scaled(two.taps["a"], fingers["a2"][0] / HIBQUAD_TAPS["a"]),
                              "b": scaled(two.taps["b"], fingers["a2"][1] / HIBQUAD_TAPS["b"])})
    return Filter(HIBQUAD3, {"a0": section, "a1": first, "a2": second})


# NOISE BY ELEMENT

TAP_DEVICES = {"xtap": "tap_a", "xtan": "tap_a", "xtacp": "tap_a", "xtacn": "tap_a",
               "xtbp": "tap_b", "xtbn": "tap_b", "xtbcp": "tap_b", "xtbcn": "tap_b"}
CMFF_DEVICES = {"xpap": "cmff_a", "xpan": "cmff_a", "xpbp": "cmff_b", "xpbn": "cmff_b"}


def element(name):
    """(block, element) of one device noise vector: the core, a tap or CMFF output, or the rest."""
    path = name[len("onoise_"):].split(".")
    if len(path) == 1:
        return ("", "source" if path[0] in ("rinp", "rinn") else "bench")
    block, device = path[1], path[2] if len(path) > 2 else ""
    if block.startswith("xint"):
        return (block, TAP_DEVICES.get(device, "core"))
    if block.startswith("xcm"):
        return (block, CMFF_DEVICES.get(device, "sense"))
    if block in ("xbias", "xdyn"):
        return ("", "bias")
    raise DesignError(f"noise vector {name} belongs to no element")


def element_noise(plot, gain_squared=None):
    """{(block, element): density} of one noise run, adding up to the run's total."""
    totals = hibquad.device_totals(plot)
    if not totals:
        raise DesignError("the noise run lists no device")
    result = {}
    for name in totals:
        key = element(name)
        result[key] = result.get(key, 0) + plot[name]
    spectrum = plot["onoise_spectrum"]
    if np.max(np.abs(sum(result.values()) - spectrum) / np.maximum(spectrum, 1e-300)) > 1e-3:
        raise DesignError("the device noise does not add up to the run's total")
    if gain_squared is not None:
        result = {key: density * gain_squared for key, density in result.items()}
    return result


def hibquad3_noise(model, run, g):
    """Each node's sources for hibquad3 from hibquad's code-15 node runs, scaled by fingers."""
    o = g + 0.2
    noise = run["noise"]
    frequency = noise["a1"]["frequency"]

    def admittance_squared(ac):
        magnitude = np.abs(1 / ac["v"])
        return np.exp(np.interp(np.log(frequency), np.log(ac["frequency"]), np.log(magnitude ** 2)))

    at_a1 = element_noise(noise["a1"], admittance_squared(run["a1"]))
    at_a2 = element_noise(noise["a2"], admittance_squared(run["a2"]))
    at_out = element_noise(noise["out"])
    zero = np.zeros_like(frequency)

    def pick(table, *keys):
        return sum((table.get(key, zero) for key in keys), zero)

    own_a1 = pick(at_a1, ("xint1", "core"), ("xint1", "tap_b"), ("xcm1", "cmff_b"), ("xcm1", "sense"), ("", "bias"))
    fed_a1 = pick(at_a1, ("xint2", "tap_a"), ("xcm2", "cmff_a")) / HIBQUAD_TAPS["a"]
    fingers = hibquad3_fingers(g, o)
    model.noise_frequency = frequency
    model.integrators["a0"].noise = {"own": own_a1, "source": pick(at_a1, ("", "source"), ("", "bench"))}
    model.integrators["a1"].noise = {"own": own_a1, "taps": fed_a1 * (fingers["a0"][0] + fingers["a2"][0])}
    model.integrators["a2"].noise = {
        "own": pick(at_a2, ("xint2", "core"), ("xcm2", "sense"), ("", "bias"), ("", "bench")),
        "taps": pick(at_a2, ("xint1", "tap_a"), ("xcm1", "cmff_a")) * fingers["a1"][0] / HIBQUAD_TAPS["a"]}
    output = pick(at_out, ("xint2", "tap_b"), ("xcm2", "cmff_b")) * fingers["a2"][1] / HIBQUAD_TAPS["b"]
    rest = sum((density for key, density in at_out.items()
                if key not in (("xint2", "tap_b"), ("xcm2", "cmff_b"))), zero)
    model.output_noise_sources = {"taps": output, "rest": rest}
    return model


# ONE POINT

@dataclass
class Corner:
    """hibquad's node runs at one corner and scale: integrators at codes 0 and 15, noise at 15."""
    measured: dict
    run15: dict
    probe: dict


def read_corner(folder, scale):
    folder = Path(folder)
    try:
        data = blocks.read_nodes(folder, noise=True)
    except blocks.BlockError as error:
        raise DesignError(str(error)) from None
    measured = {}
    for code in (0, blocks.NOISE_CODE):
        measured[code] = hibquad.integrators({"a1": data["a1"][code], "a2": data["a2"][code]})
    run15 = {"a1": data["a1"][blocks.NOISE_CODE], "a2": data["a2"][blocks.NOISE_CODE], "noise": data["noise"]}
    return Corner(measured=measured, run15=run15, probe=probe_values(folder, scale) if scale else None)


def figures(corner, name, g, side, scale, probe=None):
    """hibquad3's figures at one corner from hibquad's runs there."""
    probe = probe or corner.probe
    top = hibquad3(corner.measured[15], probe, name, g, side)
    bottom = hibquad3(corner.measured[0], probe, name, g, side)
    hibquad3_noise(top, corner.run15, g)
    bias = hibquad.bias_current(15) * scale
    return {"fc15": top.cutoff(), "fc0": bottom.cutoff(),
            "dr15": top.dynamic_range_db(15, bias=bias),
            "overshoot": top.overshoot_pct(),
            "gain": 20 * math.log10(abs(top.response(1e6))),
            "reject": 20 * math.log10(abs(top.response(1e6)) / abs(top.response(200e6))),
            "swings": top.swings()}


def hibquad_dr(corner):
    model = hibquad.from_runs(corner.run15)
    return model.dynamic_range_db(15)


def corrections(schematic, extracted, name, g, side):
    """Extracted over schematic at s = 1: ratios of fc15 and fc0, differences of the rest."""
    ours = figures(schematic, name, g, side, 1.0)
    theirs = figures(extracted, name, g, side, 1.0, probe=schematic.probe)
    return {"fc15": theirs["fc15"] / ours["fc15"], "fc0": theirs["fc0"] / ours["fc0"],
            "dr15": hibquad_dr(extracted) - hibquad_dr(schematic),
            "overshoot": theirs["overshoot"] - ours["overshoot"], "gain": theirs["gain"] - ours["gain"],
            "reject": theirs["reject"] - ours["reject"]}


def corrected(values, correction):
    result = dict(values)
    for key in ("fc15", "fc0"):
        result[key] = values[key] * correction[key]
    for key in ("dr15", "overshoot", "gain", "reject"):
        result[key] = values[key] + correction[key]
    return result


# THE TABLE

def misses(row, budget=BUDGET):
    """Budgets a row misses, by name."""
    low, high = budget["gain_db"]
    checks = {"power": row["power_mw"] <= budget["power_mw"],
              "dr15": row["dr15_ff_hot_db"] >= budget["dr15_db"],
              "fc15": row["fc15_ss_hot_mhz"] >= budget["fc15_ss_hot_mhz"],
              "fc_ratio": row["fc_ratio"] >= budget["fc_ratio"],
              "overshoot": row["overshoot_pct"] <= budget["overshoot_pct"],
              "gain": low <= row["gain_min_db"] and row["gain_max_db"] <= high,
              "reject": row["reject_tt_db"] >= budget["reject_db"]}
    return [name for name, met in checks.items() if not met]


def shortfall(row, budget=BUDGET):
    """How far a row is outside its budgets, each as a fraction of its budget."""
    low, high = budget["gain_db"]
    parts = [row["power_mw"] / budget["power_mw"] - 1,
             1 - row["dr15_ff_hot_db"] / budget["dr15_db"],
             1 - row["fc15_ss_hot_mhz"] / budget["fc15_ss_hot_mhz"],
             1 - row["fc_ratio"] / budget["fc_ratio"],
             row["overshoot_pct"] / budget["overshoot_pct"] - 1,
             (low - row["gain_min_db"]) / low, (row["gain_max_db"] - high) / high,
             1 - row["reject_tt_db"] / budget["reject_db"]]
    return sum(max(0.0, part) for part in parts)


def best(rows, budget=BUDGET):
    """The row that meets every budget with the highest dr15 (then the lower power); failing
    that, the one with the fewest misses and the smallest shortfall."""
    if not rows:
        raise DesignError("no design points")
    meeting = [row for row in rows if not misses(row, budget)]
    if meeting:
        return max(meeting, key=lambda row: (row["dr15_ff_hot_db"], -row["power_mw"]))
    return min(rows, key=lambda row: (len(misses(row, budget)), shortfall(row, budget)))


def table(runs, extracted, power_log):
    """Every design point from the scan runs, corrected to the extracted core."""
    groups = power_groups(power_log)
    bias_now = groups[1.0]["bias"]
    corners = {}
    for sense, scale, name in itertools.product(SENSE_FINGERS, SCALES, CORNERS):
        folder = Path(runs) / f"cmff{sense}" / "spec" / f"nodes_{scale_name(scale)}" / name
        corners[(sense, scale, name)] = read_corner(folder, scale)
    extracted_corners = {name: read_corner(Path(extracted) / name, None) for name in CORNERS}
    rows = []
    for g, side in itertools.product(FEEDBACK, MIM_SIDES):
        correction = {name: corrections(corners[(HIBQUAD_SENSE, 1.0, name)], extracted_corners[name], name, g, side)
                      for name in CORNERS}
        for sense, scale in itertools.product(SENSE_FINGERS, SCALES):
            values = {name: corrected(figures(corners[(sense, scale, name)], name, g, side, scale), correction[name])
                      for name in CORNERS}
            for replica in REPLICA:
                power, _ = power_count(groups[scale], bias_now, g, g + 0.2, sense, replica)
                row = {"g": g, "o": round(g + 0.2, 1), "sense": sense, "replica": replica, "scale": scale,
                       "mim_um": side, "power_mw": power}
                for name in CORNERS:
                    row[f"fc15_{name}_mhz"] = values[name]["fc15"] / 1e6
                row["fc_ratio"] = min(values[name]["fc15"] / values[name]["fc0"] for name in CORNERS)
                row["dr15_ff_hot_db"] = values["ff_hot"]["dr15"]
                row["dr15_min_db"] = min(values[name]["dr15"] for name in CORNERS)
                row["overshoot_pct"] = max(values[name]["overshoot"] for name in CORNERS)
                row["gain_min_db"] = min(values[name]["gain"] for name in CORNERS)
                row["gain_max_db"] = max(values[name]["gain"] for name in CORNERS)
                row["reject_tt_db"] = values["tt"]["reject"]
                for node in HIBQUAD3.nodes:
                    row[f"swing_{node}"] = max(values[name]["swings"][node] for name in CORNERS)
                row["misses"] = " ".join(misses(row)) or "none"
                rows.append(row)
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="", encoding="ascii") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})


COLUMNS = (("g", "g", "{:.1f}"), ("sense", "Sense", "{}"), ("replica", "K", "{}"), ("scale", "s", "{:.2f}"),
           ("mim_um", "MIM (um)", "{:.1f}"), ("power_mw", "P tt (mW)", "{:.2f}"),
           ("fc15_tt_mhz", "fc15 tt", "{:.1f}"), ("fc15_ss_cold_mhz", "fc15 ss_cold", "{:.1f}"),
           ("fc15_ss_hot_mhz", "fc15 ss_hot", "{:.1f}"), ("fc15_ff_hot_mhz", "fc15 ff_hot", "{:.1f}"),
           ("fc_ratio", "fc_ratio", "{:.2f}"), ("dr15_ff_hot_db", "dr15 ff_hot", "{:.2f}"),
           ("overshoot_pct", "Overshoot (%)", "{:.2f}"), ("gain_min_db", "Gain min", "{:.2f}"),
           ("gain_max_db", "Gain max", "{:.2f}"), ("reject_tt_db", "Reject tt", "{:.1f}"),
           ("swing_a0", "m0", "{:.2f}"), ("swing_a1", "m1", "{:.2f}"), ("swing_a2", "m2", "{:.2f}"),
           ("misses", "Misses", "{}"))


def markdown(rows):
    lines = ["| " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|" + "---|" * len(COLUMNS)]
    for row in rows:
        lines.append("| " + " | ".join(form.format(row[key]) for key, _, form in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="hibquad3 design points from hibquad's node runs")
    commands = parser.add_subparsers(dest="command", required=True)
    setup = commands.add_parser("prepare", help="write the scan's deck and cell copies and configurations")
    setup.add_argument("--out", type=Path, default=ROOT / "build" / "design-point")
    points = commands.add_parser("table", help="every point and the chosen one from the scan's runs")
    points.add_argument("--runs", type=Path, required=True, help="one signoff sim folder a sense variant, cmff{n}")
    points.add_argument("--extracted", type=Path, required=True, help="model_blocks on the extracted core, a folder a corner")
    points.add_argument("--power", type=Path, required=True, help="log of the power_groups bench")
    points.add_argument("--csv", type=Path, required=True)
    points.add_argument("--md", type=Path, required=True)
    args = parser.parse_args(argv)
    if args.command == "prepare":
        prepare(args.out)
        return 0
    try:
        rows = table(args.runs, args.extracted, args.power)
        chosen = best(rows)
    except (DesignError, hibquad.ModelError, blocks.BlockError, OSError) as error:
        print(f"design_point: {error}", file=sys.stderr)
        return 1
    write_csv(args.csv, rows)
    meeting = sorted((row for row in rows if row["misses"] == "none"), key=lambda row: -row["dr15_ff_hot_db"])
    text = ["## Chosen point", "", markdown([chosen]), f"## Points meeting every budget ({len(meeting)} of {len(rows)})",
            "", markdown(meeting[:20])]
    args.md.write_text("\n".join(text), encoding="ascii")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
