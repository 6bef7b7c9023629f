#!/usr/bin/env python3
"""Code-0 offset sources: one 1-sigma mismatch injection at a time, THD and output offset of each."""
import argparse
import cmath
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import wave  # noqa: E402

CONFIG = "signoff/hibquad.toml"
THD_POST = ROOT / "benches" / "post" / "thd.py"
THD_FIGURES = ("thd_dbc", "fund_ua", "hd2_dbc", "hd3_dbc", "dc_ua")
FREQUENCY = 1e6
SETTLE = 1e-6
CYCLES = 3
DC_STOP = 3e-6
DC_WINDOW = 1e-6
MAX_JOBS = 3
MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# instance of the filter, its cell and its label in the table
INSTANCES = {"int1": ("xint1", "hq_int"), "int2": ("xint2", "hq_int"),
             "cmff1": ("xcm1", "hq_cmff"), "cmff2": ("xcm2", "hq_cmff")}
GROUPS = {
    "hq_int": [("M1", "xm1p", "xm1n"), ("cross", "xmxp", "xmxn"), ("tap a", "xtap", "xtan"),
               ("tap b", "xtbp", "xtbn"), ("floor unit", "xsfp", "xsfn")],
    "hq_cmff": [("out a", "xpap", "xpan"), ("out b", "xpbp", "xpbn"), ("sense", "xsp", "xsn")],
}
KINDS = {"i": "drain current", "vt": "gate offset"}

