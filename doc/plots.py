#!/usr/bin/env python3
"""Draws the datasheet's plots from a signoff run folder and the records in doc/records."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_data as data  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
CODES_SHOWN = (0, 3, 7, 11, 15)
MISMATCH_CORNER = "tt"  # signoff runs mismatch samples at the typical corner
NOISE_BAND = (10e3, 100e6)
CORNER_COLOURS = ("tab:green", "tab:blue", "tab:orange", "tab:purple")
LIMIT_COLOUR = "tab:red"


class Inputs:
    def __init__(self, args):
        self.run = args.run
        self.benches = dict(args.bench)
        self.records = args.records
        self.config = args.config
        self.spread = args.spread
        self.limits = args.limits
        self.records_netlist = args.records_netlist
        self.note = args.note

    def folder(self, bench, corner):
        return data.run_folder(self.benches.get(bench, self.run), bench, corner)

    def caption(self, *sources):
        text = "from " + ", ".join(str(source) for source in sources)
        return f"{text}, {self.note}" if self.note else text

    def transistor_netlist(self):
        if not self.records_netlist:
            raise data.PlotError("the records do not name their netlist: give --records-netlist "
                                 "(e.g. 'extracted core')")
        return self.records_netlist


# DRAWING

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def code_colour(plt, code):
    return plt.cm.viridis(code / 15)


def save(plt, figure, path, caption, right=1.0):
    figure.text(0.01, 0.01, caption, fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.03, right, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def limit_mark(axis, code, value, label):
    axis.plot([code - 0.4, code + 0.4], [value, value], color=LIMIT_COLOUR, linewidth=2.5, label=label)


def code_axis(axis, ylabel, title):
    axis.set_xlim(-0.5, 15.5)
    axis.set_ylim(0, None)
    axis.set_xticks(range(0, 16, 3))
    axis.set_xlabel("code")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(True, linewidth=0.3)


# PLOTS
# each loads and checks its inputs first and returns the drawing, so a missing input draws nothing

def response(inputs):
    folder = inputs.folder("ac", "tt")
    curves = data.response_curves(folder)
    netlist = data.netlist(folder)

    def draw(path):
        plt = pyplot()
        figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
        for code, curve in enumerate(curves):
            axis.semilogx(curve[:, 0], curve[:, 1], color=code_colour(plt, code), linewidth=1)
        colours = plt.cm.ScalarMappable(cmap=plt.cm.viridis, norm=plt.Normalize(0, 15))
        figure.colorbar(colours, ax=axis, label="code", ticks=[0, 3, 7, 11, 15])
        axis.set_xlim(1e5, 1e9)
        axis.set_ylim(-50, 10)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("differential current gain (dB)")
        axis.set_title(f"Response at every code, tt, {netlist}", fontsize=10)
        axis.grid(True, which="both", linewidth=0.3)
        save(plt, figure, path, inputs.caption(folder / "curve{0..15}.dat"))
    return draw


def fc_code(inputs):
    corners = data.signoff_corners(inputs.limits)
    limit = data.row_limit(inputs.limits, "fc15", "min")
    folders = [inputs.folder("model", corner["name"]) for corner in corners]
    cutoffs = [data.model_cutoffs(folder / "model.csv") for folder in folders]
    netlist = data.common_netlist(folders)
    names = ",".join(corner["name"] for corner in corners)
    source = Path(inputs.benches.get("model", inputs.run)) / "model" / f"{{{names}}}" / "model.csv"

    def draw(path):
        plt = pyplot()
        figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
        for index, (corner, cutoff) in enumerate(zip(corners, cutoffs)):
            colour = CORNER_COLOURS[index % len(CORNER_COLOURS)]
            label = f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C)"
            axis.plot(cutoff["code"], cutoff["model"], color=colour, linewidth=1.2, label=label)
            axis.plot(cutoff["code"], cutoff["transistors"], "o", color=colour, markersize=3.5,
                      markerfacecolor="none")
        limit_mark(axis, 15, limit, f"limit at code 15, {limit:g} MHz min")
        axis.plot([], [], "k-", linewidth=1.2, label="model")
        axis.plot([], [], "ko", markersize=3.5, markerfacecolor="none", label="transistors")
        code_axis(axis, "cutoff (MHz)", f"Cutoff against code, sign-off corners, {netlist}")
        axis.legend(fontsize=7, loc="upper left")
        save(plt, figure, path, inputs.caption(source))
    return draw


def fc_temperature(inputs):
    path = Path(inputs.records) / "temperature.csv"
    rows = data.temperature_rows(path)
    corners = data.signoff_corners(inputs.limits)
    supplies = data.process_supplies(corners)
    curves = {process: data.model_temperature(rows, process, vdd, CODES_SHOWN, path)
              for process, vdd in supplies.items()}
    points = data.transistor_temperature(rows, corners, CODES_SHOWN, path)
    netlist = inputs.transistor_netlist()

    def draw(out):
        plt = pyplot()
        figure, axes = plt.subplots(1, len(supplies), figsize=SIZE, dpi=DPI, sharey=True)
        axes = np.atleast_1d(axes)
        for axis, (process, vdd) in zip(axes, supplies.items()):
            for code in CODES_SHOWN:
                temperature, fc = curves[process][code]
                axis.plot(temperature, fc, color=code_colour(plt, code), linewidth=1.2, label=f"code {code}")
            for corner in corners:
                if corner["process"] != process:
                    continue
                for code in CODES_SHOWN:
                    axis.plot(corner["temp"], points[corner["name"]][code], "o", markersize=4,
                              color=code_colour(plt, code), markeredgecolor="black", markeredgewidth=0.6)
            axis.set_xticks(sorted({corner["temp"] for corner in corners} | {27.0}))
            axis.set_title(f"{process}, {vdd:g} V", fontsize=9)
            axis.set_xlabel("temperature (C)")
            axis.grid(True, linewidth=0.3)
        axes[0].set_ylabel("cutoff (MHz)")
        axes[0].set_ylim(0, None)
        axes[-1].plot([], [], "o", color="0.7", markeredgecolor="black", markeredgewidth=0.6,
                      label="transistors")
        handles, labels = axes[-1].get_legend_handles_labels()
        figure.legend(handles, labels, fontsize=7, loc="center right")
        figure.suptitle(f"Cutoff against temperature: model (lines), transistors on the {netlist} (points)",
                        fontsize=9)
        save(plt, figure, out, inputs.caption(path), right=0.85)
    return draw


def fc_mismatch(inputs):
    path = Path(inputs.records) / "mismatch.csv"
    spread = data.mismatch_spread(path)
    budgets = [(code, 100 * data.row_limit(inputs.spread, f"fc{code}_mismatch", "max")) for code in (0, 15)]
    netlist = inputs.transistor_netlist()

    def draw(out):
        plt = pyplot()
        figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
        styles = {"model": ("tab:blue", "s"), "transistors": ("tab:orange", "o")}
        for source in data.SOURCES:
            codes, ratio, counts = spread[source]
            colour, marker = styles[source]
            label = f"{source if source == 'model' else 'transistors, ' + netlist}, {data.count_text(counts)}"
            axis.plot(codes, ratio, marker=marker, color=colour, markersize=4, linewidth=1, label=label)
        if len({budget for _, budget in budgets}) == 1:
            labels = [f"budget at codes 0 and 15, {budgets[0][1]:g} % max", None]
        else:
            labels = [f"budget at code {code}, {budget:g} % max" for code, budget in budgets]
        for (code, budget), label in zip(budgets, labels):
            limit_mark(axis, code, budget, label)
        code_axis(axis, "cutoff sigma/mean (%)", f"Cutoff spread under mismatch, {MISMATCH_CORNER}")
        axis.legend(fontsize=7)
        save(plt, figure, out, inputs.caption(path) + ", sigma with n - 1")
    return draw


def noise15(inputs):
    model_folder = inputs.folder("model", "tt")
    noise_folder = inputs.folder("noise", "tt")
    frequency, groups, total = data.noise_groups(model_folder / "noise15.csv")
    bench_frequency, bench_total = data.transistor_noise(noise_folder / "noise_spectrum.dat")
    netlist = data.common_netlist([model_folder, noise_folder])

    def draw(out):
        plt = pyplot()
        figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
        labels = {"A1": "A1 (with the input source)", "A2": "A2", "output": "output",
                  "bias": "bias (A1, A2 and output)"}
        inside = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
        floor = 10 ** np.floor(np.log10(np.sqrt(np.min(total[inside])) / 1e3))
        for (name, density), colour in zip(groups.items(), ("tab:blue", "tab:orange", "tab:green", "tab:purple")):
            label = f"model, {labels[name]}"
            highest = np.sqrt(np.max(density[inside]))
            if highest < floor:
                label += f", at most {highest:.1g} A/sqrt(Hz)"
            axis.loglog(frequency, np.sqrt(density), color=colour, linewidth=1, label=label)
        axis.loglog(frequency, np.sqrt(total), color="black", linewidth=1.6, label="model, total")
        axis.loglog(bench_frequency, np.sqrt(bench_total), "--", color="tab:red", linewidth=1.2,
                    label="transistors, total")
        axis.set_xlim(*NOISE_BAND)
        axis.set_ylim(floor, None)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("output current noise (A/sqrt(Hz))")
        axis.set_title(f"Output noise at code 15, tt, {netlist}", fontsize=10)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7, loc="lower left")
        save(plt, figure, out, inputs.caption(model_folder / "noise15.csv", noise_folder / "noise_spectrum.dat"))
    return draw


def wakeup0(inputs):
    folder = inputs.folder("wakeup", "tt")
    trace = data.wakeup_trace(folder, data.post_options(inputs.config, "wakeup"))
    netlist = data.netlist(folder)

    def draw(out):
        plt = pyplot()
        figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
        time = trace["time"] * 1e9
        current = trace["value"] * 1e6
        final = trace["final"] * 1e6
        half_band = trace["band"] * abs(final)
        release = trace["release"] * 1e9
        settled = release + trace["t_wake"] * 1e9
        stop = min(time[-1], release + max(3 * (settled - release), 500))
        shown = time <= stop

        zoom = axis.inset_axes([0.55, 0.12, 0.42, 0.45])
        for where in (axis, zoom):
            where.plot(time[shown], current[shown], color="tab:blue", linewidth=1.2)
            where.axhspan(final - half_band, final + half_band, color="tab:green", alpha=0.25, linewidth=0)
            where.axvline(release, color="0.4", linestyle="--", linewidth=1)
            where.axvline(settled, color="tab:red", linestyle=":", linewidth=1.2)
        zoom.set_ylim(final - 5 * half_band, final + 5 * half_band)
        zoom.set_xlim(release, stop)
        zoom.tick_params(labelsize=6)
        zoom.grid(True, linewidth=0.3)

        axis.plot([], [], color="tab:green", alpha=0.4, linewidth=6,
                  label=f"final {final:.4g} uA, {100 * trace['band']:g} % band")
        axis.plot([], [], color="0.4", linestyle="--", label=f"pd released, {release:g} ns")
        axis.plot([], [], color="tab:red", linestyle=":",
                  label=f"within the band {settled - release:.4g} ns after release")
        axis.set_xlim(0, stop)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("differential output current (uA)")
        axis.set_title(f"Wake-up at code 0, full-scale DC input, tt, {netlist}", fontsize=10)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper left")
        save(plt, figure, out, inputs.caption(folder / "wakeup.dat", folder / "post.log"))
    return draw


PLOTS = {
    "response": response,
    "fc_code": fc_code,
    "fc_temperature": fc_temperature,
    "fc_mismatch": fc_mismatch,
    "noise15": noise15,
    "wakeup0": wakeup0,
}


# COMMAND LINE

def bench_folder(text):
    name, sign, folder = text.partition("=")
    if not sign or not name or not folder:
        raise argparse.ArgumentTypeError(f"{text!r} is not BENCH=FOLDER")
    return name, Path(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py", description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/hibquad/spec"),
                        help="spec folder of a signoff run, holding BENCH/CORNER")
    parser.add_argument("--bench", type=bench_folder, action="append", default=[], metavar="BENCH=FOLDER",
                        help="take one bench's runs from another spec folder")
    parser.add_argument("--records", type=Path, default=Path("doc/records"))
    parser.add_argument("--records-netlist", default="", help="netlist of the records' transistor rows")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--config", type=Path, default=Path("signoff/hibquad.toml"))
    parser.add_argument("--spread", type=Path, default=Path("benches/spread.toml"),
                        help="the configuration of the mismatch-spread rows, whose budgets the spread plot draws")
    parser.add_argument("--limits", type=Path, default=Path("signoff/hibquad.limits.toml"))
    parser.add_argument("--note", default="", help="added to every caption, e.g. the commit of the runs")
    parser.add_argument("--only", choices=list(PLOTS), action="append", help="draw only these plots")
    args = parser.parse_args(argv)
    inputs = Inputs(args)

    drawings = {}
    failed = []
    for name in args.only or PLOTS:
        try:
            drawings[name] = PLOTS[name](inputs)
        except data.PlotError as error:
            failed.append(f"{name}.png not drawn: {error}")

    if drawings:
        try:
            pyplot()
        except ImportError as error:
            failed.append(f"matplotlib is needed to draw: {error}")
            drawings = {}
    for name, draw in drawings.items():
        path = args.out / f"{name}.png"
        draw(path)
        print(f"wrote {path}")

    for line in failed:
        print(f"{parser.prog}: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
