#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# benches/post goes first, because the standard library has its own wave module
sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave  # noqa: E402

LINE = re.compile(r"^(\S+) = (\S+)$")
TOTAL = "onoise_total"
SUM_TOLERANCE = 0.01

# NODE GROUPS
# integrator devices that load their own node A, and the taps and CMFF outputs that feed each node
OWN = r"(xm1|xm3|xmx|xmxc|xsf|xwf|xcl)[pn]|x[sw][pn]\d+|xc[12]"
TAP_A = r"xta[pn]|xtac[pn]"
TAP_B = r"xtb[pn]|xtbc[pn]"
GROUPS = (
    ("a1", rf"xint1\.({OWN}|{TAP_B})|xint2\.({TAP_A})|xcm1\.xpb[pn]|xcm2\.xpa[pn]"),
    ("a2", rf"xint2\.({OWN})|xint1\.({TAP_A})|xcm1\.xpa[pn]"),
    ("out", rf"xint2\.({TAP_B})|xcm2\.xpb[pn]"),
    ("bias", r"xbias\.\w+|xdyn\.\w+|xcm[12]\.(xs[pn]|xsc[pn]|xpd|xpu)"),
)


def read_entries(path):
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise wave.WaveError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise wave.WaveError(f"{path}: cannot read: {error}") from None

    entries = {}
    for number, line in enumerate(lines, 1):
        if not line.startswith(TOTAL):
            continue
        match = LINE.match(line.strip())
        if not match or not wave.NUMBER.fullmatch(match.group(2)):
            raise wave.WaveError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        entries[match.group(1)] = float(match.group(2))
    if TOTAL not in entries:
        raise wave.WaveError(f"{path}: no {TOTAL} line")
    return entries


def device_path(name):
    """Instance path of a noise source below the bench, or None for a bench element."""
    element = name[len(TOTAL) + 1:]
    match = re.match(r"^[a-z]\.xdut\.(.+)\.\w+$", element)
    return match.group(1) if match else None


def group_of(path):
    if path is None:
        return "bench"
    for group, pattern in GROUPS:
        if re.fullmatch(pattern, path):
            return group
    raise wave.WaveError(f"device {path} belongs to no node group")


def measure(args):
    entries = read_entries(args.file)
    total = entries.pop(TOTAL)
    if not total > 0:
        raise wave.WaveError(f"{args.file}: {TOTAL} is {total:g}")

    # ngspice lists each device's sum and then its parts, and only the parts add up
    devices = {name for name in entries if any(other.startswith(name + "_") for other in entries)}
    power = {group: 0.0 for group, _ in GROUPS}
    power["bench"] = 0.0
    for name, value in entries.items():
        if name in devices:
            continue
        owner = name.rsplit("_", 1)[0]
        if owner not in devices:
            raise wave.WaveError(f"{args.file}: {name} is no part of a device")
        power[group_of(device_path(owner))] += value

    counted = sum(power.values())
    if abs(counted - total) > SUM_TOLERANCE * total:
        raise wave.WaveError(f"{args.file}: parts add to {counted:.4g}, not {TOTAL} {total:.4g}")
    return {f"noise_{group}_pct": 100 * value / total for group, value in power.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_groups.py", description="output noise power by node")
    parser.add_argument("file", help="'print all' of the integrated noise plot, with sqrnoise set")
    return wave.run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
