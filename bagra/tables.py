"""Reader for the gm/ID and inverter delay tables that make tables writes into build/tables."""

import csv
from functools import lru_cache
from pathlib import Path

import numpy as np

from bagra.spice import ROOT

TABLES = ROOT / "build" / "tables"
COLUMNS = ["vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz"]


class TableError(LookupError):
    pass


@lru_cache(maxsize=None)
def _curves(corner, kind, folder=TABLES):
    path = Path(folder) / f"{corner}_{kind}.csv"
    if not path.exists():
        raise TableError(f"{path} is missing: run make tables")
    curves = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            key = (float(row["l_um"]), round(float(row["vds"]), 3))
            curves.setdefault(key, []).append([float(row[name]) for name in COLUMNS])
    # PMOS sweeps run from -vdd upwards, so sort every curve by gate voltage
    return {key: np.array(sorted(rows)) for key, rows in curves.items()}


def _curve(corner, kind, l_um, vds):
    curves = _curves(corner, kind)
    key = (float(l_um), round(float(vds), 3))
    if key not in curves:
        known = sorted({k[0] for k in curves}), sorted({k[1] for k in curves})
        raise TableError(f"no curve at L {l_um} um, VDS {vds} V; lengths {known[0]}, drains {known[1]}")
    return curves[key]


def at_vgs(corner, kind, l_um, vds, vgs):
    """Every column of one curve at a gate voltage (magnitude for PMOS)."""
    curve = _curve(corner, kind, l_um, vds)
    if not curve[0, 0] <= vgs <= curve[-1, 0]:
        raise TableError(f"VGS {vgs} V outside the sweep")
    return {name: float(np.interp(vgs, curve[:, 0], curve[:, i])) for i, name in enumerate(COLUMNS)}


def at_gm_id(corner, kind, l_um, vds, gm_id):
    """Every column at a gm/ID, on the side of the curve above weak inversion."""
    curve = _curve(corner, kind, l_um, vds)
    peak = int(np.argmax(curve[:, 2]))
    strong = curve[peak:]
    values = strong[:, 2][::-1]
    if not values[0] <= gm_id <= values[-1]:
        raise TableError(f"gm/ID {gm_id} outside {values[0]:.1f} to {values[-1]:.1f}")
    return {name: float(np.interp(gm_id, values, strong[:, i][::-1])) for i, name in enumerate(COLUMNS)}


def width_for(corner, kind, l_um, vds, gm_id, current):
    """Width in um that carries a current at a gm/ID."""
    return current / at_gm_id(corner, kind, l_um, vds, gm_id)["id_per_um"]


@lru_cache(maxsize=None)
def _inverters(corner, folder=TABLES):
    path = Path(folder) / f"{corner}_inverter.csv"
    if not path.exists():
        raise TableError(f"{path} is missing: run make tables")
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            table.setdefault(row["cell"], []).append(
                (float(row["load_ff"]), float(row["rise_ps"]), float(row["fall_ps"])))
    return {cell: np.array(sorted(rows)) for cell, rows in table.items()}


def inverter_delay(corner, cell, load_ff):
    """Rise and fall delay in ps of a kit inverter driving a load."""
    rows = _inverters(corner)[cell]
    if not rows[0, 0] <= load_ff <= rows[-1, 0]:
        raise TableError(f"load {load_ff} fF outside the table")
    return float(np.interp(load_ff, rows[:, 0], rows[:, 1])), float(np.interp(load_ff, rows[:, 0], rows[:, 2]))
