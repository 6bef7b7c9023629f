#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import lookup
from gmid import CORNERS

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
I_UNIT = 12e-6                      # A, iref
CODES = (15, 0)

# UNIT DEVICE
# Mirror drains sit on the cascode sources, about one VDSAT plus 50 mV above vss.
UNIT_L = 0.13
UNIT_VDS = 0.2
UNIT_GM = 2e-3                      # S at code 15, tt

# CASCODE
# The drain sits between node A of the next stage and the output pins, so its VDS is
# about 0.35 V. VGS is printed from both tables, which bracket it.
CASCODE_L = 0.5
CASCODE_WIDTHS = (10, 20, 40, 80)   # um

# ARRAY UNIT
ARRAY_L = 1.0
ARRAY_VDS = 0.2
ARRAY_CURRENT = 24e-6               # A, weight 1 unit
ARRAY_VDSAT = (0.12, 0.13, 0.14, 0.15)
ARRAY_PICK = 0.14                   # V, VDSAT at tt of the width followed across corners


def bias(code):
    return (1 + code) * I_UNIT


def at_or_none(table, column, value):
    try:
        return table.at(column, value)
    except ValueError:
        return None


def number(row, column, width, digits):
    return f"{'-':>{width}}" if row is None else f"{row[column]:{width}.{digits}f}"


def unit_device(folder):
    gm_id = UNIT_GM / bias(15)
    width = lookup.width_for(NMOS, UNIT_L, "tt", gm_id, bias(15), UNIT_VDS, folder)
    width_main = lookup.width_for(NMOS, UNIT_L, "tt", gm_id, bias(15), lookup.VDS_MAIN, folder)
    print(f"UNIT DEVICE  {NMOS} L={UNIT_L:g} um, VDS {UNIT_VDS:g} V")
    print(f"W = {width:.2f} um for gm_u {UNIT_GM * 1e3:g} mS at {bias(15) * 1e6:g} uA at tt "
          f"(gm/ID {gm_id:.2f} 1/V; {width_main:.2f} um at VDS {lookup.VDS_MAIN:g} V)")
    print()
    print(f"{'corner':8} {'code':>4} {'I_B uA':>7} {'gm/ID':>6} {'gm mS':>6} {'2I/gm V':>8} "
          f"{'VGS V':>6} {'VDSAT V':>8}")
    for corner in CORNERS:
        table = lookup.load(NMOS, UNIT_L, corner, UNIT_VDS, folder)
        for code in CODES:
            current = bias(code)
            row = table.at("id_per_um", current / width)
            print(f"{corner:8} {code:4d} {current * 1e6:7.0f} {row['gm_id']:6.2f} "
                  f"{row['gm_id'] * current * 1e3:6.3f} {2 / row['gm_id']:8.3f} "
                  f"{row['vgs']:6.3f} {row['vdsat']:8.3f}")
    print()


def cascode(folder):
    drains = (UNIT_VDS, lookup.VDS_MAIN)
    labels = [f"VGS {drain:g}" for drain in drains]
    print(f"CASCODE  {NMOS} L={CASCODE_L:g} um, VGS at VDS {drains[0]:g} and {drains[1]:g} V")
    print()
    columns = f"{'gm/ID':>6} {labels[0]:>7} {labels[1]:>7} {'VDSAT':>6}"
    print((f"{'':14}" + "".join(f"   {f'code {code}, {bias(code) * 1e6:g} uA':29}" for code in CODES)).rstrip())
    print(f"{'corner':8} {'W um':>5}" + f"   {columns}" * len(CODES))
    for corner in CORNERS:
        tables = [lookup.load(NMOS, CASCODE_L, corner, drain, folder) for drain in drains]
        for width in CASCODE_WIDTHS:
            line = f"{corner:8} {width:5g}"
            for code in CODES:
                rows = [at_or_none(table, "id_per_um", bias(code) / width) for table in tables]
                line += "   " + " ".join([
                    number(rows[1], "gm_id", 6, 2),
                    number(rows[0], "vgs", 7, 3),
                    number(rows[1], "vgs", 7, 3),
                    number(rows[1], "vdsat", 6, 3),
                ])
            print(line)
    print("(- is outside the swept VGS range)")
    print()


def array_unit(folder):
    print(f"ARRAY UNIT  {PMOS} L={ARRAY_L:g} um, |VDS| {ARRAY_VDS:g} V, {ARRAY_CURRENT * 1e6:g} uA")
    print()
    targets = "".join(f"{'VDSAT ' + format(vdsat, 'g'):>21}" for vdsat in ARRAY_VDSAT)
    print(f"{'corner':8}{targets}")
    print(f"{'':8}" + f"{'W um':>8} {'gm/ID':>5} {'|VGS|':>6}" * len(ARRAY_VDSAT))
    for corner in CORNERS:
        table = lookup.load(PMOS, ARRAY_L, corner, ARRAY_VDS, folder)
        cells = []
        for vdsat in ARRAY_VDSAT:
            try:
                row = table.at("vdsat", vdsat)
            except ValueError:
                floor = table.columns["vdsat"][table.branch("vdsat")[0]]
                cells.append(f"{'below floor ' + format(floor, '.3f'):>21}" if vdsat < floor
                             else f"{'out of range':>21}")
                continue
            cells.append(f"{ARRAY_CURRENT / row['id_per_um']:8.2f} {row['gm_id']:5.1f} {row['vgs']:6.3f}")
        print(f"{corner:8}" + "".join(cells))

    row = lookup.load(PMOS, ARRAY_L, "tt", ARRAY_VDS, folder).at("vdsat", ARRAY_PICK)
    width = ARRAY_CURRENT / row["id_per_um"]
    print()
    print(f"W = {width:.2f} um (VDSAT {ARRAY_PICK:g} V at tt) across corners:")
    for corner in CORNERS:
        row = lookup.load(PMOS, ARRAY_L, corner, ARRAY_VDS, folder).at("id_per_um", ARRAY_CURRENT / width)
        print(f"{corner:8} VDSAT {row['vdsat']:.3f} V, |VGS| {row['vgs']:.3f} V, gm/ID {row['gm_id']:.1f} 1/V")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizes read off the gm/ID tables")
    parser.add_argument("--tables", type=Path, default=lookup.TABLES, help="table folder")
    args = parser.parse_args(argv)
    try:
        unit_device(args.tables)
        cascode(args.tables)
        array_unit(args.tables)
    except (FileNotFoundError, ValueError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
