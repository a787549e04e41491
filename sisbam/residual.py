"""One-step residuals of both resonators."""

import numpy as np

from sisbam import wave
from sisbam.measure import MeasurementError

# Loop gains, as capacitor ratios of identical cap_cmim units
A1 = 0.25
A2 = 0.5
C2 = 0.25

# Read the plates this long before phi1a crosses vdd / 2. Once the inner
# switch starts to open, the plates are no longer loaded by the sampling
# capacitors and jump toward their sources, so at the crossing they no longer
# hold the sampled value.
BEFORE_OPENING = 0.3e-9

LEAST_RESIDUALS = 8


def _differential(record, positive, negative, times, full_scale):
    return (record.at(positive, times) - record.at(negative, times)) / full_scale


def cycle_samples(record, start, stop, vdd, full_scale=wave.FULL_SCALE_V):
    """Per-cycle samples of both resonators between start and stop, in full-scale units.

    A cycle starts at a rising clk edge. Its inputs are read from the sampling
    plates as phi1a starts to fall, and its bit and settled outputs at the
    next rising clk edge, 1 to 1.5 ns before phi2a falls.
    """
    if start >= stop:
        raise MeasurementError(f"window {start}..{stop} is empty")
    if start < record.time[0] or stop > record.time[-1]:
        raise MeasurementError(
            f"{record.path}: window {start * 1e6:.3f}..{stop * 1e6:.3f} us lies outside the run, "
            f"which covers {record.time[0] * 1e6:.3f}..{record.time[-1] * 1e6:.3f} us")

    # pair each phi1a fall with the next phi2a fall
    sampled = record.crossings("v(xdut.phi1a)", vdd / 2, rising=False)
    frozen = record.crossings("v(xdut.phi2a)", vdd / 2, rising=False)
    sampled = sampled[sampled >= start]
    if not sampled.size:
        raise MeasurementError(f"{record.path}: phi1a never falls inside the window")
    following = np.searchsorted(frozen, sampled, side="right")
    keep = following < frozen.size
    sampled, following = sampled[keep], following[keep]
    frozen = frozen[following]
    keep = frozen <= stop
    sampled, frozen = sampled[keep], frozen[keep]
    if sampled.size < LEAST_RESIDUALS + 2:
        raise MeasurementError(
            f"{record.path}: {sampled.size} cycles in the window, needs {LEAST_RESIDUALS + 2}")

    # reject a missing or doubled phase edge
    spacing = np.diff(sampled)
    if np.any(np.abs(spacing - wave.PERIOD) > wave.PERIOD / 4):
        raise MeasurementError(f"{record.path}: phi1a does not fall once every clock cycle")
    if np.any(frozen - sampled >= wave.PERIOD):
        raise MeasurementError(f"{record.path}: phi2a does not fall within a cycle of phi1a")

    # read the bits, one a cycle, at the rising clk edge after each decision
    bits, edges = wave.bits_after(record, sampled[0], sampled.size, vdd)
    if np.any((edges <= sampled) | (edges >= frozen)):
        raise MeasurementError(f"{record.path}: a rising clk edge is missing between phi1a and phi2a")

    # The comparator starts to precharge at the rising clk edge and kicks o2
    # by up to 0.25 % of full scale at typical, which the op-amp has not
    # undone when phi2a falls. The outputs are therefore read at that edge, where the
    # transfer has settled and nothing has disturbed it yet.
    opening = sampled - BEFORE_OPENING
    return {
        "time": sampled,
        "x": _differential(record, "v(xdut.xres1.xnetwork_platep)", "v(xdut.xres1.xnetwork_platen)", opening, full_scale),
        "s": _differential(record, "v(xdut.xres2.xnetwork.platep)", "v(xdut.xres2.xnetwork.platen)", opening, full_scale),
        "v": 2.0 * bits - 1.0,
        "y1": _differential(record, "v(xdut.o1p)", "v(xdut.o1n)", edges, full_scale),
        "y2": _differential(record, "v(xdut.o2p)", "v(xdut.o2n)", edges, full_scale),
    }


def step_errors(samples):
    """Each cycle's settled output less its one-step prediction, from the third cycle on."""
    x, s, v, y1, y2 = (samples[name] for name in ("x", "s", "v", "y1", "y2"))
    error1 = y1[2:] - (-y1[:-2] + A1 * (x[2:] - v[2:]))
    error2 = y2[2:] - (-y2[:-2] + A2 * s[2:] - C2 * v[2:])
    return error1, error2


def rms_pct(errors):
    return 100 * float(np.sqrt(np.mean(errors ** 2)))


def residuals(record, start, stop, vdd, full_scale=wave.FULL_SCALE_V):
    """rms one-step residuals of the first and second resonator, in % of full scale."""
    error1, error2 = step_errors(cycle_samples(record, start, stop, vdd, full_scale))
    return rms_pct(error1), rms_pct(error2)
