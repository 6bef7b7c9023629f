#!/usr/bin/env python3
"""Draws doc/response.png from the curves that the ac bench leaves at one corner."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the ac bench, e.g. build/signoff/hibquad.sim.ac/spec/ac/tt")
    parser.add_argument("--out", type=Path, default=Path("doc/response.png"))
    parser.add_argument("--title", required=True, help="with the corner and the netlist, e.g. 'tt, extracted core'")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for code in range(16):
        path = args.run / f"curve{code}.dat"
        if not path.exists():
            sys.exit(f"{path}: no such file")
        data = np.loadtxt(path)
        axis.semilogx(data[:, 0], data[:, 1], color=plt.cm.viridis(code / 15), linewidth=1)

    axis.set_xlim(1e5, 1e9)
    axis.set_ylim(-50, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential current gain (dB)")
    axis.set_title(args.title, fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
