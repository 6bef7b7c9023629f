#!/usr/bin/env python3
import argparse
import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import runs  # noqa: E402

CODES = range(16)
NOISE_CODE = 15
PROCESS_ORDER = ("tt", "ss", "ff", "sf", "fs")
MODEL_COLUMNS = ("code", "fc_model_mhz", "q", "h0_db")
TEMPERATURE_COLUMNS = ("source", "process", "vdd", "temp_c", "code", "fc_mhz", "h0_db", "q", "dr_db")
MISMATCH_COLUMNS = ("source", "sample", "code", "fc_mhz")
THD_FIGURES = ("thd_dbc", "hd2_dbc", "hd3_dbc", "fund_ua", "dc_ua")
OFFSET_FIGURES = ("offset0_ua", "offset15_ua")
DISTORTION_COLUMNS = ("sample",) + THD_FIGURES + OFFSET_FIGURES
THD_LIMIT_ROW = "thd0_mismatch"
THD_BUDGET_ROW = "thd0_mismatch_budget"
OFFSET_BUDGET_ROWS = {0: "offset0_sigma", 15: "offset15_sigma"}   # code: the sigma's row
DISTORTION_LABELS = ("thd and offset", "thd", "offset")   # the signoff sim, its thd runs, its offset runs

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
VOID = re.compile(r"^\s*error\b|\bfatal\b|timestep too small", re.IGNORECASE)
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
MOS_LINE = re.compile(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_([a-z]{2})(?:_mismatch)?\s*$", re.IGNORECASE)
CAP_LINE = re.compile(r"^\.lib\s+\S*cornerCAP\.lib\s+cap_([a-z]+)(?:_mismatch)?\s*$", re.IGNORECASE)
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
SCHEMATIC = re.compile(r"^(\w+)\.schematic\.spice$")


RecordError = runs.RunError


@dataclass
class Run:
    name: str
    process: str = None
    vdd: float = None
    temp: float = None
    passives: str = None
    sample: int = None
    fc: dict = field(default_factory=dict)       # code: MHz
    q: dict = field(default_factory=dict)
    h0_db: dict = field(default_factory=dict)
    dr_db: float = None
    figures: dict = field(default_factory=dict)   # name: value, as printed
    failure: str = None

    @property
    def point(self):
        return (self.process, round(self.vdd, 3), round(self.temp, 1))

    def where(self):
        if self.process is None:
            return "unknown"
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C"


@dataclass
class Simulation:
    """One signoff sim: its command, exit status and wall time, and the runs read from it."""
    command: str
    status: int = None
    seconds: int = None
    netlists: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)
    failures: list = field(default_factory=list)   # (run or point, reason)


# RUN FILES

