"""gm/ID table lookup."""

import csv
from collections import namedtuple
from functools import lru_cache
from pathlib import Path

import numpy as np

from sisbam.tables import CORNERS, DEFAULT_OUT, DEVICES

Point = namedtuple("Point", "id_per_w gm_gds ft_hz vgs")


class TableError(LookupError):
    """Raised when a table or a point in it is not there."""


@lru_cache(maxsize=None)
def _branch(folder, corner, device, width_um, length_um):
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)}")
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, expected one of {sorted(DEVICES)}")
    path = Path(folder) / corner / f"{device}.csv"
    if not path.is_file():
        raise TableError(f"missing table {path}, run python3 -m sisbam.tables")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle)
                if abs(float(row["w_um"]) - width_um) < 1e-6 and abs(float(row["l_um"]) - length_um) < 1e-9]
    if not rows:
        raise TableError(f"{path} has no sweep of a {width_um} um finger at L = {length_um} um")
    data = np.array([[float(row[key]) for key in ("vgs_v", "gm_id_per_v", "id_per_w_a_um", "gm_gds", "ft_hz")]
                     for row in rows])
    data = data[np.argsort(data[:, 0])]

    # Keep the branch above the gm/ID peak, where gm/ID falls as VGS rises
    start = int(np.argmax(data[:, 1]))
    stop = start + 1
    while stop < len(data) and data[stop, 1] < data[stop - 1, 1]:
        stop += 1
    branch = data[start:stop][::-1]
    if len(branch) < 2:
        raise TableError(f"{path} at W = {width_um} um, L = {length_um} um has no falling gm/ID branch")
    return branch


def span(corner, device, width_um, length_um, tables=DEFAULT_OUT):
    """Lowest and highest gm/ID of one finger geometry."""
    branch = _branch(str(tables), corner, device, float(width_um), float(length_um))
    return float(branch[0, 1]), float(branch[-1, 1])


def lookup(corner, device, width_um, length_um, gm_id, tables=DEFAULT_OUT):
    """ID/W (A/um), gm/gds, fT (Hz) and VGS magnitude of one finger geometry at one gm/ID."""
    branch = _branch(str(tables), corner, device, float(width_um), float(length_um))
    low, high = branch[0, 1], branch[-1, 1]
    if not low <= gm_id <= high:
        raise TableError(f"gm/ID {gm_id} is outside {low:.3g} to {high:.3g} for "
                         f"{device} {width_um}/{length_um} um at {corner}")
    values = [float(np.interp(gm_id, branch[:, 1], branch[:, column])) for column in (2, 3, 4, 0)]
    return Point(*values)


def switch_resistance(corner, device, length_um, level_v, tables=DEFAULT_OUT):
    """On-resistance times width (Ohm um) of a fully driven switch at a level."""
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)}")
    path = Path(tables) / corner / "switches.csv"
    if not path.is_file():
        raise TableError(f"missing table {path}, run python3 -m sisbam.tables")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle)
                if row["device"] == device and abs(float(row["l_um"]) - length_um) < 1e-9]
    if not rows:
        raise TableError(f"{path} has no {device} switch at L = {length_um} um")
    levels = np.array([float(row["level_v"]) for row in rows])
    values = np.array([float(row["ron_ohm_um"]) for row in rows])
    order = np.argsort(levels)
    levels, values = levels[order], values[order]
    if not levels[0] <= level_v <= levels[-1]:
        raise TableError(f"level {level_v} V is outside {levels[0]} to {levels[-1]} V")
    return float(np.interp(level_v, levels, values))
