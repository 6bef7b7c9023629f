import re
from pathlib import Path

PARAM_LINE = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALED = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\*(\w+)$", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NAMES = ("ib0", "ib15")


class BiasError(Exception):
    """A bias file or an amount that cannot be read."""


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise BiasError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIX[match.group(2).lower()] if match.group(2) else value


def read(path):
    """ib0 and ib15 of the bias law, from the .param lines of the bias file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BiasError(f"{path}: {error.strerror}") from error
    values = {}
    for line in lines:
        match = PARAM_LINE.match(line.strip())
        if match:
            for name, text in ASSIGNMENT.findall(match.group(1)):
                values[name.lower()] = spice_number(text)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise BiasError(f"{path}: no {', '.join(missing)}")
    if not 0 < values["ib0"] < values["ib15"]:
        raise BiasError(f"{path}: ib0 {values['ib0']:g} and ib15 {values['ib15']:g} are no code law")
    return {name: values[name] for name in NAMES}


def current(law, code):
    """I_B(code) of one unit device."""
    if not 0 <= code <= 15:
        raise BiasError(f"code {code} is outside 0 to 15")
    return law["ib0"] + code * (law["ib15"] - law["ib0"]) / 15


def amount(text, law=None):
    """A number, or FACTOR*ib0 or FACTOR*ib15 when a bias law is given."""
    scaled = SCALED.match(text.strip())
    if scaled:
        if law is None:
            raise BiasError(f"{text!r} names the bias, and no bias file was given")
        name = scaled.group(2).lower()
        if name not in law:
            raise BiasError(f"{text!r}: the bias law has no {name}")
        return float(scaled.group(1)) * law[name]
    return spice_number(text.strip())