read_text = runs.read_text


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise RecordError(f"{what} {text[:20]!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise RecordError(f"{what} is {text}")
    return value


def conditions(run, deck):
    """Process, supply, temperature and capacitor corner of a run, from the deck that ran."""
    found = {}
    for line in read_text(deck).splitlines():
        line = line.strip()
        for key, pattern in (("temp", TEMP_LINE), ("vdd", VDD_LINE), ("process", MOS_LINE), ("passives", CAP_LINE)):
            match = pattern.match(line)
            if match:
                found.setdefault(key, match.group(1).lower())
    missing = [key for key in ("process", "vdd", "temp") if key not in found]
    if missing:
        raise RecordError(f"{Path(deck).name} sets no {', '.join(missing)}")
    vdd, temp = number(found["vdd"], "vdd"), number(found["temp"], ".temp")
    run.process, run.vdd, run.temp, run.passives = found["process"], vdd, temp, found.get("passives")


def printed(text, names, signed=()):
    """Figures printed as 'name = value', all of names present and finite, positive unless signed."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and NUMBER.fullmatch(match.group(2)):
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        shown = ", ".join(missing[:4]) + (" and more" if len(missing) > 4 else "")
        raise RecordError(f"not printed: {shown}")
    bad = [name for name in names if not math.isfinite(values[name]) or (values[name] <= 0 and name not in signed)]
    if bad:
        raise RecordError(f"not a positive figure: {', '.join(bad)}")
    return values


def read_model_csv(path):
    """fc, Q and H(0) of every code from a model bench's model.csv."""
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    columns = reader.fieldnames or []
    missing = [column for column in MODEL_COLUMNS if column not in columns]
    if missing:
        raise RecordError(f"model.csv has no column {', '.join(missing)}")
    table = {}
    for line, row in enumerate(reader, 2):
        if None in row or None in row.values():
            raise RecordError(f"model.csv:{line}: {len(columns)} columns expected")
        try:
            code = int(row["code"])
            values = {column: number(row[column], column) for column in MODEL_COLUMNS[1:]}
        except (ValueError, RecordError) as error:
            raise RecordError(f"model.csv:{line}: {error}") from None
        if code in table:
            raise RecordError(f"model.csv:{line}: code {code} again")
        if values["fc_model_mhz"] <= 0 or values["q"] <= 0:
            raise RecordError(f"model.csv:{line}: fc or Q not positive")
        table[code] = values
    if sorted(table) != list(CODES):
        raise RecordError(f"model.csv has codes {sorted(table)}, not 0 to 15")
    return table


def read_model_run(folder, noise):
    """One run of a model bench: model.csv and the figures that model/bench.py printed."""
    folder = Path(folder)
    run = Run(folder.name, sample=sample_number(folder.name))
    try:
        conditions(run, folder / "header.spice")
        table = read_model_csv(folder / "model.csv")
        names = [f"fc{code}_mhz" for code in CODES] + ["q15", "h0_db"] + (["dr_db"] if noise else [])
        figures = printed(read_text(folder / "command.log"), names, signed=("h0_db",))
        for code in CODES:
            written, shown = table[code]["fc_model_mhz"], figures[f"fc{code}_mhz"]
            if abs(written - shown) > 1e-5 * abs(written):
                raise RecordError(f"fc{code}_mhz printed {shown:g}, model.csv has {written:g}")
        run.fc = {code: table[code]["fc_model_mhz"] for code in CODES}
        run.q = {code: table[code]["q"] for code in CODES}
        run.h0_db = {code: table[code]["h0_db"] for code in CODES}
        run.dr_db = figures["dr_db"] if noise else None
    except RecordError as error:
        run.failure = str(error) + bench_error(folder / "command.log")
    return run


def bench_error(log, prefix="model: "):
    """The error line of a bench script (model/bench.py by default), where its log holds one."""
    try:
        lines = Path(log).read_text(encoding="ascii", errors="replace").splitlines()
    except OSError:
        return ""
    errors = [line.strip() for line in lines if line.startswith(prefix)]
    return f" ({errors[-1][:120]})" if errors else ""


def read_deck_run(folder, names, signed=()):
    """One run of a deck: its conditions, and the figures that a run.log no error voided printed."""
    folder = Path(folder)
    run = Run(folder.name, sample=sample_number(folder.name))
    try:
        conditions(run, folder / "run.sp")
        text = read_text(folder / "run.log")
        void = [line.strip() for line in text.splitlines() if VOID.search(line)]
        if void:
            raise RecordError(f"run.log: {void[0][:100]}")
        run.figures = printed(text, names, signed)
    except RecordError as error:
        run.failure = str(error)
    return run


def read_transistor_run(folder):
    """One run of the ac bench: the fcN_mhz that it printed, or its failure."""
    run = read_deck_run(folder, [f"fc{code}_mhz" for code in CODES])
    if run.failure is None:
        run.fc = {code: run.figures[f"fc{code}_mhz"] for code in CODES}
    return run


def read_thd_run(folder):
    """One run of the thd bench: a clean run.log, and the figures of benches/post/thd.py in post.log."""
    folder = Path(folder)
    run = read_deck_run(folder, ())
    if run.failure is not None:
        return run
    try:
        text = read_text(folder / "post.log")
        run.figures = printed(text, THD_FIGURES, signed=("thd_dbc", "hd2_dbc", "hd3_dbc", "dc_ua"))
    except RecordError as error:
        text = str(error) if str(error).startswith("post.log") else f"post.log: {error}"
        run.failure = text + bench_error(folder / "post.log", "thd.py: ")
    return run


def read_offset_run(folder):
    """One run of the offset bench: the signed offsets at codes 0 and 15."""
    return read_deck_run(folder, OFFSET_FIGURES, signed=OFFSET_FIGURES)


def sample_number(name):
    match = SAMPLE.match(name)
    return int(match.group(2)) if match else None


# SIMULATIONS

def read_status(out):
    """Exit status and wall seconds that the Makefile wrote beside the --out folder."""
    path = Path(f"{out}.status")
    fields = read_text(path).split()
    if len(fields) != 2 or not all(field.isdigit() for field in fields):
        raise RecordError(f"{path.name}: {' '.join(fields)[:40]!r} is not 'status seconds'")
    return int(fields[0]), int(fields[1])


def netlists(out):
    """Which netlist signoff simulated for each cell (schematic, or the layout's extraction)."""
    kinds = {}
    folder = Path(out) / "netlists"
    if folder.is_dir():
        for path in sorted(folder.glob("*.spice")):
            match = SCHEMATIC.match(path.name)
            if match:
                kinds[match.group(1)] = "schematic"
                continue
            try:
                first = read_text(path).partition("\n")[0].lower()
            except RecordError:
                first = ""
            kinds[path.name[:-len(".spice")]] = "extracted" if "extracted" in first else "layout"
    return kinds


def schematic_netlists(out, bench):
    """Cells of a --schematic sim, which leaves no netlists folder: values.csv says schematic on every
    row, and the cells are those of a run's cells.spice."""
    try:
        rows = list(csv.DictReader(read_text(Path(out) / "spec" / "values.csv").splitlines()))
        folders = sorted(bench_folders(out, bench))
    except RecordError:
        return {}
    if not rows or any(row.get("netlist") != "schematic" for row in rows):
        return {}
    for folder in folders:
        try:
            cells = runs.run_cells(folder)
        except RecordError:
            continue
        return {cell: "schematic" for cell, extracted in cells.items() if not extracted}
    return {}


def simulation(out, command, worst_status, schematic_bench=None):
    """A signoff sim's status; a status above worst_status, or none, is a failure. With
    schematic_bench, a --schematic sim names its cells from that bench's runs."""
    kinds = netlists(out)
    if not kinds and schematic_bench and not (Path(out) / "netlists").is_dir():
        kinds = schematic_netlists(out, schematic_bench)
    result = Simulation(command, netlists=kinds)
    try:
        result.status, result.seconds = read_status(out)
        if result.status > worst_status:
            result.failures.append(("signoff sim", f"exited {result.status}"))
    except RecordError as error:
        result.failures.append(("signoff sim", str(error)))
    if not result.netlists:
        result.failures.append(("signoff sim", "left no netlists folder"))
    return result


bench_folders = runs.bench_folders


def gather(result, runs):
    result.runs.extend(run for run in runs if run.failure is None)
    result.failures.extend((f"{run.name} ({run.where()})", run.failure) for run in runs if run.failure)


def grid_runs(result, out, bench, points, noise):
    """Model runs of a --at sweep, one for each (process, vdd, temp) of points."""
    try:
        runs = [read_model_run(folder, noise) for folder in bench_folders(out, bench)]
    except RecordError as error:
        result.failures.append(("signoff sim", str(error)))
        return
    seen = {}
    for run in runs:
        if run.process is None:
            continue
        if run.point not in points:
            run.failure = run.failure or "not a point of the sweep"
        elif run.point in seen:
            run.failure = run.failure or f"a second run of the point of {seen[run.point]}"
        else:
            seen[run.point] = run.name
    gather(result, sorted(runs, key=run_order))
    for point in points:
        if point not in seen:
            result.failures.append((f"{point[0]}, {point[1]:g} V, {point[2]:g} C", "no run"))


def corner_runs(result, out, bench, corners):
    """Transistor runs named by their corner."""
    runs = []
    for corner in corners:
        folder = Path(out) / "spec" / bench / corner
        if folder.is_dir():
            runs.append(read_transistor_run(folder))
        else:
            result.failures.append((corner, "no run"))
    gather(result, runs)


def sample_runs(result, out, bench, count, reader):
    """Runs of samples 1 to count; the unsampled run beside them is not read."""
    try:
        folders = {sample_number(folder.name): folder for folder in bench_folders(out, bench)}
    except RecordError as error:
        result.failures.append(("signoff sim", str(error)))
        return
    runs = []
    for sample in range(1, count + 1):
        if sample in folders:
            runs.append(reader(folders[sample]))
        else:
            result.failures.append((f"sample {sample}", "no run"))
    gather(result, runs)


def process_rank(process):
    return PROCESS_ORDER.index(process) if process in PROCESS_ORDER else len(PROCESS_ORDER)


def run_order(run):
    return (process_rank(run.process), run.vdd or 0, run.temp or 0, run.name)


# STATISTICS

def spread(values):
    """Mean, sample standard deviation (n - 1) and their ratio."""
    values = list(values)
    if len(values) < 2:
        raise RecordError(f"{len(values)} sample(s), a spread needs 2")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, sigma / mean if mean else None


def spread_per_code(runs):
    return {code: spread(run.fc[code] for run in runs) for code in CODES}


# WRITERS

def cell(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


def write_csv(path, columns, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def temperature_rows(model, transistors):
    rows = []
    for source, result in (("model", model), ("transistors", transistors)):
        for run in result.runs:
            for code in CODES:
                is_model = source == "model"
                rows.append([
                    source, run.process, cell(run.vdd), cell(run.temp), code, cell(run.fc[code]),
                    cell(run.h0_db[code]) if is_model else "", cell(run.q[code]) if is_model else "",
                    cell(run.dr_db) if is_model and code == NOISE_CODE else "",
                ])
    return rows


def mismatch_rows(model, transistors):
    rows = []
    for source, result in (("model", model), ("transistors", transistors)):
        for run in sorted(result.runs, key=lambda run: run.sample):
            rows.extend([source, run.sample, code, cell(run.fc[code])] for code in CODES)
    return rows


def netlist_text(result):
    kinds = result.netlists
    if not kinds:
        return "unknown netlists"
    extracted = sorted(cell for cell, kind in kinds.items() if kind == "extracted")
    drawn = sorted(cell for cell, kind in kinds.items() if kind == "layout")
    schematic = sorted(cell for cell, kind in kinds.items() if kind == "schematic")
    parts = []
    if extracted:
        layouts = "its layout" if len(extracted) == 1 else "their layouts"
        parts.append(f"{', '.join(extracted)} extracted from {layouts}")
    if drawn:
        parts.append(f"{', '.join(drawn)} from a layout netlist")
    if schematic:
        parts.append(f"{', '.join(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    return " and ".join(parts)


def passives_text(result):
    corners = {}
    for run in sorted(result.runs, key=run_order):
        corners.setdefault(run.process, set()).add(run.passives or "unknown")
    if not corners:
        return ""
    parts = [f"{'/'.join(sorted(passives))} at {process}" for process, passives in corners.items()]
    return f" The capacitor corner of the model runs is {', '.join(parts)}."


def span_text(values):
    return f"{min(values):.4g} to {max(values):.4g}" if values else "no run"


def ran_block(results, target, commit, labels=("model", "transistors")):
    lines = [f"Written by `make {target}` (model/records.py) on commit {commit}, which ran:", "", "```"]
    lines += [result.command for result in results]
    lines += ["```", "", "| Simulation | Exit status | Wall time |", "|---|---|---|"]
    for label, result in zip(labels, results):
        status = "unknown" if result.status is None else str(result.status)
        wall = "unknown" if result.seconds is None else f"{result.seconds / 60:.1f} min"
        lines.append(f"| {label} | {status} | {wall} |")
    return lines


def failure_block(results, extra=(), labels=("model", "transistors")):
    failures = [(label, where, reason) for label, result in zip(labels, results)
                for where, reason in result.failures]
    failures += list(extra)
    if not failures:
        return ["## Failed runs", "", "None. Every run was read."]
    lines = ["## Failed runs", "",
             f"The record is incomplete: {len(failures)} item(s) failed, and no failed run is in the CSV "
             "or the statistics.", "", "| Source | Run | Failure |", "|---|---|---|"]
    lines += [f"| {label} | {where} | {reason.replace('|', '/')} |" for label, where, reason in failures]
    return lines


# TEMPERATURE RECORD

def temperature_markdown(model, transistors, points, corners, commit):
    temps = sorted({point[2] for point in points})
    supplies = sorted({(point[0], point[1]) for point in points}, key=lambda pair: (process_rank(pair[0]), pair[1]))
    by_point = {run.point: run for run in model.runs}

    lines = ["# Cutoff over temperature and supply", ""]
    lines += [
        "We fit the filter model to the node runs of the whole filter (bench model_blocks) at every process, "
        "supply and temperature below and read its cutoff at the 16 codes, with H(0) and Q per code and the "
        "dynamic range at code 15, where the node runs include noise. "
        f"The model runs simulate {netlist_text(model)}. Beside them, the ac bench gives the transistor cutoff "
        f"of the whole filter at the sign-off corners {', '.join(corners)} ({netlist_text(transistors)}).",
        "",
        "Every figure is in `temperature.csv` beside this page (source `model` or `transistors`)."
        + passives_text(model),
        "",
    ]
    lines += ran_block((model, transistors), "record-temperature", commit)

    for code in (NOISE_CODE, 0):
        lines += ["", f"## Cutoff at code {code}, model (MHz)", "",
                  "| Process | Supply | " + " | ".join(f"{temp:g} C" for temp in temps) + " | Range |",
                  "|---|---|" + "---|" * (len(temps) + 1)]
        for process, vdd in supplies:
            values = [by_point[(process, vdd, temp)].fc[code] if (process, vdd, temp) in by_point else None
                      for temp in temps]
            known = [value for value in values if value is not None]
            cells = ["failed" if value is None else f"{value:.4g}" for value in values]
            lines.append(f"| {process} | {vdd:g} V | " + " | ".join(cells) + f" | {span_text(known)} |")
        if model.runs:
            low = min(model.runs, key=lambda run: run.fc[code])
            high = max(model.runs, key=lambda run: run.fc[code])
            lines += ["", f"The lowest cutoff at code {code} is {low.fc[code]:.4g} MHz at {low.where()}, "
                      f"the highest {high.fc[code]:.4g} MHz at {high.where()}."]

    lines += ["", "## Q, H(0) and dynamic range at code 15, model", "",
              "The columns give the least and the greatest value over the temperatures.", "",
              "| Process | Supply | Q | H(0) (dB) | DR (dB) |", "|---|---|---|---|---|"]
    for process, vdd in supplies:
        runs = [by_point[(process, vdd, temp)] for temp in temps if (process, vdd, temp) in by_point]
        if not runs:
            lines.append(f"| {process} | {vdd:g} V | no run | no run | no run |")
            continue
        q = span_text([run.q[NOISE_CODE] for run in runs])
        h0 = span_text([run.h0_db[NOISE_CODE] for run in runs])
        dr = span_text([run.dr_db for run in runs])
        lines.append(f"| {process} | {vdd:g} V | {q} | {h0} | {dr} |")

    lines += ["", "## Model against transistors", "",
              "The error is the model's cutoff over the ac bench's, less one, and its worst is over the 16 codes. "
              "A sign-off corner off the temperature grid has no model point to compare.", "",
              "| Corner | Conditions | fc0 ac (MHz) | fc0 model | fc15 ac (MHz) | fc15 model | Worst error |",
              "|---|---|---|---|---|---|---|"]
    for run in transistors.runs:
        match = by_point.get(run.point)
        if match is not None and match.passives != run.passives:
            match = None
        if match is None:
            lines.append(f"| {run.name} | {run.where()} | {run.fc[0]:.4g} | | {run.fc[15]:.4g} | | no model point |")
            continue
        errors = [(match.fc[code] / run.fc[code] - 1) * 100 for code in CODES]
        worst = max(errors, key=abs)
        lines.append(f"| {run.name} | {run.where()} | {run.fc[0]:.4g} | {match.fc[0]:.4g} | "
                     f"{run.fc[15]:.4g} | {match.fc[15]:.4g} | {worst:+.2f}% |")

    lines += [""] + failure_block((model, transistors))
    return "\n".join(lines) + "\n"


def record_temperature(args):
    points = [(process, round(vdd, 3), round(temp, 1))
              for process in args.processes for vdd in args.vdds for temp in args.temps]
    model = simulation(args.model, args.model_command, 0)
    grid_runs(model, args.model, "model_blocks", points, noise=True)
    transistors = simulation(args.transistors, args.transistor_command, 1)
    corner_runs(transistors, args.transistors, "ac", args.corners)

    write_csv(args.csv, TEMPERATURE_COLUMNS, temperature_rows(model, transistors))
    text = temperature_markdown(model, transistors, points, args.corners, args.commit)
    Path(args.md).write_text(text, encoding="ascii")
    return model.failures + transistors.failures


# MISMATCH RECORD

def mismatch_markdown(model, transistors, commit):
    lines = ["# Cutoff spread under mismatch", ""]
    lines += [
        "We draw fixed-seed mismatch samples at tt (1.2 V, 27 C). Each sample of the node runs "
        "(bench model_spread, 10 points a decade, no noise) is fitted by the filter model, and each sample of "
        "the ac bench gives the transistor cutoff of the whole filter. "
        f"The model runs simulate {netlist_text(model)}, the ac runs {netlist_text(transistors)}.",
        "",
        "Sigma is the sample standard deviation (n - 1 in the denominator), the statistic of the mismatch "
        "rows of the ac bench. The unsampled tt run that signoff sim adds is left out. "
        "Every sample's cutoff is in `mismatch.csv` beside this page.",
        "",
    ]
    lines += ran_block((model, transistors), "record-mismatch", commit)

    extra = []
    stats = {}
    for label, result in (("model", model), ("transistors", transistors)):
        try:
            stats[label] = spread_per_code(result.runs)
        except RecordError as error:
            extra.append((label, "statistics", str(error)))

    counts = {label: len(result.runs) for label, result in (("model", model), ("transistors", transistors))}
    lines += ["", "## Spread per code", "",
              f"The model figures come from {counts['model']} samples, the transistor figures from "
              f"{counts['transistors']}."]
    if all(counts[label] >= 2 for label in counts):
        lines.append(
            f"A sigma estimated from n samples is uncertain by about 1/sqrt(2(n - 1)), which is "
            f"{100 / math.sqrt(2 * (counts['model'] - 1)):.0f}% for the model and "
            f"{100 / math.sqrt(2 * (counts['transistors'] - 1)):.0f}% for the transistors.")

    # a sample's number is its seed in both benches, so the same numbers compare draw by draw
    measured = {run.sample: run for run in transistors.runs}
    pairs = [(run, measured[run.sample]) for run in model.runs if run.sample in measured]
    if len(pairs) >= 2:
        stats["paired"] = spread_per_code([run for run, _ in pairs])
        errors = [(100 * (run.fc[code] / other.fc[code] - 1), run.sample, code)
                  for run, other in pairs for code in CODES]
        worst, sample, code = max(errors, key=lambda error: abs(error[0]))
        lines += ["", f"Samples with the same number have the same seed in both benches. Over the {len(pairs)} "
                  f"samples that both read, the model's cutoff is within {abs(worst):.2f}% of the ac bench's, sample "
                  f"by sample (the worst is {worst:+.2f}% at sample {sample}, code {code}), and the column "
                  f"\"same samples\" gives the model's sigma/mean over those samples alone."]

    lines += ["", "| Code | Model mean (MHz) | Model sigma (MHz) | Model sigma/mean | Model sigma/mean, same samples | "
              "Transistor mean (MHz) | Transistor sigma (MHz) | Transistor sigma/mean |",
              "|---|---|---|---|---|---|---|---|"]
    for code in CODES:
        cells = []
        for label, width in (("model", 3), ("paired", 1), ("transistors", 3)):
            if label not in stats:
                cells += [""] * width
                continue
            mean, sigma, ratio = stats[label][code]
            cells += [f"{mean:.4g}", f"{sigma:.3g}", f"{100 * ratio:.2f}%"][-width:]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")

    if "model" in stats and "transistors" in stats:
        ends = [f"{100 * stats['model'][code][2]:.2f}% from the model and "
                f"{100 * stats['transistors'][code][2]:.2f}% from the transistors at code {code}"
                for code in (CODES[0], CODES[-1])]
        lines += ["", f"Sigma/mean is {ends[0]}, and {ends[1]}."]

    lines += [""] + failure_block((model, transistors), extra)
    return "\n".join(lines) + "\n", extra


def record_mismatch(args):
    model = simulation(args.model, args.model_command, 0)
    sample_runs(model, args.model, "model_spread", args.model_samples,
                lambda folder: read_model_run(folder, noise=False))
    transistors = simulation(args.transistors, args.transistor_command, 1)
    sample_runs(transistors, args.transistors, "ac", args.transistor_samples, read_transistor_run)

    write_csv(args.csv, MISMATCH_COLUMNS, mismatch_rows(model, transistors))
    text, extra = mismatch_markdown(model, transistors, args.commit)
    Path(args.md).write_text(text, encoding="ascii")
    return model.failures + transistors.failures + [(where, reason) for _, where, reason in extra]


# DISTORTION RECORD

def distortion_rows(thd, offset):
    by_sample = {}
    for result, names in ((thd, THD_FIGURES), (offset, OFFSET_FIGURES)):
        for run in result.runs:
            by_sample.setdefault(run.sample, {}).update((name, run.figures[name]) for name in names)
    return [[sample] + [cell(figures.get(name)) for name in DISTORTION_COLUMNS[1:]]
            for sample, figures in sorted(by_sample.items())]


def worst(runs, name):
    """The run with the highest figure, the first of equals."""
    return max(runs, key=lambda run: run.figures[name])


def distortion_markdown(sim, thd, offset, samples, commit, limits):
    lines = ["# THD and output offset under mismatch", ""]
    where = sorted({run.where() for run in thd.runs + offset.runs})
    lines += [
        f"We draw {samples} fixed-seed mismatch samples at {' and '.join(where) or 'tt'} and run two benches on "
        "each. The thd bench drives antiphase sine peaks of half the code-0 bias on each input pin at 1 MHz, "
        "at code 0, and benches/post/thd.py gives THD (harmonics 2 to 9), HD2, HD3, the fundamental and the DC "
        "level of the differential output current. The offset bench has no input and gives the mean "
        "differential output current over the last 1 us of a 3 us transient at codes 0 and 15. "
        f"The runs simulate {netlist_text(sim)}.",
        "",
        "A sample's number is its seed in both benches, so the THD and the offset of a sample come from the "
        "same draw. Sigma is the sample standard deviation (n - 1 in the denominator), as in the mismatch "
        "rows. The unsampled tt run that signoff sim adds is left out. "
        "Every sample's figures are in `distortion.csv` beside this page.",
        "",
    ]
    lines += ran_block((sim,), "record-mismatch", commit, labels=DISTORTION_LABELS[:1])

    extra = []
    lines += ["", "## THD at code 0", ""]
    if thd.runs:
        count = len(thd.runs)
        unread = f" of the {samples}, and the failed ones are listed at the end" if count < samples else ""
        thd_worst = worst(thd.runs, "thd_dbc")
        hd2_worst, hd3_worst = worst(thd.runs, "hd2_dbc"), worst(thd.runs, "hd3_dbc")
        over_limit = sum(run.figures["thd_dbc"] > limits["thd"] for run in thd.runs)
        over_budget = sum(run.figures["thd_dbc"] > limits["thd_budget"] for run in thd.runs)
        lines += [
            f"The figures come from {count} samples{unread}.",
            "",
            f"- The worst THD is {thd_worst.figures['thd_dbc']:.2f} dBc at sample {thd_worst.sample}.",
            f"- {over_limit} of {count} samples are over {limits['thd']:g} dBc.",
            f"- {over_budget} of {count} samples are over the {limits['thd_budget']:g} dBc budget.",
        ]
        try:
            mean, sigma, _ = spread(run.figures["thd_dbc"] for run in thd.runs)
            lines.append(f"- THD has a mean of {mean:.2f} dBc and a sigma of {sigma:.2f} dB.")
        except RecordError as error:
            extra.append(("thd", "statistics", str(error)))
        lines += [
            f"- The worst HD2 is {hd2_worst.figures['hd2_dbc']:.2f} dBc at sample {hd2_worst.sample}, "
            f"the worst HD3 {hd3_worst.figures['hd3_dbc']:.2f} dBc at sample {hd3_worst.sample}.",
        ]
    else:
        lines.append("No thd run was read.")
        extra.append(("thd", "statistics", "no sample"))

    lines += ["", "## Output offset", "",
              f"The figures come from {len(offset.runs)} samples.", "",
              "| Code | Mean (uA) | Sigma (uA) | Sigma budget (uA) | Sigma over budget |", "|---|---|---|---|---|"]
    for code, budget in limits["offset"].items():
        try:
            mean, sigma, _ = spread(run.figures[f"offset{code}_ua"] for run in offset.runs)
        except RecordError as error:
            extra.append(("offset", "statistics", f"code {code}: {error}"))
            lines.append(f"| {code} | | | {budget:g} | |")
            continue
        lines.append(f"| {code} | {mean:+.3g} | {sigma:.3g} | {budget:g} | {sigma / budget:.2f} |")
    if len(offset.runs) >= 2:
        lines += ["", f"A sigma estimated from n samples is uncertain by about 1/sqrt(2(n - 1)), which is "
                  f"{100 / math.sqrt(2 * (len(offset.runs) - 1)):.0f}% here."]

    # the HD2 of a code-0 offset, sample by sample
    offsets = {run.sample: abs(run.figures["offset0_ua"]) for run in offset.runs}
    pairs = [(offsets[run.sample], run.figures["hd2_dbc"]) for run in thd.runs if run.sample in offsets]
    lines += ["", "## Offset and HD2", ""]
    try:
        if len(pairs) < 2:
            raise statistics.StatisticsError(f"{len(pairs)} sample(s) with both runs, a correlation needs 2")
        r = statistics.correlation([pair[0] for pair in pairs], [pair[1] for pair in pairs])
        lines.append(f"Over the {len(pairs)} samples that both benches read, the correlation between |offset0_ua| "
                     f"and HD2 in dBc is r = {r:+.3f}.")
    except statistics.StatisticsError as error:
        lines.append("The correlation between |offset0_ua| and HD2 could not be computed.")
        extra.append(("thd and offset", "correlation", str(error)))

    thd_by_sample = {run.sample: run for run in thd.runs}
    offset_by_sample = {run.sample: run for run in offset.runs}
    lines += ["", "## Every sample", "",
              "| Sample | THD (dBc) | HD2 (dBc) | HD3 (dBc) | Fundamental (uA) | Offset, code 0 (uA) | "
              "Offset, code 15 (uA) |", "|---|---|---|---|---|---|---|"]
    for sample in range(1, samples + 1):
        cells = []
        for by_sample, names, form in ((thd_by_sample, THD_FIGURES[:4], "{:.2f}"),
                                       (offset_by_sample, OFFSET_FIGURES, "{:+.3g}")):
            run = by_sample.get(sample)
            cells += [form.format(run.figures[name]) if run else "failed" for name in names]
        lines.append(f"| {sample} | " + " | ".join(cells) + " |")

    lines += [""] + failure_block((sim, thd, offset), extra, labels=DISTORTION_LABELS)
    return "\n".join(lines) + "\n", extra


def distortion_limits(config, spread_config):
    """The THD limit and budget of the filter's configuration, and the offset budgets of the spread record's."""
    return {
        "thd": runs.row_limit(config, THD_LIMIT_ROW, "max"),
        "thd_budget": runs.row_limit(config, THD_BUDGET_ROW, "max"),
        "offset": {code: runs.row_limit(spread_config, row, "max") for code, row in OFFSET_BUDGET_ROWS.items()},
    }


def record_distortion(args):
    limits = distortion_limits(args.config, args.spread)
    sim = simulation(args.runs, args.command, 1, schematic_bench="thd")
    thd, offset = Simulation(args.command), Simulation(args.command)
    sample_runs(thd, args.runs, "thd", args.samples, read_thd_run)
    sample_runs(offset, args.runs, "offset", args.samples, read_offset_run)

    write_csv(args.csv, DISTORTION_COLUMNS, distortion_rows(thd, offset))
    text, extra = distortion_markdown(sim, thd, offset, args.samples, args.commit, limits)
    Path(args.md).write_text(text, encoding="ascii")
    failures = [(label, where, reason) for label, result in zip(DISTORTION_LABELS, (sim, thd, offset))
                for where, reason in result.failures]
    return [(f"{label}: {where}", reason) for label, where, reason in failures + extra]


# COMMAND LINE

def numbers(text):
    return [float(value) for value in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of the filter model and the ac bench")
    records = parser.add_subparsers(dest="record", required=True)

    def common(sub):
        sub.add_argument("--model", required=True, help="--out folder of the model bench's signoff sim")
        sub.add_argument("--model-command", required=True, help="that signoff sim, for the record")
        sub.add_argument("--transistors", required=True, help="--out folder of the ac bench's signoff sim")
        sub.add_argument("--transistor-command", required=True)
        sub.add_argument("--commit", required=True)
        sub.add_argument("--csv", required=True)
        sub.add_argument("--md", required=True)

    temperature = records.add_parser("temperature", help="model_blocks over a temperature and supply sweep")
    common(temperature)
    temperature.add_argument("--processes", type=lambda text: text.split(","), required=True)
    temperature.add_argument("--vdds", type=numbers, required=True)
    temperature.add_argument("--temps", type=numbers, required=True)
    temperature.add_argument("--corners", type=lambda text: text.split(","), required=True,
                             help="sign-off corners of the ac runs")

    mismatch = records.add_parser("mismatch", help="model_spread and ac samples at tt")
    common(mismatch)
    mismatch.add_argument("--model-samples", type=int, required=True)
    mismatch.add_argument("--transistor-samples", type=int, required=True)

    distortion = records.add_parser("distortion", help="thd and offset samples at tt")
    distortion.add_argument("--runs", required=True, help="--out folder of the thd and offset signoff sim")
    distortion.add_argument("--command", required=True, help="that signoff sim, for the record")
    distortion.add_argument("--samples", type=int, required=True)
    distortion.add_argument("--config", required=True, help="the filter's configuration, for the THD limit and budget")
    distortion.add_argument("--spread", required=True, help="the spread record's configuration, for the offset budgets")
    distortion.add_argument("--commit", required=True)
    distortion.add_argument("--csv", required=True)
    distortion.add_argument("--md", required=True)

    args = parser.parse_args(argv)
    record = {"temperature": record_temperature, "mismatch": record_mismatch, "distortion": record_distortion}
    failures = record[args.record](args)
    print(f"wrote {args.csv} and {args.md}")
    for where, reason in failures:
        print(f"failed: {where}: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
