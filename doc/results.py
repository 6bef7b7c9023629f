#!/usr/bin/env python3
"""Writes the results table of the README and datasheet from signoff's values.csv files."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
from limits import limit_text, margin  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


class ResultsError(Exception):
    pass


def read_rows(configs):
    """Rows of the limits file and of the configuration that includes it, in order."""
    rows = {}
    for path in configs:
        try:
            with open(path, "rb") as handle:
                settings = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"{path}: {error}") from None
        for row in settings.get("spec", []):
            rows[row["name"]] = row
    if not rows:
        raise ResultsError("no [[spec]] rows in " + ", ".join(map(str, configs)))
    return rows


def read_values(path):
    """{row: [(corner, value)]} from one values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ResultsError(f"{path}: {error}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ResultsError(f"{path}: not a signoff values.csv")

    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise ResultsError(f"{path}:{number}: {len(line)} fields, not 5")
        row, where, value = line[:3]
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        try:
            number_value = float(value)
        except ValueError:
            raise ResultsError(f"{path}:{number}: {value!r} is no number") from None
        if not math.isfinite(number_value):
            raise ResultsError(f"{path}:{number}: {value!r} is not finite")
        values.setdefault(row, []).append((corner, number_value))
    return values


def worst(row, pairs):
    """The (corner, value) with the least margin, first listed on a tie."""
    return min(pairs, key=lambda pair: margin(row, pair[1]))


def table(rows, sources):
    """sources: [(name, values)], each shown as its own line under every row."""
    head = ["Row", "Limit", *CORNERS, "Worst", "Margin", "Unit", "Source"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, row in rows.items():
        about = row.get("about", name) + (" (stretch)" if row.get("stretch") else "")
        if not any(values.get(name) for _, values in sources):
            lines.append("| " + " | ".join([about, limit_text(row), *[""] * (len(CORNERS) + 2), row.get("unit", ""),
                                             "not measured"]) + " |")
            continue
        for source, values in sources:
            pairs = values.get(name)
            if not pairs:
                continue
            cells = []
            for corner in CORNERS:
                here = [pair for pair in pairs if pair[0] == corner]
                cells.append(f"{worst(row, here)[1]:.4g}" if here else "")
            corner, value = worst(row, pairs)
            label = f"model, {source} blocks" if row.get("figure", "").startswith("model.") else source
            lines.append("| " + " | ".join([about, limit_text(row), *cells, corner, f"{margin(row, value):+.3g}",
                                             row.get("unit", ""), label]) + " |")
    return "\n".join(lines) + "\n"


def splice(path, text):
    """Replaces what stands between the two markers of a document."""
    body = Path(path).read_text()
    start, stop = body.find(BEGIN), body.find(END)
    if start < 0 or stop < start:
        raise ResultsError(f"{path}: no {BEGIN} ... {END} block")
    Path(path).write_text(body[:start + len(BEGIN)] + "\n" + text + body[stop:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results.py", description=__doc__)
    parser.add_argument("--config", action="append", required=True, help="a configuration or limits file with rows")
    parser.add_argument("--source", action="append", nargs=2, metavar=("NAME", "CSV"), required=True,
                        help="a label such as 'extracted' and signoff's spec/values.csv of a run with that netlist; a label may be given twice")
    parser.add_argument("--into", action="append", default=[], help="documents whose results block is replaced")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.config)
        sources = {}
        for name, path in args.source:
            for row, pairs in read_values(path).items():
                sources.setdefault(name, {}).setdefault(row, []).extend(pairs)
        sources = list(sources.items())
        text = table(rows, sources)
        for path in args.into:
            splice(path, text)
    except (ResultsError, ValueError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