# ngspice log lines that make a run worthless
LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                       r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                       r"^Undefined parameter|^Too (few|many) parameters for subcircuit", re.M)
OP_LINE = re.compile(r"^@n\.xdut\.(\w+)\.(\w+)\.n\w+\[(gm|ids)\]\s*=\s*(\S+)\s*$")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class AnalysisError(Exception):
    """An input, a run or a figure that cannot be used."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    polarity: str  # nmos or pmos
    width: float   # total, m
    length: float  # m


@dataclass(frozen=True)
class Injection:
    where: str     # int1, int2, cmff1, cmff2
    device: str
    kind: str      # i or vt
    sigmas: float  # signed, + means the device conducts more


@dataclass
class Case:
    name: str
    injections: tuple
    group: str
    bias: float = 1.0  # scale of iref and of the bench's ib0 together
    figures: dict = field(default_factory=dict)
    error: str = ""


# NUMBERS AND KIT

def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise AnalysisError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SI[match.group(2)]


def kit_avt(path):
    """A_VT of sg13_lv_nmos and sg13_lv_pmos from the kit's mismatch file, in V um."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AnalysisError(f"{path}: cannot read: {error}") from None
    avt = {}
    for polarity in ("nmos", "pmos"):
        found = re.findall(rf"^\s*\.param\s+sg13g2_lv_{polarity}_delvto_mm\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise AnalysisError(f"{path}: {len(found)} definitions of sg13g2_lv_{polarity}_delvto_mm")
        avt[polarity] = spice_number(found[0])
        if not 0 < avt[polarity] < 0.1:
            raise AnalysisError(f"{path}: A_VT of {polarity} is {avt[polarity]} V um")
    return avt


def sigma_vt(device, avt):
    """1-sigma threshold shift, A_VT / sqrt(W L) with W the total width."""
    area_um2 = device.width * device.length * 1e12
    return avt[device.polarity] / math.sqrt(area_um2)


# NETLIST

def parse_run_deck(text):
    """Split signoff's run.sp into the part before the cells, the hibquad subcircuit and the rest."""
    lines = text.splitlines()
    includes = [index for index, line in enumerate(lines) if line.strip() == ".include cells.spice"]
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt hibquad ")]
    ends = [index for index, line in enumerate(lines) if line.lower().strip() == ".ends hibquad"]
    if len(includes) != 1 or len(starts) != 1 or len(ends) != 1 or not includes[0] < starts[0] < ends[0]:
        raise AnalysisError("run deck: expected one '.include cells.spice' followed by one hibquad subcircuit")

    header = lines[:includes[0]]
    for directive in (".lib ", ".option ", ".temp ", ".param vdd="):
        if not any(line.lower().startswith(directive) for line in header):
            raise AnalysisError(f"run deck: no {directive.strip()} line before the cells")
    return {"header": header, "top": lines[starts[0]:ends[0] + 1],
            "bench": lines[includes[0] + 1:starts[0]] + lines[ends[0] + 1:]}


def subcircuit(text, cell):
    match = re.search(rf"^\.subckt {cell} .*?^\.ends {cell}\s*$", text, re.M | re.S | re.I)
    if not match:
        raise AnalysisError(f"netlist: no subcircuit {cell}")
    return match.group(0)


def find_device(body, name):
    lines = [line for line in body.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise AnalysisError(f"netlist: {len(lines)} lines for device {name}")
    fields = lines[0].split(";")[0].split()
    if len(fields) < 6 or fields[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        raise AnalysisError(f"netlist: {name} is not an sg13_lv MOS device: {lines[0].strip()}")
    params = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
    if "w" not in params or "l" not in params:
        raise AnalysisError(f"netlist: {name} has no w or l")
    if spice_number(params.get("m", "1")) != 1:
        raise AnalysisError(f"netlist: {name} has a multiplier, which the sigma does not cover")
    return Device(name, fields[1], fields[2], fields[3], fields[5][-4:],
                  spice_number(params["w"]), spice_number(params["l"]))


def injection_lines(device, kind, value):
    """Extra element for a device, and the device line's new gate node (or None). + conducts more."""
    tag = f"{kind}_{device.name}"
    if kind == "i":
        # extra channel current, drain to source for NMOS and source to drain for PMOS
        if device.polarity == "nmos":
            return [f"iof_{device.name} {device.drain} {device.source} dc {value:.9e}"], None
        return [f"iof_{device.name} {device.source} {device.drain} dc {value:.9e}"], None
    if kind == "vt":
        # gate offset in series, up for NMOS and down for PMOS to conduct more
        gate = f"{device.gate}_{tag}"
        signed = value if device.polarity == "nmos" else -value
        return [f"vof_{device.name} {gate} {device.gate} dc {signed:.9e}"], gate
    raise AnalysisError(f"unknown injection kind {kind!r}")


def variant(body, cell, new_cell, elements):
    """Copy of a subcircuit under a new name with its injections: elements maps device to (lines, gate)."""
    out = []
    for line in body.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            line = line.replace(f".subckt {cell}", f".subckt {new_cell}", 1)
        elif fields[:2] == [".ends", cell]:
            line = f".ends {new_cell}"
        elif fields and fields[0] in elements:
            lines, gate = elements[fields[0]]
            if gate is not None:
                fields[2] = gate
                line = " ".join(fields)
            out.append(line)
            out.extend(lines)
            continue
        out.append(line)
    return "\n".join(out)


def build_netlist(cells, top, injections, values):
    """Cells, a variant of every cell instance that carries an injection, and the rewired top level."""
    by_where = {}
    for injection in injections:
        by_where.setdefault(injection.where, []).append(injection)

    extra = []
    top = list(top)
    for where, items in sorted(by_where.items()):
        instance, cell = INSTANCES[where]
        body = subcircuit(cells, cell)
        elements = {}
        for injection in items:
            if injection.device in elements:
                raise AnalysisError(f"{where}.{injection.device} injected twice")
            device = find_device(body, injection.device)
            elements[injection.device] = injection_lines(device, injection.kind, values[injection])
        new_cell = f"{cell}_{where}"
        extra.append(variant(body, cell, new_cell, elements))

        rows = [index for index, line in enumerate(top) if line.split()[:1] == [instance]]
        if len(rows) != 1 or top[rows[0]].split()[-1] != cell:
            raise AnalysisError(f"top level: no single instance {instance} of {cell}")
        fields = top[rows[0]].split()
        fields[-1] = new_cell
        top[rows[0]] = " ".join(fields)

    return "\n".join([cells.rstrip(), "", *extra, "", *top, ""])


def replace_control(bench, control):
    starts = [index for index, line in enumerate(bench) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(bench) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or starts[0] > ends[0]:
        raise AnalysisError("bench: expected one .control block")
    return bench[:starts[0]] + control + bench[ends[0] + 1:]


def quiet_bench(bench):
    """The thd bench with its two input sources taken out."""
    kept = [line for line in bench if line.split()[:1] not in (["isp"], ["isn"])]
    if len(bench) - len(kept) != 2:
        raise AnalysisError("bench: expected the input sources isp and isn")
    return kept


def scale_bias(bench, factor):
    """The bench with its reference current and the ib0 that sets the input amplitude scaled together."""
    if factor == 1:
        return list(bench)
    out = []
    counts = {"iref": 0, "ib0": 0}
    for line in bench:
        fields = line.split()
        if fields[:3] == ["iref", "0", "iref"] and len(fields) == 4:
            line = f"iref 0 iref {spice_number(fields[3]) * factor:.9e}"
            counts["iref"] += 1
        elif fields[:1] == [".param"] and any(item.startswith("ib0=") for item in fields[1:]):
            items = [f"ib0={spice_number(item[4:]) * factor:.9e}" if item.startswith("ib0=") else item
                     for item in fields[1:]]
            line = " ".join([".param", *items])
            counts["ib0"] += 1
        out.append(line)
    if counts != {"iref": 1, "ib0": 1}:
        raise AnalysisError(f"bench: expected one 'iref 0 iref' source and one ib0 parameter, found {counts}")
    return out


def decks(deck, netlist_name, bias=1.0):
    include = [f".include {netlist_name}"]
    bench = scale_bias(deck["bench"], bias)
    thd = deck["header"] + include + bench
    quiet = quiet_bench(bench)
    dc = deck["header"] + include + replace_control(quiet, [
        ".control", "save vmp#branch vmn#branch", f"tran 2n {DC_STOP:g} 0 2n",
        "let iout = -(vmp#branch - vmn#branch)", "wrdata dc.dat iout", ".endc"])
    return "\n".join(thd) + "\n", "\n".join(dc) + "\n"


def op_deck(deck, netlist_name, probes):
    control = [".control", "op"]
    for where, device in probes:
        instance = INSTANCES[where][0]
        for quantity in ("gm", "ids"):
            control.append(f"print @n.xdut.{instance}.{device}.nsg13_lv_{probes[(where, device)]}[{quantity}]")
    control.append(".endc")
    lines = deck["header"] + [f".include {netlist_name}"] + replace_control(quiet_bench(deck["bench"]), control)
    return "\n".join(lines) + "\n"


def parse_op(text, probes):
    """gm and drain current of every probed device from ngspice print lines."""
    instances = {INSTANCES[where][0]: where for where in INSTANCES}
    found = {}
    for line in text.splitlines():
        match = OP_LINE.match(line.strip())
        if not match or match.group(1) not in instances:
            continue
        key = (instances[match.group(1)], match.group(2))
        try:
            value = float(match.group(4))
        except ValueError:
            raise AnalysisError(f"op: unreadable value in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise AnalysisError(f"op: {line.strip()!r}")
        found.setdefault(key, {})[match.group(3)] = value

    points = {}
    for key in probes:
        point = found.get(key, {})
        if set(point) != {"gm", "ids"}:
            raise AnalysisError(f"op: no gm and ids for {key[0]}.{key[1]}")
        if point["gm"] <= 0:
            raise AnalysisError(f"op: gm of {key[0]}.{key[1]} is {point['gm']}")
        points[key] = {"gm": point["gm"], "ids": abs(point["ids"])}
    return points


# MEASUREMENT

def parse_figures(text):
    """Figures printed by thd.py, every one of them present and finite."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise AnalysisError(f"thd.py: unexpected line {line.strip()!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise AnalysisError(f"thd.py: {line.strip()}")
        figures[match.group(1)] = value
    missing = [name for name in THD_FIGURES if name not in figures]
    if missing:
        raise AnalysisError(f"thd.py printed no {', '.join(missing)}")
    return figures


def hd2_phasor(path):
    """HD2 over the fundamental as a complex number whose phase does not move with a time shift."""
    record = wave.read_record(path)
    start, stop, cycles = wave.last_cycles(record, 1 / FREQUENCY, SETTLE)
    if cycles < CYCLES:
        raise AnalysisError(f"{path}: {cycles} whole cycles after {SETTLE:g} s")
    samples = wave.resample(record, start, stop, wave.grid_size(record, start, stop, 2 * cycles))
    index = np.arange(samples.size)
    first = np.dot(samples, np.exp(-2j * np.pi * cycles * index / samples.size))
    second = np.dot(samples, np.exp(-2j * np.pi * 2 * cycles * index / samples.size))
    if abs(first) == 0:
        raise AnalysisError(f"{path}: no fundamental")
    unit = first.conjugate() / abs(first)
    return complex(second / abs(first) * unit * unit)


def dc_offset(path):
    """Mean differential output current over the last DC_WINDOW of the record, and its drift."""
    record = wave.read_record(path)
    if record.stop < DC_STOP * (1 - 1e-6):
        raise AnalysisError(f"{path}: record ends at {record.stop:g} s, before {DC_STOP:g} s")
    last = wave.time_mean(record, record.stop - DC_WINDOW, record.stop)
    before = wave.time_mean(record, record.stop - 2 * DC_WINDOW, record.stop - DC_WINDOW)
    return last, last - before


# RUNS

def run_ngspice(folder, deck, environment):
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=None)
    text = log.read_text(errors="replace")
    bad = LOG_ERROR.search(text)
    if result.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {result.returncode}"
        raise AnalysisError(f"{folder / deck}: {reason}")
    return text


def run_case(case, context):
    folder = context["out"] / "runs" / case.name
    folder.mkdir(parents=True, exist_ok=True)
    values = {injection: injected_value(injection, context["points"], context["sigma"])
              for injection in case.injections}
    (folder / "netlist.spice").write_text(build_netlist(context["cells"], context["deck"]["top"],
                                                        case.injections, values))
    thd, dc = decks(context["deck"], "netlist.spice", case.bias)
    (folder / "thd.sp").write_text(thd)
    (folder / "dc.sp").write_text(dc)
    for stale in ("thd.dat", "dc.dat"):
        (folder / stale).unlink(missing_ok=True)

    run_ngspice(folder, "thd.sp", context["environment"])
    post = subprocess.run([sys.executable, str(THD_POST), str(folder / "thd.dat"), "--freq", f"{FREQUENCY:g}",
                           "--settle", f"{SETTLE:g}", "--cycles", str(CYCLES)],
                          capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise AnalysisError(f"{folder}: thd.py failed: {post.stderr.strip()}")
    figures = parse_figures(post.stdout)
    figures["hd2"] = hd2_phasor(folder / "thd.dat")

    run_ngspice(folder, "dc.sp", context["environment"])
    figures["offset_ua"], drift = (1e6 * value for value in dc_offset(folder / "dc.dat"))
    figures["drift_ua"] = drift
    return figures


def injected_value(injection, points, sigma):
    """Injected current (A) or gate offset (V) for one injection, signed, + conducts more."""
    key = (injection.where, injection.device)
    if injection.kind == "i":
        return injection.sigmas * points[key]["gm"] * sigma[key]
    return injection.sigmas * sigma[key]


def run_all(cases, context, jobs):
    def one(case):
        try:
            case.figures = run_case(case, context)
        except (AnalysisError, wave.WaveError, OSError, ValueError) as error:
            case.error = str(error)
        print(f"{case.name}: {case.error or describe(case.figures)}", flush=True)
        return case

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, cases))


def describe(figures):
    return (f"offset {figures['offset_ua']:+.3f} uA, THD {figures['thd_dbc']:.2f}, "
            f"HD2 {figures['hd2_dbc']:.2f}, HD3 {figures['hd3_dbc']:.2f} dBc")


# SUPERPOSITION

def bad_signs(phasors):
    """Signs that line every HD2 phasor up with the largest one."""
    largest = max(phasors, key=abs)
    signs = []
    for phasor in phasors:
        projection = (phasor * largest.conjugate()).real
        signs.append(1 if projection >= 0 else -1)
    return signs


def predicted(reference, singles, signs):
    """HD2 (dBc) and offset (uA) of signed single sources added up around the reference."""
    hd2 = reference["hd2"] + sum(sign * (case["hd2"] - reference["hd2"]) for case, sign in zip(singles, signs))
    offset = reference["offset_ua"] + sum(
        sign * (case["offset_ua"] - reference["offset_ua"]) for case, sign in zip(singles, signs))
    return 20 * math.log10(max(abs(hd2), 1e-15)), offset


def budget(reference, singles):
    """Share of each family (both halves) in the HD2 and offset of a random 1-sigma draw, per kind.

    Every source is taken as an independent draw of +-1 sigma and the responses add linearly,
    so the expected |HD2|^2 and offset^2 of a sample are the sums of the single-source squares.
    """
    rows = {}
    totals = {}
    for case in singles:
        injection = case.injections[0]
        family = next(name for name, *devices in GROUPS[INSTANCES[injection.where][1]] if injection.device in devices)
        key = (injection.kind, f"{injection.where} {family}")
        hd2 = abs(case.figures["hd2"] - reference["hd2"]) ** 2
        offset = (case.figures["offset_ua"] - reference["offset_ua"]) ** 2
        entry = rows.setdefault(key, [0.0, 0.0])
        entry[0] += hd2
        entry[1] += offset
        total = totals.setdefault(injection.kind, [0.0, 0.0])
        total[0] += hd2
        total[1] += offset
    for kind, (hd2, offset) in totals.items():
        if hd2 <= 0 or offset <= 0:
            raise AnalysisError(f"budget: the {kind} sources move neither HD2 nor the offset")
    return rows, totals


def draws(reference, singles, kind, samples=8, trials=20000, seed=1):
    """Linear sums of the single sources under Gaussian weights: the median worst |HD2| of a set of
    samples (dBc), and the correlation of |HD2| with |offset| over single draws."""
    chosen = [case for case in singles if case.injections[0].kind == kind]
    hd2 = np.array([case.figures["hd2"] - reference["hd2"] for case in chosen])
    offset = np.array([case.figures["offset_ua"] - reference["offset_ua"] for case in chosen])
    weights = np.random.default_rng(seed).standard_normal((trials, samples, len(chosen)))
    size = np.abs(weights @ hd2)
    shift = np.abs(weights @ offset)
    worst = 20 * np.log10(np.median(size.max(axis=1)))
    correlation = float(np.corrcoef(size.ravel(), shift.ravel())[0, 1])
    return worst, correlation


def write_budget(rows, totals, out, spread=None):
    lines = ["| Kind | Family | Share of HD2 power (%) | Share of offset variance (%) |", "|---|---|---|---|"]
    for (kind, family), (hd2, offset) in sorted(rows.items(), key=lambda item: (item[0][0], -item[1][0])):
        lines.append(f"| {kind} | {family} | {100 * hd2 / totals[kind][0]:.1f} | {100 * offset / totals[kind][1]:.1f} |")
    lines += ["", "| Kind | RMS HD2 of a draw (dBc) | Sigma of the offset (uA) | Median worst HD2 of 8 (dBc) "
              "| Correlation of abs HD2 and abs offset |", "|---|---|---|---|---|"]
    for kind, (hd2, offset) in sorted(totals.items()):
        worst, correlation = spread[kind]
        lines.append(f"| {kind} | {10 * math.log10(hd2):.2f} | {math.sqrt(offset):.3f} | {worst:.2f} | {correlation:.2f} |")
    (out / "budget.md").write_text("\n".join(lines) + "\n")


# TABLE

def label(injection):
    return f"{injection.where}.{injection.device}"


def write_results(cases, context, out):
    rows = []
    for case in cases:
        row = {"case": case.name, "group": case.group, "bias": f"{case.bias:g}",
               "sources": " ".join(f"{label(item)}:{item.kind}:{item.sigmas:+g}" for item in case.injections),
               "error": case.error}
        for name in ("offset_ua", "drift_ua", *THD_FIGURES):
            row[name] = f"{case.figures[name]:.6g}" if name in case.figures else ""
        if "hd2" in case.figures:
            row["hd2_phase_deg"] = f"{math.degrees(cmath.phase(case.figures['hd2'])):.2f}"
        rows.append(row)
    names = ["case", "group", "bias", "sources", "offset_ua", "drift_ua", *THD_FIGURES, "hd2_phase_deg", "error"]
    with open(out / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)

    lines = ["| Device | I_D (uA) | gm (uS) | sigma V_T (mV) | gm sigma V_T (uA) |", "|---|---|---|---|---|"]
    for key in context["probes"]:
        point = context["points"][key]
        lines.append(f"| {key[0]}.{key[1]} | {point['ids'] * 1e6:.2f} | {point['gm'] * 1e6:.1f} | "
                     f"{context['sigma'][key] * 1e3:.3f} | {point['gm'] * context['sigma'][key] * 1e6:.3f} |")
    lines += ["", "| Case | Sources | Offset (uA) | DC under tone (uA) | THD | HD2 | HD3 |", "|---|---|---|---|---|---|---|"]
    for case, row in zip(cases, rows):
        if case.error:
            lines.append(f"| {case.name} | {row['sources']} | failed: {case.error} | | | | |")
            continue
        figures = case.figures
        lines.append(f"| {case.name} | {row['sources'] or 'none'} | {figures['offset_ua']:+.2f} | "
                     f"{figures['dc_ua']:+.2f} | {figures['thd_dbc']:.2f} | {figures['hd2_dbc']:.2f} | "
                     f"{figures['hd3_dbc']:.2f} |")
    (out / "table.md").write_text("\n".join(lines) + "\n")


# MAIN

def single_cases(probes):
    cases = []
    for kind in KINDS:
        for where, device in probes:
            injection = Injection(where, device, kind, 1.0)
            cases.append(Case(f"{kind}-{where}-{device}", (injection,), "single"))
    return cases


def probes_of(cells):
    probes = {}
    for where, (_, cell) in INSTANCES.items():
        body = subcircuit(cells, cell)
        for _, *devices in GROUPS[cell]:
            for name in devices:
                probes[(where, name)] = find_device(body, name).polarity
    return probes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="offset_sources.py", description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "offset-sources")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--reuse-base", action="store_true", help="keep the signoff run already in OUT/base")
    parser.add_argument("--top", type=int, default=4, help="sources in the superposition check, per kind")
    parser.add_argument("--sweep", default="0.5,1,2,3", help="sigmas of the worst source, per kind")
    parser.add_argument("--bias", default="1.5,2", help="scales of iref and ib0 for the worst gate offset")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    sweep = [float(text) for text in args.sweep.split(",")]
    biases = [float(text) for text in args.bias.split(",") if text]
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        # BASE RUN
        base = out / "base"
        if not args.reuse_base:
            command = ["signoff", "sim", CONFIG, "thd", "--corner", "tt", "--samples", "0", "--schematic",
                       "-j", "1", "--out", str(base)]
            print("$ " + " ".join(command), flush=True)
            subprocess.run(command, cwd=ROOT, check=True)
        run_folder = base / "spec" / "thd" / "tt"
        try:
            deck = parse_run_deck((run_folder / "run.sp").read_text())
            cells = (run_folder / "cells.spice").read_text()
        except OSError as error:
            raise AnalysisError(f"base run: {error}") from None

        # NGSPICE START-UP
        pdk = Path(os.environ["PDK_ROOT"])
        spice = out / "spice"
        spice.mkdir(exist_ok=True)
        osdi = sorted((pdk / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise AnalysisError("no OSDI models in the kit")
        (spice / ".spiceinit").write_text("\n".join(
            ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             *(f"osdi {path}" for path in osdi)]) + "\n")
        environment = os.environ | {"SPICE_USERINIT_DIR": str(spice), "OMP_NUM_THREADS": "1"}

        # OPERATING POINT AND SIGMAS
        avt = kit_avt(pdk / MISMATCH_LIB)
        print(f"A_VT from the kit: nmos {avt['nmos'] * 1e3:.2f} mV um, pmos {avt['pmos'] * 1e3:.2f} mV um")
        probes = probes_of(cells)
        op_folder = out / "op"
        op_folder.mkdir(exist_ok=True)
        (op_folder / "netlist.spice").write_text(build_netlist(cells, deck["top"], (), {}))
        (op_folder / "op.sp").write_text(op_deck(deck, "netlist.spice", probes))
        points = parse_op(run_ngspice(op_folder, "op.sp", environment), probes)
        sigma = {}
        for where, name in probes:
            body = subcircuit(cells, INSTANCES[where][1])
            sigma[(where, name)] = sigma_vt(find_device(body, name), avt)
        context = {"out": out, "deck": deck, "cells": cells, "environment": environment,
                   "points": points, "sigma": sigma, "probes": probes}

        # REFERENCE AND SINGLE SOURCES
        reference = Case("reference", (), "reference")
        singles = single_cases(probes)
        done = run_all([reference, *singles], context, args.jobs)
        failed = [case for case in done if case.error]
        if failed:
            write_results(done, context, out)
            raise AnalysisError(f"{len(failed)} runs failed, first {failed[0].name}: {failed[0].error}")

        # SUPERPOSITION AND SWEEP
        extra = []
        plans = []
        for kind in KINDS:
            ranked = sorted((case for case in singles if case.injections[0].kind == kind),
                            key=lambda case: -abs(case.figures["hd2"] - reference.figures["hd2"]))
            chosen = ranked[:args.top]
            signs = bad_signs([case.figures["hd2"] - reference.figures["hd2"] for case in chosen])
            injections = tuple(replace(case.injections[0], sigmas=float(sign))
                               for case, sign in zip(chosen, signs))
            together = Case(f"{kind}-sum{len(chosen)}", injections, "superposition")
            extra.append(together)
            plans.append((together, chosen, signs))
            for sigmas in sweep:
                worst = replace(ranked[0].injections[0], sigmas=sigmas)
                extra.append(Case(f"{kind}-sweep-{label(worst)}-{sigmas:g}", (worst,), "sweep"))

            # a gate offset keeps its size when the bias moves, a drain current would not
            if kind == "vt":
                for scale in biases:
                    extra.append(Case(f"bias{scale:g}-reference", (), "bias", scale))
                    extra.append(Case(f"bias{scale:g}-vt-{label(ranked[0].injections[0])}",
                                      ranked[0].injections, "bias", scale))
        done += run_all(extra, context, args.jobs)
        write_results(done, context, out)

        failed = [case for case in done if case.error]
        if failed:
            raise AnalysisError(f"{len(failed)} runs failed, first {failed[0].name}: {failed[0].error}")
        spread = {kind: draws(reference.figures, singles, kind) for kind in KINDS}
        write_budget(*budget(reference.figures, singles), out, spread)
        with open(out / "superposition.md", "w") as handle:
            handle.write("| Case | Sources | Predicted HD2 | Simulated HD2 | Predicted offset (uA) | Simulated offset (uA) |\n")
            handle.write("|---|---|---|---|---|---|\n")
            for together, chosen, signs in plans:
                hd2, offset = predicted(reference.figures, [case.figures for case in chosen], signs)
                sources = " ".join(f"{label(case.injections[0])}:{sign:+d}" for case, sign in zip(chosen, signs))
                handle.write(f"| {together.name} | {sources} | {hd2:.2f} | {together.figures['hd2_dbc']:.2f} | "
                             f"{offset:+.2f} | {together.figures['offset_ua']:+.2f} |\n")
    except (AnalysisError, wave.WaveError, subprocess.CalledProcessError, KeyError) as error:
        print(f"offset_sources.py: {error}", file=sys.stderr)
        return 1

    print((out / "table.md").read_text())
    print((out / "superposition.md").read_text())
    print((out / "budget.md").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
