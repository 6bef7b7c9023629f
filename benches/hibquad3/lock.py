#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOCK_DECK = ROOT / "benches/hibquad3/lock.sp"
AC_DECK = ROOT / "benches/hibquad3/lock_ac.sp"
LOGIC = (ROOT / "logic/hq_cal.sv", ROOT / "logic/hq_cal_cosim.sv")
COSIM_TOP = "hq_cal_cosim"
VVP = "hq_cal.vvp"
CLOCKS = {"24": 48e6, "16": 32e6}          # by the target cutoff in MHz, f_clk/2
TYPICAL_TARGETS = ("24", "16")
OTHER_TARGETS = ("24",)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
PRINTED = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")
COUNT = re.compile(r"^hq_cal count = (\d+)\s*$", re.MULTILINE)


class LockError(Exception):
    """A run that could not be made or read."""


# TOOLS

def ngspice_library():
    """The folder of ngspice's code models, where d_cosim looks for ivlng.so and ivlng.vpi."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise LockError("ngspice is not installed")
    prefix = Path(binary).resolve().parent.parent
    folders = [prefix / part / "ngspice" for part in ("lib", "lib64", "lib/x86_64-linux-gnu")]
    for folder in folders:
        if (folder / "ivlng.so").exists() and (folder / "ivlng.vpi").exists():
            return folder
    raise LockError("d_cosim cannot run Icarus: no ivlng.so and ivlng.vpi in "
                    + ", ".join(str(folder) for folder in folders))


def compile_logic(sources, folder):
    """hq_cal_cosim and what it instantiates, compiled by Icarus into folder."""
    if shutil.which("iverilog") is None:
        raise LockError("iverilog is not installed")
    missing = [str(source) for source in sources if not Path(source).exists()]
    if missing:
        raise LockError(f"no logic source {', '.join(missing)}")
    target = Path(folder) / VVP
    target.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", COSIM_TOP, "-o", str(target), *map(str, sources)],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not target.exists():
        raise LockError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")
    return target


# DECKS

def compose(deck, folder, header, netlist, swaps, parameters):
    """The deck with signoff's header and cells, swapped includes and its .param line set.

    parameters names the first word of the .param line to replace and its new text.
    """
    lines = Path(deck).read_text(encoding="ascii").splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    found = set()
    for line in lines[1:]:
        include = INCLUDE.match(line.strip())
        if include:
            path = swaps.get(include.group(1), include.group(1))
            line = f".include {path if os.path.isabs(path) else ROOT / path}"
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".param":
            first = words[1].split("=")[0]
            if first in parameters:
                line = f".param {parameters[first]}"
                found.add(first)
        body.append(line)
    if set(parameters) - found:
        raise LockError(f"{Path(deck).name} has no .param line starting with {', '.join(set(parameters) - found)}")
    path = Path(folder) / Path(deck).name
    path.write_text("\n".join(body) + "\n", encoding="ascii")
    return path


def simulate(deck, minutes):
    """The log of ngspice on one deck, run in the deck's folder."""
    log = deck.with_suffix(".log")
    with open(log, "w", encoding="ascii", errors="replace") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise LockError(f"{deck.name}: timed out after {minutes} min") from None
    text = log.read_text(encoding="ascii", errors="replace")
    if done.returncode != 0:
        raise LockError(f"{deck.name}: ngspice exit {done.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(word in lowered for word in ("fatal", "timestep too small",
                                                                          "unable to open")):
            raise LockError(f"{deck.name}: {line.strip()[:120]}")
    return text


def printed(text, names, deck):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise LockError(f"{deck}: not printed: {', '.join(missing)}")
    return {name: values[name] for name in names}


# ONE LOCK

