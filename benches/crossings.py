#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
from limits import limit_text, margin  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
VOID = re.compile(r"^\s*error\b|\bfailed\b", re.I)
CODES = range(16)
RESULTS = "## Results"

# BLOCK FIGURES
# worst over the codes, against the budget where there is one; name: bench, figure, worst, budget, unit
BLOCK_FIGURES = {
    "Integrator DC gain, m = 0": ("blk_int", "dc_gain{}", min, 20, ""),
    "Integrator DC gain, m = 1/2": ("blk_int", "dc_gain{}_half", min, 20, ""),
    "Cascode lower margin, m = 0": ("blk_dynbias", "lower{}_mv", min, None, "mV"),
    "Cascode lower margin, m = 1/2": ("blk_dynbias", "lower{}_half_mv", min, None, "mV"),
    "Cascode upper margin, m = 0": ("blk_dynbias", "upper{}_mv", min, None, "mV"),
    "Cascode upper margin, m = 1/2": ("blk_dynbias", "upper{}_half_mv", min, None, "mV"),
    "Replica headroom, m = 1/2": ("blk_dynbias", "replica{}_half_mv", min, None, "mV"),
    "CMFF residual at the output pins": ("blk_cmff", "icm{}_ua", lambda values: max(values, key=abs), None, "uA"),
}


class CrossingError(Exception):
    """A configuration, run or figure that cannot be read."""


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CrossingError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: cannot read: {error}") from None


def crossings(config):
    corners = load_toml(config).get("corner", [])
    if not corners:
        raise CrossingError(f"{config}: no [[corner]]")
    return corners


def locked_rows(limits):
    """Rows of the locked limits that one nominal run judges, and the names of the others."""
    rows, skipped = [], []
    for path in limits:
        for row in load_toml(path).get("spec", []):
            if "samples" in row:
                skipped.append(row["name"])
            else:
                rows.append(row)
    return rows, skipped


# RUN FIGURES

def read_figures(folder):
    """Every number that a run printed under a name, or None when the run is missing or void."""
    log = folder / "run.log"
    if not log.is_file():
        return None
    figures = {}
    for path in (log, folder / "post.log"):
        if not path.is_file():
            continue
        for line in path.read_text(encoding="ascii", errors="replace").splitlines():
            if path == log and VOID.search(line):
                return None
            match = FIGURE.match(line)
            if match and NUMBER.fullmatch(match.group(2)):
                value = float(match.group(2))
                if math.isfinite(value):
                    figures.setdefault(match.group(1), []).append(value)
    return figures


class Runs:
    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        for folder in self.folders:
            if not folder.is_dir():
                raise CrossingError(f"{folder}: no such folder")
        self.cache = {}

    def benches(self):
        return {path.name for folder in self.folders for path in folder.iterdir() if path.is_dir()}

    def figures(self, bench, corner):
        """Figures of one bench at one corner: a dict, or a word saying why there are none."""
        key = (bench, corner)
        if key not in self.cache:
            found = [folder / bench / corner for folder in self.folders if (folder / bench / corner).is_dir()]
            if not found:
                self.cache[key] = "no run"
            else:
                figures = read_figures(found[0])
                self.cache[key] = "void" if figures is None else figures
        return self.cache[key]

    def netlists(self):
        kinds = set()
        for folder in self.folders:
            values = folder / "values.csv"
            if values.is_file():
                for line in values.read_text(encoding="ascii").splitlines()[1:]:
                    fields = line.split(",")
                    if len(fields) >= 5:
                        kinds.add(fields[-1])
        return kinds


# JUDGEMENT

def cell(value, holds):
    return f"{value:.4g}" if holds else f"**{value:.4g} misses**"


def judge_row(runs, row, corner):
    """Table cell of one row at one crossing, and whether the figure was there."""
    bench, name = row["figure"].split(".", 1)
    figures = runs.figures(bench, corner)
    if isinstance(figures, str):
        return figures, False
    if name not in figures:
        return "no value", False
    worst = min(figures[name], key=lambda value: margin(row, value))
    return cell(worst, margin(row, worst) >= 0), True


def judge_block(runs, entry, corner):
    bench, pattern, worst_of, budget, _ = entry
    figures = runs.figures(bench, corner)
    if isinstance(figures, str):
        return figures, False
    values = []
    for code in CODES:
        name = pattern.format(code)
        if name not in figures:
            return f"no {name}", False
        values.extend(figures[name])
    worst = worst_of(values)
    return cell(worst, budget is None or worst >= budget), True


# TABLES

def write_tables(corners, rows, skipped, runs, commit):
    names = [corner["name"] for corner in corners]
    complete = True
    lines = [f"Run: `make crossings` on commit {commit}, netlist: {', '.join(sorted(runs.netlists())) or 'unknown'}."]
    lines += ["", "| Row | Figure | Limit | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    benches = runs.benches()
    for row in rows:
        if row["figure"].split(".", 1)[0] not in benches:
            skipped.append(row["name"])
            continue
        cells = []
        for name in names:
            text, found = judge_row(runs, row, name)
            complete &= found
            cells.append(text)
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        unit = f" {row['unit']}" if row.get("unit") else ""
        lines.append(f"| {label} | {row['figure']} | {limit_text(row)}{unit} | " + " | ".join(cells) + " |")

    lines += ["", "| Block figure, worst code | Budget | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for label, entry in BLOCK_FIGURES.items():
        cells = []
        for name in names:
            text, found = judge_block(runs, entry, name)
            complete &= found
            cells.append(text)
        budget = "" if entry[3] is None else f"at least {entry[3]:g}"
        unit = f" ({entry[4]})" if entry[4] else ""
        lines.append(f"| {label}{unit} | {budget} | " + " | ".join(cells) + " |")

    lines += ["", f"Rows not run at the crossings: {', '.join(skipped)}." if skipped else ""]
    return "\n".join(lines).rstrip() + "\n", complete


def replace_results(doc, tables):
    """The page with the text between its generator line and the next heading replaced by the tables."""
    text = Path(doc).read_text(encoding="utf-8")
    start = text.find(RESULTS + "\n")
    if start < 0:
        raise CrossingError(f"{doc}: no '{RESULTS}' heading")
    head = text[:start + len(RESULTS) + 1]
    rest = text[len(head):].lstrip("\n")
    generator, _, rest = rest.partition("\n")
    if "make crossings" not in generator:
        raise CrossingError(f"{doc}: the line after '{RESULTS}' does not name make crossings")
    end = rest.find("\n## ")
    tail = "" if end < 0 else rest[end:]
    Path(doc).write_text(f"{head}\n{generator}\n\n{tables}{tail}", encoding="utf-8")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py", description="figures at the crossings against the locked limits")
    parser.add_argument("config", help="configuration whose own [[corner]] entries are the crossings")
    parser.add_argument("runs", nargs="+", help="spec folders of signoff sim runs at those corners")
    parser.add_argument("--limits", nargs="+", required=True, help="locked limits files")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", required=True, help="Markdown file for the tables")
    parser.add_argument("--doc", help="page whose results section the tables replace")
    args = parser.parse_args(argv)
    try:
        corners = crossings(args.config)
        rows, skipped = locked_rows(args.limits)
        tables, complete = write_tables(corners, rows, skipped, Runs(args.runs), args.commit)
        Path(args.out).write_text(tables, encoding="utf-8")
        if args.doc:
            replace_results(args.doc, tables)
    except CrossingError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    if not complete:
        print(f"{parser.prog}: some figures are missing, see {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
