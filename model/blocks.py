import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NODES_DECK = ROOT / "benches/model/nodes.sp"
FILTER_DECK = ROOT / "benches/ac.sp"
CELLS = ("hq_int", "hq_cmff", "hq_dynbias", "hq_bias")
NODE_COLUMNS = {"a1": ("v", "tap_a", "tap_b", "out"), "a2": ("v", "tap_a", "tap_b")}
CODES = range(16)
NOISE_CODE = 15
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
CSPARAM = re.compile(r"^\.csparam\s+(\w+)\s*=", re.IGNORECASE)
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")
TAP_A = re.compile(r"^xint(\d)\s.*?\btap_a\s*=\s*(\S+)", re.IGNORECASE)


class BlockError(Exception):
    """A block run that failed or left a result that cannot be read."""


# DECKS

def compose(deck, header, netlist, folder, settings=None, cells=CELLS):
    """The deck with signoff's header and cells in place of its own cell includes.

    settings replaces the values of the deck's .csparam lines, by name.
    """
    settings = dict(settings or {})
    lines = Path(deck).read_text(encoding="ascii").splitlines()
    cell_files = {f"ip/{cell}.sp" for cell in cells}
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match and match.group(1) in cell_files:
            continue
        if match and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / match.group(1)}"
        setting = CSPARAM.match(line.strip())
        if setting and setting.group(1) in settings:
            line = f".csparam {setting.group(1)}={settings.pop(setting.group(1))}"
        body.append(line)
    if settings:
        raise BlockError(f"{Path(deck).name} has no .csparam {', '.join(settings)}")
    path = Path(folder) / Path(deck).name
    path.write_text("\n".join(body) + "\n", encoding="ascii")
    return path


def deck_lines(deck):
    """The deck's lines with continuation lines joined."""
    lines = []
    for line in Path(deck).read_text(encoding="ascii").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def tap_fingers(deck):
    """Fingers of tap a of each integrator xint<k> that sets them, by node a<k>.

    A value in braces is a .param of the deck or of a file that it includes. An integrator
    without tap_a has hq_int's 5 fingers, and is left out.
    """
    parameters = {}
    instances = []
    files = [Path(deck)]
    for line in deck_lines(deck):
        include = INCLUDE.match(line.strip())
        if include:
            files.append(ROOT / include.group(1))
        found = TAP_A.match(line.strip())
        if found:
            instances.append(found.groups())
    for path in files:
        if not path.exists():
            continue
        for line in deck_lines(path):
            found = PARAMETER.match(line.strip())
            if found:
                parameters.update(ASSIGNMENT.findall(found.group(1)))
    result = {}
    for index, value in instances:
        name = value[1:-1].strip() if value.startswith("{") and value.endswith("}") else None
        text = parameters.get(name, "") if name else value
        if not text.isdigit() or int(text) < 1:
            raise BlockError(f"{Path(deck).name}: tap_a of xint{index} is {value}, not a count of fingers")
        result[f"a{index}"] = int(text)
    return result


def run(deck, folder, header, netlist, settings=None, timeout=3600, cells=CELLS):
    """Run one deck in folder; its log is the deck's name with .log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = compose(deck, header, netlist, folder, settings, cells)
    log = path.with_suffix(".log")
    with open(log, "w", encoding="ascii", errors="replace") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BlockError(f"{path.name}: timed out after {timeout} s") from None
    text = log.read_text(encoding="ascii", errors="replace")
    if done.returncode != 0:
        raise BlockError(f"{path.name}: ngspice exit {done.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise BlockError(f"{path.name}: {line.strip()[:100]}")
    return text


def printed(text, names):
    """Figures printed as 'name = value', all of names present and finite."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and NUMBER.fullmatch(match.group(2)):
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"not printed: {', '.join(missing)}")
    bad = [name for name in names if not np.isfinite(values[name]) or values[name] < 0]
    if bad:
        raise BlockError(f"unmeasured: {', '.join(bad)}")
    return {name: values[name] for name in names}


# AC RESULTS

def read_lines(path):
    """The lines of an ASCII result file, or a BlockError naming it."""
    try:
        return Path(path).read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise BlockError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: cannot read: {error}") from None


def read_columns(path, names):
    """wrdata with wr_singlescale and wr_vecnames: frequency, then the named columns."""
    path = Path(path)
    lines = read_lines(path)
    if not lines:
        raise BlockError(f"{path}: empty")
    header = lines[0].split()
    if header != ["frequency", *names]:
        raise BlockError(f"{path}: columns {' '.join(header)[:80]!r}, not frequency {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header) or not all(NUMBER.fullmatch(field) for field in fields):
            raise BlockError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise BlockError(f"{path}: fewer than 2 rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise BlockError(f"{path}: non-finite values or frequencies out of order")
    return {name: data[:, index] for index, name in enumerate(header)}


def complex_columns(path, names):
    """Frequency and each name as a complex array from its _re and _im columns."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    data = read_columns(path, columns)
    result = {"frequency": data["frequency"]}
    for name in names:
        result[name] = data[f"{name}_re"] + 1j * data[f"{name}_im"]
    return result


# NOISE RESULTS

def read_raw(path):
    """ngspice ascii rawfile of one real plot: {vector name: array}."""
    path = Path(path)
    lines = read_lines(path)
    fields = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BlockError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise BlockError(f"{path}: complex plot")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        parts = line.split()
        if len(parts) < 3:
            raise BlockError(f"{path}: cannot read variable line {line.strip()[:60]!r}")
        names.append(parts[1])
    start = index + 1 + count
    if start >= len(lines) or not lines[start].startswith("Values:"):
        raise BlockError(f"{path}: no Values section")
    numbers = " ".join(lines[start + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise BlockError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    if not all(NUMBER.fullmatch(number) for number in numbers):
        raise BlockError(f"{path}: unreadable number")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)
    if not np.all(table[:, 0] == np.arange(points)):
        raise BlockError(f"{path}: point indices out of order")
    return {name: table[:, position + 1] for position, name in enumerate(names)}


# NODE RUNS

def read_nodes(folder, noise=True, columns=NODE_COLUMNS):
    """Every code's ac of every node run, and the code-15 noise, from one nodes deck run.

    columns: each node run's columns, hibquad's by default.
    """
    folder = Path(folder)
    result = {node: {} for node in columns}
    for code in CODES:
        for node, names in columns.items():
            result[node][code] = complex_columns(folder / f"{node}_ac_{code}.dat", names)
    if noise:
        result["noise"] = {node: read_raw(folder / f"{node}_noise_{NOISE_CODE}.raw")
                           for node in (*columns, "out")}
    return result


def filter_cutoffs(text):
    """The ac bench's fc per code in Hz, from its printed figures."""
    names = [f"fc{code}_mhz" for code in CODES]
    values = printed(text, names)
    return np.array([values[name] * 1e6 for name in names])