def lock(target, settings):
    """Figures of a calibration at one target's clock and of the ac response at what is held."""
    folder = settings.folder / f"lock{target}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / VVP).unlink(missing_ok=True)
    (folder / VVP).symlink_to(settings.vvp)
    frequency = CLOCKS[target]
    timing = (f"f_clk={frequency:g} t_cal={settings.cal_us:g}u t_limit={settings.limit_us:g}u"
              f" code_pins={settings.code_pins}")
    deck = compose(LOCK_DECK, folder, settings.header, settings.netlist, settings.swaps, {"f_clk": timing})
    text = simulate(deck, settings.minutes)
    end = printed(text, ("t_end_us", "done_end", "code_held", "trim_held", "cal_time_us"), deck.name)
    counts = COUNT.findall(text)
    if end["done_end"] != 1:
        # -1 can never pass a lone max, and no held code stands for a failed calibration; a
        # calibration that never counted a window has no count line, and its count is 0
        print(f"lock: done never rose within {settings.limit_us:g} us at f_clk = {frequency / 1e6:g} MHz",
              file=sys.stderr)
        return {f"count{target}": int(counts[-1]) if counts else 0, f"err{target}_pct": -1, f"cal{target}_us": -1}
    if not counts:
        raise LockError(f"{deck.name}: the logic printed no 'hq_cal count = N' line")
    figures = {f"count{target}": int(counts[-1])}
    code, trim = int(end["code_held"]), int(end["trim_held"])

    deck = compose(AC_DECK, folder, settings.header, settings.netlist, settings.swaps,
                   {"code": f"code={code} trim={trim}"})
    cutoff = printed(simulate(deck, settings.minutes), ("fc_mhz",), deck.name)["fc_mhz"]
    if not cutoff > 0:
        raise LockError(f"{deck.name}: fc_mhz = {cutoff:g}")
    error = (cutoff / (frequency / 2e6) - 1) * 100
    figures.update({f"err{target}_pct": abs(error), f"err{target}_signed_pct": error,
                    f"code{target}": code, f"trim{target}": trim, f"cal{target}_us": end["cal_time_us"],
                    f"fc{target}_mhz": cutoff})
    return figures


class Settings(argparse.Namespace):
    pass


def main(argv=None):
    parser = argparse.ArgumentParser(description="hibquad3's cutoff lock: calibration with hq_cal in Icarus, "
                                     "then the ac response at the held code and trim")
    parser.add_argument("--logic", type=Path, action="append",
                        help="Verilog source with hq_cal_cosim and what it instantiates (repeatable)")
    parser.add_argument("--swap", action="append", default=[], metavar="INCLUDE=FILE",
                        help="include FILE in place of a deck's INCLUDE, for stand-ins")
    parser.add_argument("--targets", help="target cutoffs in MHz, comma-separated (24 at every corner, and 16 at tt)")
    parser.add_argument("--code-pins", type=int, default=0, choices=range(16), help="code on the code pins")
    parser.add_argument("--cal-us", type=float, default=0.5, help="rising edge of cal")
    parser.add_argument("--limit-us", type=float, default=30, help="simulated time limit of a calibration")
    parser.add_argument("--minutes", type=float, default=60, help="wall time limit of each ngspice run")
    settings = parser.parse_args(argv, namespace=Settings())
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise LockError(f"not set: {', '.join(missing)} (run through signoff)")
        settings.header, settings.netlist, settings.folder = (os.environ[name] for name in names)
        settings.folder = Path(settings.folder).resolve()
        settings.swaps = dict(swap.split("=", 1) for swap in settings.swap)
        typical = os.environ.get("SIGNOFF_CORNER", "tt") == "tt"
        targets = settings.targets.split(",") if settings.targets else TYPICAL_TARGETS if typical else OTHER_TARGETS
        unknown = [target for target in targets if target not in CLOCKS]
        if unknown:
            raise LockError(f"no target {', '.join(unknown)} MHz (known: {', '.join(CLOCKS)})")

        ngspice_library()
        sources = settings.logic or [path for path in LOGIC if path.exists()] or [LOGIC[0]]
        settings.vvp = compile_logic(sources, settings.folder)
        figures = {}
        # one ngspice a target, side by side: a calibration takes about 16 CPU-minutes
        with ThreadPoolExecutor(max_workers=len(targets)) as pool:
            for found in pool.map(lambda target: lock(target, settings), targets):
                figures.update(found)
    except (LockError, OSError, ValueError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
