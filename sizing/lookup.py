import csv
import math
from pathlib import Path

import numpy as np

COLUMNS = ("vgs", "id_per_um", "gm_id", "gds_id", "vdsat", "vth", "cgg_per_um", "ft")
VDS_MAIN = 0.6
TABLES = Path(__file__).resolve().parents[1] / "build" / "sizing"

# Columns interpolated on a log scale, because they span decades in weak inversion
LOG_COLUMNS = ("id_per_um", "ft")


def table_name(device, l, corner, vds=VDS_MAIN):
    name = f"{device}_{l:g}_{corner}"
    if not math.isclose(vds, VDS_MAIN):
        name += f"_vds{vds:g}"
    return name + ".csv"


def read_table(path):
    path = Path(path)
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(cell.strip() for cell in rows[0]) != COLUMNS:
        raise ValueError(f"{path}:1: header is not {','.join(COLUMNS)}")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        try:
            line = [float(cell) for cell in row]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {row}") from None
        if not all(math.isfinite(value) for value in line):
            raise ValueError(f"{path}:{number}: non-finite value in {row}")
        values.append(line)
    if len(values) < 2:
        raise ValueError(f"{path}: fewer than two rows")

    data = np.array(values)
    columns = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    if np.any(np.diff(columns["vgs"]) <= 0):
        raise ValueError(f"{path}: vgs is not strictly increasing")
    if np.any(columns["id_per_um"] <= 0):
        raise ValueError(f"{path}: id_per_um is not positive everywhere")
    return columns


class Table:
    def __init__(self, path):
        self.path = Path(path)
        self.columns = read_table(self.path)

    def at_vgs(self, vgs):
        grid = self.columns["vgs"]
        if not grid[0] <= vgs <= grid[-1]:
            raise ValueError(f"{self.path}: vgs {vgs:g} V outside {grid[0]:g} to {grid[-1]:g} V")
        row = {}
        for name, values in self.columns.items():
            if name in LOG_COLUMNS:
                row[name] = float(np.exp(np.interp(vgs, grid, np.log(values))))
            else:
                row[name] = float(np.interp(vgs, grid, values))
        row["vgs"] = float(vgs)
        return row

    # Monotonic run of a column that ends at the top of the vgs sweep. gm_id falls
    # towards strong inversion, id_per_um and vdsat rise, and the run stops where the
    # column turns over or flattens (vdsat is constant in weak inversion).
    def branch(self, column):
        values = self.columns[column]
        falling = column == "gm_id"
        start = len(values) - 1
        while start > 0:
            step = values[start] - values[start - 1]
            if (step >= 0) if falling else (step <= 0):
                break
            start -= 1
        if len(values) - start < 2:
            raise ValueError(f"{self.path}: {column} has no monotonic branch")
        return start, len(values)

    def at(self, column, value):
        start, stop = self.branch(column)
        values = self.columns[column][start:stop]
        grid = self.columns["vgs"][start:stop]
        low, high = float(values.min()), float(values.max())
        if not low <= value <= high:
            raise ValueError(f"{self.path}: {column} {value:g} outside the table's {low:g} to {high:g}")

        if column == "gm_id":
            values, grid = values[::-1], grid[::-1]
        if column in LOG_COLUMNS:
            vgs = np.interp(math.log(value), np.log(values), grid)
        else:
            vgs = np.interp(value, values, grid)
        row = self.at_vgs(float(vgs))
        row[column] = float(value)
        return row


def load(device, l, corner, vds=VDS_MAIN, folder=None):
    path = Path(folder or TABLES) / table_name(device, l, corner, vds)
    if not path.is_file():
        raise FileNotFoundError(f"no gm/ID table {path} (run make tables)")
    return Table(path)


# LOOKUPS
# Lengths and widths in um, currents in A, gm/ID in 1/V, densities in A/um.

def width_for(device, l, corner, gm_id, current, vds=VDS_MAIN, folder=None):
    if not current > 0:
        raise ValueError(f"drain current must be positive, got {current!r}")
    row = load(device, l, corner, vds, folder).at("gm_id", gm_id)
    return current / row["id_per_um"]


def vgs_for(device, l, corner, gm_id, vds=VDS_MAIN, folder=None):
    return load(device, l, corner, vds, folder).at("gm_id", gm_id)["vgs"]


def vdsat_for(device, l, corner, gm_id, vds=VDS_MAIN, folder=None):
    return load(device, l, corner, vds, folder).at("gm_id", gm_id)["vdsat"]


def gm_id_for_density(device, l, corner, id_per_um, vds=VDS_MAIN, folder=None):
    return load(device, l, corner, vds, folder).at("id_per_um", id_per_um)["gm_id"]
