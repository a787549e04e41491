"""Transient records written by ngspice's wrdata."""

import os
from pathlib import Path

import numpy as np

from sisbam.measure import MeasurementError

PERIOD = 62.5e-9
FULL_SCALE_V = 0.6   # VREFP - VREFN
RAIL_MARGIN_V = 0.15


class Record:
    """Columns of one wrdata file with a single time scale and vector names."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"no record at {path}")
        with path.open() as handle:
            header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise MeasurementError(f"{path} has no 'time ...' header line")
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path} holds a line that is not numbers: {error}") from None
        if data.shape[0] < 2 or data.shape[1] != len(header):
            raise MeasurementError(
                f"{path} has {data.shape[1]} columns and {data.shape[0]} rows for {len(header)} names")
        if not np.all(np.isfinite(data)):
            raise MeasurementError(f"{path} holds a NaN or infinite value")
        if np.any(np.diff(data[:, 0]) <= 0):
            raise MeasurementError(f"{path} has a time column that does not increase")
        self.path = path
        self.columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
        self.time = self.columns["time"]

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise MeasurementError(f"{self.path} has no vector {name}") from None

    def at(self, name, times):
        times = np.asarray(times, dtype=float)
        if times.size and (times.min() < self.time[0] or times.max() > self.time[-1]):
            raise MeasurementError(f"{self.path}: asked for {name} outside the run")
        return np.interp(times, self.time, self[name])

    def crossings(self, name, level, rising=True):
        """Times at which a vector crosses level, by linear interpolation."""
        values = self[name] - level
        if rising:
            index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        else:
            index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        t0, t1 = self.time[index], self.time[index + 1]
        v0, v1 = values[index], values[index + 1]
        return t0 + (t1 - t0) * (-v0) / (v1 - v0)

    def average(self, name, start, stop):
        """Time average of a vector over [start, stop], trapezoidal."""
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise MeasurementError(f"{self.path}: window {start}..{stop} lies outside the run")
        grid = np.concatenate(([start], self.time[(self.time > start) & (self.time < stop)], [stop]))
        values = np.interp(grid, self.time, self[name])
        return float(np.trapezoid(values, grid) / (stop - start))


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def first_rise(record, name, level, after=0.0):
    times = record.crossings(name, level, rising=True)
    times = times[times > after]
    if not times.size:
        raise MeasurementError(f"{record.path}: {name} never rises through {level} V")
    return float(times[0])


def bits_after(record, start, count, vdd):
    """Bitstream decisions, one a clock cycle from the first rising clk edge after start.

    bs changes after the falling edge of clk, so it is read at the next rising edge.
    """
    edges = record.crossings("v(clk)", vdd / 2, rising=True)
    edges = edges[edges > start]
    if edges.size < count:
        raise MeasurementError(
            f"{record.path}: {edges.size} clock edges after {start * 1e6:.3f} us, needs {count}")
    levels = record.at("v(bs)", edges[:count])
    decided = np.abs(levels - vdd / 2) > 0.3 * vdd
    if not np.all(decided):
        raise MeasurementError(f"{record.path}: bs sits between the rails at a clock edge")
    return (levels > vdd / 2).astype(float), edges[:count]


def room(vdd, common_mode):
    return min(vdd - RAIL_MARGIN_V - common_mode, common_mode - RAIL_MARGIN_V)


def supply_power(record, start, stop, volts):
    """Average power delivered by the named sources over a window, in W.

    volts maps a source current vector, such as i(vvdd), to its source voltage.
    ngspice gives a source's current flowing into its positive node, so the
    delivered power is -V I.
    """
    return sum(-voltage * record.average(current, start, stop) for current, voltage in volts.items())


def corner_value(name):
    """A corner value that signoff sets in the environment (SIGNOFF_VDD, ...)."""
    key = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(key)
    if text is None:
        raise MeasurementError(f"{key} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{key} is not a number: {text!r}") from None
