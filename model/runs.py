"""What signoff leaves in its run folders, and the rows of the configurations, for the
records (model/records.py) and the datasheet's plots (doc/plot_data.py)."""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL_LINE = re.compile(r"^\*\s*(\w+)(?:, extracted by (\w+))?\s*$")
SUBCKT_LINE = re.compile(r"^\.subckt\s+(\w+)\b", re.IGNORECASE)


class RunError(Exception):
    """A run file or a configuration that is missing or garbled."""


# FILES

def read_text(path):
    try:
        return Path(path).read_text(encoding="ascii", errors="replace")
    except FileNotFoundError:
        raise RunError(f"{Path(path).name}: no such file") from None
    except OSError as error:
        raise RunError(f"{Path(path).name}: cannot read: {error}") from None


def read_lines(path):
    return read_text(path).splitlines()


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None


# CONFIGURATIONS

def rows(config, root=ROOT):
    """Every [[spec]] row of a configuration and of the files that it includes."""
    settings = read_toml(config)
    found = []
    included = settings.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        found += rows(Path(root) / path, root)
    return found + list(settings.get("spec", []))


def row_limit(config, name, key, root=ROOT):
    """The min or max of one row, from the configuration or a file that it includes."""
    for row in rows(config, root):
        if row.get("name") == name:
            if key not in row:
                raise RunError(f"{config}: row {name} has no {key}")
            try:
                return float(row[key])
            except (TypeError, ValueError):
                raise RunError(f"{config}: row {name} has {key} = {row[key]!r}") from None
    raise RunError(f"{config}: no row {name}")


# RUN FOLDERS

def bench_folders(out, bench):
    """The run folders of one bench of a signoff sim or run (one a corner or sample)."""
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"{folder}: no such run folder")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def run_folder(spec, bench, corner):
    """One run folder under a spec folder, by bench and corner (or corner_sample_N)."""
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise RunError(f"{folder}: no such run folder")
    return folder


def run_cells(folder):
    """{cell: True if extracted} of the cells that signoff wrote for a run, from its cells.spice,
    where each cell's .subckt follows a comment naming it (", extracted by Magic" when drawn)."""
    path = Path(folder) / "cells.spice"
    lines = [line.strip() for line in read_lines(path)]
    cells = {}
    for header, line in zip(lines, lines[1:]):
        cell, subckt = CELL_LINE.match(header), SUBCKT_LINE.match(line)
        if cell and subckt and cell.group(1) == subckt.group(1):
            cells[cell.group(1)] = cell.group(2) is not None
    if not cells:
        raise RunError(f"{path}: names no cell")
    return cells
