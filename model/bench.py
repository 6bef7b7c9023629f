#!/usr/bin/env python3
import argparse
import csv
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, hibquad  # noqa: E402

NOISE_NODES = ("a1", "a2", "out")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise blocks.BlockError(f"not set: {', '.join(missing)} (run through signoff)")
    return [os.environ[name] for name in names]


def models_per_code(folder, noise=True):
    data = blocks.read_nodes(folder, noise=noise)
    models = {}
    for code in blocks.CODES:
        run = {"a1": data["a1"][code], "a2": data["a2"][code]}
        if noise and code == blocks.NOISE_CODE:
            run["noise"] = data["noise"]
        models[code] = hibquad.from_runs(run)
    return models


def parameter_rows(models, transistor=None):
    rows = []
    for code, model in models.items():
        row = {"code": code, "fc_model_mhz": model.cutoff() / 1e6}
        if transistor is not None:
            row["fc_transistor_mhz"] = transistor[code] / 1e6
            row["error_pct"] = (model.cutoff() / transistor[code] - 1) * 100
        one, two = model.integrators["a1"], model.integrators["a2"]
        row.update({
            "q": model.q, "h0_db": 20 * math.log10(model.h0),
            "gm_a1_ms": one.taps["a"].gm * 1e3, "gm_a2_ms": two.taps["a"].gm * 1e3,
            "weight_b1": one.taps["b"].gm / one.taps["a"].gm,
            "weight_b2": two.taps["b"].gm / two.taps["a"].gm,
            "c1_pf": one.c * 1e12, "c2_pf": two.c * 1e12,
            "g1_us": one.g * 1e6, "g2_us": two.g * 1e6,
            "dc_gain1": one.dc_gain, "dc_gain2": two.dc_gain,
            "pole_a1_ghz": one.taps["a"].pole / 1e9, "zero_a1_ghz": one.taps["a"].zero / 1e9,
            "pole_b2_ghz": two.taps["b"].pole / 1e9, "zero_b2_ghz": two.taps["b"].zero / 1e9,
        })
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
    parser.add_argument("--no-filter", action="store_true", help="block runs and the model only")
    parser.add_argument("--no-noise", action="store_true", help="no .noise runs and no dr_db")
    parser.add_argument("--per-decade", type=int, default=20, help="ac and noise points a decade")
    parser.add_argument("--deck", type=Path, default=blocks.NODES_DECK, help="node deck, for scans on a copy")
    args = parser.parse_args(argv)
    settings = {"perdec": args.per_decade, "noise": 0 if args.no_noise else 1}
    try:
        header, netlist, folder = environment()
        folder = Path(folder)
        blocks.run(args.deck, folder, header, netlist, settings)
        models = models_per_code(folder, noise=not args.no_noise)
        transistor = None
        if not args.no_filter:
            text = blocks.run(blocks.FILTER_DECK, folder, header, netlist)
            transistor = blocks.filter_cutoffs(text)
        rows = parameter_rows(models, transistor)
        top = models[blocks.NOISE_CODE]
        write_csv(folder / "model.csv", rows)
        if not args.no_noise:
            dr_db = top.dynamic_range_db(blocks.NOISE_CODE)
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
