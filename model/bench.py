#!/usr/bin/env python3
import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, hibquad  # noqa: E402


@dataclass(frozen=True)
class Design:
    topology: hibquad.Topology
    cells: tuple
    nodes_deck: Path
    filter_deck: Path
    bias_file: Path
    columns: dict            # node run: its columns

    def bias(self, code):
        return hibquad.bias_current(code, self.bias_file)


DESIGNS = {
    "hibquad": Design(hibquad.HIBQUAD, blocks.CELLS, blocks.NODES_DECK, blocks.FILTER_DECK,
                      hibquad.BIAS_FILE, blocks.NODE_COLUMNS),
    "hibquad3": Design(hibquad.HIBQUAD3, ("hq_int3", "hq_cmff3", "hq_dynbias", "hq_bias", "hq_xbar", "hq_cmp", "hq_trim"),
                       blocks.ROOT / "benches/hibquad3/nodes.sp", blocks.ROOT / "benches/hibquad3/ac.sp",
                       blocks.ROOT / "benches/hibquad3/bias.sp",
                       {node: ("v", "tap_a", "tap_b") for node in hibquad.HIBQUAD3.nodes}),
}


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise blocks.BlockError(f"not set: {', '.join(missing)} (run through signoff)")
    return [os.environ[name] for name in names]


def models_per_code(folder, design=DESIGNS["hibquad"], deck=None, noise=True):
    """The model at every code; deck is the node deck run, the design's own when not given."""
    data = blocks.read_nodes(folder, noise=noise, columns=design.columns)
    fingers = blocks.tap_fingers(deck or design.nodes_deck)
    models = {}
    for code in blocks.CODES:
        run = {node: data[node][code] for node in design.topology.nodes}
        if noise and code == blocks.NOISE_CODE:
            run["noise"] = data["noise"]
        models[code] = hibquad.from_runs(run, design.topology, fingers)
    return models


def parameter_rows(models, transistor=None):
    rows = []
    for code, model in models.items():
        row = {"code": code, "fc_model_mhz": model.cutoff() / 1e6}
        if transistor is not None:
            row["fc_transistor_mhz"] = transistor[code] / 1e6
            row["error_pct"] = (model.cutoff() / transistor[code] - 1) * 100
        row.update({"q": model.q, "h0_db": 20 * math.log10(model.h0)})
        if len(model.topology.nodes) == 3:
            row["real_pole_mhz"] = model.real_pole / (2 * math.pi * 1e6)

        # each integrator by its node's number
        for node, integrator in model.integrators.items():
            index = node[1:]
            taps = integrator.taps
            row.update({f"gm_a{index}_ms": taps["a"].gm * 1e3,
                        f"weight_b{index}": taps["b"].gm / taps["a"].gm,
                        f"c{index}_pf": integrator.c * 1e12, f"g{index}_us": integrator.g * 1e6,
                        f"dc_gain{index}": integrator.dc_gain})
            for name, tap in taps.items():
                row[f"pole_{name}{index}_ghz"] = tap.pole / 1e9
                row[f"zero_{name}{index}_ghz"] = tap.zero / 1e9
        rows.append(row)
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="", encoding="ascii") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def noise_rows(model):
    parts = model.output_noise()
    rows = []
    for index, frequency in enumerate(model.noise_frequency):
        row = {"frequency_hz": frequency}
        for (node, group), density in sorted(parts.items()):
            row[f"{node}_{group}"] = density[index]
        row["total"] = sum(density[index] for density in parts.values())
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="filter model from block runs against the ac bench")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="hibquad", help="the filter")
    parser.add_argument("--no-filter", action="store_true", help="block runs and the model only")
    parser.add_argument("--no-noise", action="store_true", help="no .noise runs and no dr_db")
    parser.add_argument("--per-decade", type=int, default=20, help="ac and noise points a decade")
    parser.add_argument("--deck", type=Path, help="node deck, for scans on a copy (the design's own by default)")
    args = parser.parse_args(argv)
    design = DESIGNS[args.design]
    deck = args.deck or design.nodes_deck
    settings = {"perdec": args.per_decade, "noise": 0 if args.no_noise else 1}
    try:
        header, netlist, folder = environment()
        folder = Path(folder)
        blocks.run(deck, folder, header, netlist, settings, cells=design.cells)
        models = models_per_code(folder, design, deck, noise=not args.no_noise)
        transistor = None
        if not args.no_filter:
            text = blocks.run(design.filter_deck, folder, header, netlist, cells=design.cells)
            transistor = blocks.filter_cutoffs(text)
        rows = parameter_rows(models, transistor)
        top = models[blocks.NOISE_CODE]
        write_csv(folder / "model.csv", rows)
        if not args.no_noise:
            dr_db = top.dynamic_range_db(blocks.NOISE_CODE, bias=design.bias(blocks.NOISE_CODE))
            write_csv(folder / "noise15.csv", noise_rows(top))
    except (blocks.BlockError, hibquad.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for row in rows:
        print(f"fc{row['code']}_mhz = {row['fc_model_mhz']:.6g}")
    if transistor is not None:
        print(f"fc_error_pct = {max(abs(row['error_pct']) for row in rows):.4g}")
    print(f"q15 = {top.q:.5g}")
    print(f"h0_db = {20 * math.log10(top.h0):.5g}")
    if not args.no_noise:
        print(f"dr_db = {dr_db:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
