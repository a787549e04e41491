"""Supply rejection of the first resonator from its fs/4 growth."""

import math
import sys

import numpy as np

from sisbam import measure, wave

RECORD = "psrr.txt"
A1 = 0.25
SETTLED_BEFORE_EDGE = 0.3e-9
LEAST_CYCLES = 8

# An open-loop resonator grows by a1 A / 2 a cycle on an fs/4 tone of
# amplitude A. Outside this band the run is broken and no figure is given.
INPUT_GAIN_BAND = (0.75 * A1 / 2, 1.25 * A1 / 2)

# A supply growth below this many standard errors of the fit is taken as
# the fit's resolution, so the figure is then a lower bound.
RESOLUTION_SIGMAS = 3.0


def _record_samples(values, least=LEAST_CYCLES):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or data.size < least:
        raise measure.MeasurementError(f"need at least {least} samples, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise measure.MeasurementError("a sample is NaN or infinite")
    return data


def fs4_phasor(samples):
    """Complex fs/4 amplitude of samples, one a cycle: x[k] = Re(P exp(j pi k / 2)).

    DC and fs/2 are fitted alongside, so a held bit or an offset does not leak in.
    """
    data = _record_samples(samples)
    k = np.arange(data.size)
    basis = np.column_stack([np.ones(k.size), np.cos(math.pi * k),
                             np.cos(0.5 * math.pi * k), -np.sin(0.5 * math.pi * k)])
    coef, *_ = np.linalg.lstsq(basis, data, rcond=None)
    return complex(coef[2], coef[3])


def fs4_growth(samples):
    """Growth a cycle of the fs/4 component, as a phasor, and its standard error.

    The model is y[k] = c0 + c1 (-1)^k + Re((P + G k) exp(j pi k / 2)), so G
    is the phasor that the fs/4 amplitude gains each cycle.
    """
    data = _record_samples(samples)
    k = np.arange(data.size)
    cosine = np.cos(0.5 * math.pi * k)
    sine = -np.sin(0.5 * math.pi * k)
    basis = np.column_stack([np.ones(k.size), np.cos(math.pi * k),
                             cosine, sine, k * cosine, k * sine])
    coef, *_ = np.linalg.lstsq(basis, data, rcond=None)

    # standard error of the ramp terms from the residual
    freedom = data.size - basis.shape[1]
    residual = data - basis @ coef
    variance = float(residual @ residual) / freedom if freedom > 0 else 0.0
    covariance = variance * np.linalg.inv(basis.T @ basis)
    sigma = math.sqrt(max(covariance[4, 4], covariance[5, 5]))
    return complex(coef[4], coef[5]), sigma


RUNS = ("input", "reference", "supply")


def windows(record, vdd):
    """Intervals in which the resonators run, between falls and rises of rst.

    The three runs are the input tone, a reference with neither tone and the
    supply tone. The held bit drives the resonator in every run, and its
    finite gain turns that drive into a slow fs/4 drift, so the reference's
    growth is subtracted from the other two.
    """
    falls = record.crossings("v(rst)", vdd / 2, rising=False)
    rises = record.crossings("v(rst)", vdd / 2, rising=True)
    spans = []
    for start in falls:
        later = rises[rises > start]
        spans.append((float(start), float(later[0]) if later.size else float(record.time[-1])))
    if len(spans) != len(RUNS):
        raise measure.MeasurementError(
            f"{record.path}: expected three runs out of reset ({', '.join(RUNS)}), "
            f"found {len(spans)}")
    return spans


def cycle_edges(record, span, vdd, rising):
    """Clock edges of the whole cycles inside a span."""
    edges = record.crossings("v(clk)", vdd / 2, rising=rising)
    start, stop = span
    edges = edges[(edges - wave.PERIOD > start) & (edges < stop - SETTLED_BEFORE_EDGE)]
    if edges.size < LEAST_CYCLES:
        raise measure.MeasurementError(
            f"{record.path}: {edges.size} whole cycles between {start * 1e9:.1f} and "
            f"{stop * 1e9:.1f} ns, needs {LEAST_CYCLES}")
    return edges


def phase_ends(record, span, vdd):
    """End of phi2 and end of phi1 of each whole cycle inside a span."""
    phi2_ends = cycle_edges(record, span, vdd, rising=True) - SETTLED_BEFORE_EDGE
    falls = record.crossings("v(clk)", vdd / 2, rising=False) - SETTLED_BEFORE_EDGE
    index = np.searchsorted(falls, phi2_ends) - 1
    if np.any(index < 0):
        raise measure.MeasurementError(f"{record.path}: a cycle has no phi1 before its phi2")
    phi1_ends = falls[index]
    if np.any(phi2_ends - phi1_ends > wave.PERIOD):
        raise measure.MeasurementError(f"{record.path}: phi1 and phi2 ends do not pair up")
    return phi1_ends, phi2_ends


def psrr_db(input_gain, supply_gain):
    if input_gain <= 0 or supply_gain <= 0:
        raise measure.MeasurementError("gains must be positive")
    return 20 * math.log10(input_gain / supply_gain)


def main():
    folder = wave.run_folder()
    vdd = wave.corner_value("vdd")
    print(f"reading {folder / RECORD}")
    record = wave.Record(folder / RECORD)
    spans = windows(record, vdd)
    differential = lambda times: record.at("v(o1p)", times) - record.at("v(o1n)", times)

    # the end of phi1, where the resonator samples its input, and the end of
    # phi2, where its output is settled; every run keeps its first n cycles
    phases = [phase_ends(record, span, vdd) for span in spans]
    cycles = min(ends.size for _, ends in phases)
    growth = {}
    for name, (_, ends) in zip(RUNS, phases):
        growth[name] = fs4_growth(differential(ends[:cycles]))
        print(f"{name} run: fs/4 growth {abs(growth[name][0]) * 1e6:.3f} uV a cycle "
              f"(+/- {growth[name][1] * 1e6:.3f}) over {cycles} cycles")
    reference, sigma_reference = growth["reference"]

    # input tone, taken at the end of phi1
    sampled = phases[0][0][:cycles]
    growth_in = growth["input"][0] - reference
    sigma_in = math.hypot(growth["input"][1], sigma_reference)
    tone = fs4_phasor(record.at("v(carrier_p)", sampled) - record.at("v(carrier_n)", sampled))
    if abs(tone) == 0:
        raise measure.MeasurementError(f"{record.path}: no fs/4 input tone in the first run")
    gain_in = growth_in / tone
    print(f"input tone {abs(tone) * 1e3:.3f} mV, growth {abs(growth_in) * 1e6:.2f} uV a cycle "
          f"(+/- {sigma_in * 1e6:.2f}), gain {gain_in.real:+.5f} {gain_in.imag:+.5f}j")
    if gain_in.real <= 0:
        raise measure.MeasurementError(
            f"the output grows against the input tone (gain {gain_in.real:+.4f}), a swapped sign")
    if not INPUT_GAIN_BAND[0] <= abs(gain_in) <= INPUT_GAIN_BAND[1]:
        raise measure.MeasurementError(
            f"input gain {abs(gain_in):.4f} a cycle lies outside {INPUT_GAIN_BAND[0]:.4f} to "
            f"{INPUT_GAIN_BAND[1]:.4f}, so the resonator does not integrate as a1 = {A1}")

    # supply tone over the same cycles
    supply_ends = phases[2][1][:cycles]
    growth_supply = growth["supply"][0] - reference
    sigma_supply = math.hypot(growth["supply"][1], sigma_reference)
    ripple = abs(fs4_phasor(record.at("v(vdd)", supply_ends)))
    if ripple == 0:
        raise measure.MeasurementError(f"{record.path}: no fs/4 tone on vdd in the supply run")
    floor = RESOLUTION_SIGMAS * sigma_supply
    if max(abs(growth_supply), floor) == 0:
        raise measure.MeasurementError(f"{record.path}: the supply run shows no growth and no noise")
    gain_supply = max(abs(growth_supply), floor) / ripple
    print(f"supply tone {ripple * 1e3:.3f} mV, growth {abs(growth_supply) * 1e6:.3f} uV a cycle "
          f"(+/- {sigma_supply * 1e6:.3f}), gain {gain_supply:.3e}")
    if abs(growth_supply) < floor:
        print("supply growth is below the fit's resolution, so the figure is a lower bound")

    print(f"psrr_db = {psrr_db(abs(gain_in), gain_supply):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasurementError as error:
        print(f"psrr: {error}", file=sys.stderr)
        sys.exit(1)
