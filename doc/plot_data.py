import csv
import importlib.util
import math
import re
import shlex
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import runs  # noqa: E402

CODES = range(16)
NOISE_NODES = ("a1", "a2", "out")
NOISE_GROUPS = ("mirror", "array", "passive", "cmff", "bias", "source", "bench")
TEMPERATURE_COLUMNS = ["source", "process", "vdd", "temp_c", "code", "fc_mhz", "h0_db", "q", "dr_db"]
MISMATCH_COLUMNS = ["source", "sample", "code", "fc_mhz"]
SOURCES = ("model", "transistors")
SUM_TOLERANCE = 1e-3  # relative, the noise CSV is written to 6 digits
SAME = 1e-6  # volts or degrees that still count as one corner
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


PlotError = runs.RunError   # an input that is missing, garbled or does not fit its plot


# FILES

def to_float(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def to_int(text, where):
    value = to_float(text, where)
    if value != int(value):
        raise PlotError(f"{where}: {text!r} is not a whole number")
    return int(value)


read_lines = runs.read_lines


def read_csv(path, columns, exact=False):
    """Rows of a CSV file as dicts of text, after checking its header for the columns."""
    lines = list(csv.reader(read_lines(path)))

    lines = [(number, line) for number, line in enumerate(lines, 1) if line]
    if not lines:
        raise PlotError(f"{path}: empty")
    header = [name.strip() for name in lines[0][1]]
    if exact and header != list(columns):
        raise PlotError(f"{path}: header {','.join(header)}, expected {','.join(columns)}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise PlotError(f"{path}: a column is named twice")

    rows = []
    for number, line in lines[1:]:
        if len(line) != len(header):
            raise PlotError(f"{path}:{number}: {len(line)} fields, header has {len(header)}")
        row = dict(zip(header, (field.strip() for field in line)))
        row["_where"] = f"{path}:{number}"
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return header, rows


def read_columns(path, count):
    """A wrdata file of `count` numbers a line, as an array of rows."""
    lines = read_lines(path)

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {count}")
        rows.append([to_float(field, f"{path}:{number}") for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two data lines")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: first column does not rise")
    return data


def read_figures(path):
    """{name: value} of the 'name = value' lines that a post step printed."""
    lines = read_lines(path)
    figures = {}
    for number, line in enumerate(lines, 1):
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = to_float(match.group(2), f"{path}:{number}")
    return figures


read_toml = runs.read_toml


# RUNS AND LIMITS

run_folder = runs.run_folder


def netlist(folder):
    """'schematic', 'extracted core', 'every leaf extracted' or the extracted cells, from the cells that signoff wrote for a run."""
    cells = runs.run_cells(folder)
    extracted = sorted(name for name, flag in cells.items() if flag)
    if not extracted:
        return "schematic"
    if extracted == ["hq_int"]:
        return "extracted core"
    if len(extracted) == len(cells):
        return "every leaf extracted"
    return "extracted " + ", ".join(extracted)


def common_netlist(folders):
    """The one netlist of several run folders."""
    found = {str(folder): netlist(folder) for folder in folders}
    if len(set(found.values())) != 1:
        listed = ", ".join(f"{folder} {name}" for folder, name in found.items())
        raise PlotError(f"runs on different netlists: {listed}")
    return next(iter(found.values()))


def signoff_corners(limits):
    """[{name, process, vdd, temp}] of the limits file, in its order."""
    settings = read_toml(limits)
    corners = []
    for corner in settings.get("corner", []):
        try:
            corners.append({"name": corner["name"], "process": corner["process"],
                            "vdd": float(corner["vdd"]), "temp": float(corner["temp"])})
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{limits}: corner {corner.get('name', '?')} lacks process, vdd or temp") from None
    if not corners:
        raise PlotError(f"{limits}: no [[corner]]")
    return corners


row_limit = runs.row_limit


def post_options(config, bench):
    """{option: text} of the post step of one bench of a configuration."""
    settings = read_toml(config)
    for entry in settings.get("bench", []):
        if entry.get("name") == bench:
            if "post" not in entry:
                raise PlotError(f"{config}: bench {bench} has no post step")
            words = shlex.split(entry["post"])
            options = {}
            for index, word in enumerate(words):
                if word.startswith("--") and index + 1 < len(words):
                    options[word[2:]] = words[index + 1]
            return options
    raise PlotError(f"{config}: no bench {bench}")


# RESPONSE

def response_curves(folder):
    """[frequency, gain in dB] of every code from an ac run folder."""
    curves = []
    for code in CODES:
        data = read_columns(Path(folder) / f"curve{code}.dat", 2)
        curves.append(data)
    return curves


# CUTOFF AGAINST CODE

def model_cutoffs(path):
    """{'code', 'model', 'transistors'} arrays in MHz, codes 0 to 15, from a model bench's model.csv."""
    _, rows = read_csv(path, ["code", "fc_model_mhz", "fc_transistor_mhz"])
    found = {}
    for row in rows:
        code = to_int(row["code"], row["_where"])
        if code in found:
            raise PlotError(f"{row['_where']}: code {code} is listed twice")
        found[code] = (to_float(row["fc_model_mhz"], row["_where"]),
                       to_float(row["fc_transistor_mhz"], row["_where"]))
    if sorted(found) != list(CODES):
        raise PlotError(f"{path}: codes {sorted(found)}, expected 0 to 15")
    codes = np.array(list(CODES))
    return {"code": codes,
            "model": np.array([found[code][0] for code in codes]),
            "transistors": np.array([found[code][1] for code in codes])}


# NOISE

def noise_columns():
    return [f"{node}_{group}" for node in NOISE_NODES for group in NOISE_GROUPS]


def noise_groups(path):
    """Plot groups of the model's code-15 output noise, in A^2/Hz.

    A1, A2 and output hold every group of their node but bias, which adds up over the three
    nodes. The source group (the input source's resistors) stays with its node, so at A1 it is
    part of A1.
    """
    columns = ["frequency_hz", *noise_columns(), "total"]
    header, rows = read_csv(path, columns)
    extra = [name for name in header if name not in columns]
    if extra:
        raise PlotError(f"{path}: unknown column {', '.join(extra)}")

    data = {name: np.array([to_float(row[name], f"{row['_where']} {name}") for row in rows]) for name in columns}
    if np.any(np.diff(data["frequency_hz"]) <= 0):
        raise PlotError(f"{path}: frequency does not rise")
    for name in columns[1:]:
        if np.any(data[name] < 0):
            raise PlotError(f"{path}: negative density in {name}")

    groups = {
        "A1": sum(data[f"a1_{group}"] for group in NOISE_GROUPS if group != "bias"),
        "A2": sum(data[f"a2_{group}"] for group in NOISE_GROUPS if group != "bias"),
        "output": sum(data[f"out_{group}"] for group in NOISE_GROUPS if group != "bias"),
        "bias": sum(data[f"{node}_bias"] for node in NOISE_NODES),
    }
    added = sum(groups.values())
    total = data["total"]
    if np.any(total <= 0):
        raise PlotError(f"{path}: total is not positive")
    error = np.max(np.abs(added - total) / total)
    if error > SUM_TOLERANCE:
        raise PlotError(f"{path}: the groups add up to the total only within {error:.2%}")
    return data["frequency_hz"], groups, total


def transistor_noise(path):
    """Frequency and output current density, A^2/Hz, of the transistor noise bench."""
    data = read_columns(path, 2)
    if np.any(data[:, 1] <= 0):
        raise PlotError(f"{path}: density is not positive")
    return data[:, 0], data[:, 1]


# CUTOFF AGAINST TEMPERATURE

def temperature_rows(path):
    """Rows of the temperature record with their numbers parsed; fc_mhz alone for transistors."""
    _, rows = read_csv(path, TEMPERATURE_COLUMNS, exact=True)
    parsed = []
    seen = set()
    for row in rows:
        where = row["_where"]
        if row["source"] not in SOURCES:
            raise PlotError(f"{where}: source {row['source']!r}, expected model or transistors")
        entry = {"source": row["source"], "process": row["process"],
                 "vdd": to_float(row["vdd"], where), "temp": to_float(row["temp_c"], where),
                 "code": to_int(row["code"], where), "fc": to_float(row["fc_mhz"], where), "where": where}
        if entry["code"] not in CODES:
            raise PlotError(f"{where}: code {entry['code']} is outside 0 to 15")
        if entry["fc"] <= 0:
            raise PlotError(f"{where}: fc_mhz is not positive")
        key = (entry["source"], entry["process"], round(entry["vdd"], 6), entry["temp"], entry["code"])
        if key in seen:
            raise PlotError(f"{where}: {entry['source']} at {entry['process']}, {entry['vdd']:g} V, "
                            f"{entry['temp']:g} C, code {entry['code']} is listed twice")
        seen.add(key)
        parsed.append(entry)
    return parsed


def process_supplies(corners):
    """{process: vdd} of the sign-off corners, in their order."""
    supplies = {}
    for corner in corners:
        known = supplies.setdefault(corner["process"], corner["vdd"])
        if abs(known - corner["vdd"]) > SAME:
            raise PlotError(f"process {corner['process']} has sign-off corners at {known:g} V and {corner['vdd']:g} V")
    return supplies


def model_temperature(rows, process, vdd, codes, path="temperature record"):
    """{code: (temperatures, fc in MHz)} of the model rows at one process and supply."""
    curves = {}
    for code in codes:
        points = sorted((row["temp"], row["fc"]) for row in rows
                        if row["source"] == "model" and row["process"] == process
                        and abs(row["vdd"] - vdd) <= SAME and row["code"] == code)
        if len(points) < 2:
            raise PlotError(f"{path}: {len(points)} model rows at {process}, {vdd:g} V, code {code}, need two or more")
        curves[code] = (np.array([point[0] for point in points]), np.array([point[1] for point in points]))
    return curves


def transistor_temperature(rows, corners, codes, path="temperature record"):
    """{corner name: {code: fc in MHz}} of the transistor rows, each at a sign-off corner."""
    points = {corner["name"]: {} for corner in corners}
    for row in rows:
        if row["source"] != "transistors":
            continue
        match = [corner for corner in corners
                 if corner["process"] == row["process"] and abs(corner["vdd"] - row["vdd"]) <= SAME
                 and abs(corner["temp"] - row["temp"]) <= SAME]
        if not match:
            raise PlotError(f"{row['where']}: transistor row at {row['process']}, {row['vdd']:g} V, "
                            f"{row['temp']:g} C is at no sign-off corner")
        if row["code"] in codes:
            points[match[0]["name"]][row["code"]] = row["fc"]
    for corner in corners:
        missing = [code for code in codes if code not in points[corner["name"]]]
        if missing:
            raise PlotError(f"{path}: no transistor row at {corner['name']} for code "
                            + ", ".join(map(str, missing)))
    return points


# CUTOFF UNDER MISMATCH

def mismatch_spread(path):
    """{source: (codes, sigma/mean in %, samples per code)}, sigma with n - 1."""
    _, rows = read_csv(path, MISMATCH_COLUMNS, exact=True)
    values = {}
    for row in rows:
        where = row["_where"]
        source = row["source"]
        if source not in SOURCES:
            raise PlotError(f"{where}: source {source!r}, expected model or transistors")
        sample = to_int(row["sample"], where)
        code = to_int(row["code"], where)
        if code not in CODES:
            raise PlotError(f"{where}: code {code} is outside 0 to 15")
        fc = to_float(row["fc_mhz"], where)
        if fc <= 0:
            raise PlotError(f"{where}: fc_mhz is not positive")
        samples = values.setdefault(source, {}).setdefault(code, {})
        if sample in samples:
            raise PlotError(f"{where}: {source} sample {sample} at code {code} is listed twice")
        samples[sample] = fc

    spread = {}
    for source in SOURCES:
        if source not in values:
            raise PlotError(f"{path}: no {source} rows")
        codes = sorted(values[source])
        ratios = []
        counts = []
        for code in codes:
            fc = np.array(list(values[source][code].values()))
            if fc.size < 2:
                raise PlotError(f"{path}: one {source} sample at code {code}, need two or more")
            ratios.append(100 * np.std(fc, ddof=1) / np.mean(fc))
            counts.append(fc.size)
        spread[source] = (np.array(codes), np.array(ratios), np.array(counts))
    return spread


def count_text(counts):
    low, high = int(np.min(counts)), int(np.max(counts))
    return f"{low} samples" if low == high else f"{low} to {high} samples"


# WAKE-UP

def load_wave():
    # under its own name, because the standard library has a wave module too
    spec = importlib.util.spec_from_file_location("post_wave", ROOT / "benches" / "post" / "wave.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def wakeup_trace(folder, options):
    """Record, final value, release and t_wake of a wakeup run, as its post step measured them.

    options are the post step's (release, window, band); the final value is the mean over the
    last window, as there, and must agree with the final_ua that the post step printed.
    """
    wave = load_wave()
    folder = Path(folder)
    try:
        release = float(options["release"])
        window = float(options["window"])
        band = float(options["band"])
    except (KeyError, ValueError):
        raise PlotError("the wakeup post step lacks --release, --window or --band") from None

    try:
        record = wave.read_record(folder / "wakeup.dat")
        if not record.start <= release < record.stop - window:
            raise PlotError(f"{folder / 'wakeup.dat'}: record does not hold the release and the final window")
        final = wave.time_mean(record, record.stop - window, record.stop)
    except wave.WaveError as error:
        raise PlotError(str(error)) from None

    figures = read_figures(folder / "post.log")
    for name in ("t_wake_ns", "final_ua"):
        if name not in figures:
            raise PlotError(f"{folder / 'post.log'}: no {name}")
    if abs(figures["final_ua"] - final * 1e6) > 1e-3 * abs(final * 1e6):
        raise PlotError(f"{folder}: final value {final * 1e6:.5g} uA of wakeup.dat, "
                        f"{figures['final_ua']:.5g} uA in post.log")
    return {"time": record.time, "value": record.value, "final": final, "release": release,
            "band": band, "t_wake": figures["t_wake_ns"] * 1e-9}
