"""Supply rejection of the first resonator from its fs/4 growth."""

import math
import sys

import numpy as np

from sisbam import measure, wave

RECORD = "psrr.txt"
A1 = 0.25
SETTLED_BEFORE_EDGE = 0.3e-9
# cycles read in the input run and in each half of the supply run, and the
# fewest samples that a fit takes
INPUT_CYCLES = 8
HALF_CYCLES = 8
LEAST_CYCLES = min(INPUT_CYCLES, HALF_CYCLES)

# The supply tone flips its phase after the first half of the supply run,
# and the second half is read from this many cycles later, as the first is
# read two cycles after the tone starts.
FLIP_GAP = 2

# rst falls in the gap after phi2, a few ns after the clk edge and before
# phi1 rises, so the cycle that starts at that edge is already out of reset.
RELEASE_LAG = 0.25 * wave.PERIOD

# An open-loop resonator grows by a1 A / 2 a cycle on an fs/4 tone of
# amplitude A. Outside this band the run is broken and no figure is given.
INPUT_GAIN_BAND = (0.75 * A1 / 2, 1.25 * A1 / 2)

# A supply tone smaller than this on vdd means the ripple source is missing.
LEAST_RIPPLE = 1e-3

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


def fs4_fit(samples, first=0):
    """Initial fs/4 phasor, its growth a cycle and the growth's standard error.

    The model is y[k] = c0 + c1 (-1)^k + Re((P + G k) exp(j pi k / 2)), so G
    is the phasor that the fs/4 amplitude gains each cycle and P the one it
    has at k = 0. The samples are taken from k = first on.
    """
    data = _record_samples(samples)
    k = first + np.arange(data.size)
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
    return complex(coef[2], coef[3]), complex(coef[4], coef[5]), sigma


def fs4_growth(samples, first=0):
    """Growth a cycle of the fs/4 component, as a phasor, and its standard error."""
    _, growth, sigma = fs4_fit(samples, first)
    return growth, sigma


RUNS = ("input", "supply")


def windows(record, vdd):
    """Intervals in which the resonators run, between falls and rises of rst."""
    falls = record.crossings("v(rst)", vdd / 2, rising=False)
    rises = record.crossings("v(rst)", vdd / 2, rising=True)
    spans = []
    for start in falls:
        later = rises[rises > start]
        spans.append((float(start), float(later[0]) if later.size else float(record.time[-1])))
    if len(spans) != len(RUNS):
        raise measure.MeasurementError(
            f"{record.path}: expected {len(RUNS)} runs out of reset ({', '.join(RUNS)}), "
            f"found {len(spans)}")
    return spans


def cycle_edges(record, span, vdd, rising, least=LEAST_CYCLES):
    """Clock edges of the whole cycles inside a span."""
    edges = record.crossings("v(clk)", vdd / 2, rising=rising)
    start, stop = span
    edges = edges[(edges - wave.PERIOD > start - RELEASE_LAG) & (edges < stop - SETTLED_BEFORE_EDGE)]
    if edges.size < least:
        raise measure.MeasurementError(
            f"{record.path}: {edges.size} whole cycles between {start * 1e9:.1f} and "
            f"{stop * 1e9:.1f} ns, needs {least}")
    return edges


def phase_ends(record, span, vdd, least=LEAST_CYCLES):
    """End of phi1 and end of phi2 of each whole cycle inside a span."""
    phi2_ends = cycle_edges(record, span, vdd, True, least) - SETTLED_BEFORE_EDGE
    falls = record.crossings("v(clk)", vdd / 2, rising=False) - SETTLED_BEFORE_EDGE
    index = np.searchsorted(falls, phi2_ends) - 1
    if np.any(index < 0):
        raise measure.MeasurementError(f"{record.path}: a cycle has no phi1 before its phi2")
    phi1_ends = falls[index]
    if np.any(phi2_ends - phi1_ends > wave.PERIOD):
        raise measure.MeasurementError(f"{record.path}: phi1 and phi2 ends do not pair up")
    return phi1_ends, phi2_ends


def differential(record, times):
    """The first resonator's differential output at the given instants."""
    return record.at("v(o1p)", times) - record.at("v(o1n)", times)


def input_growth(record, sampled, ends, leak):
    """The input tone's phasor, and the input run's growth a cycle with its standard error.

    The tone is read at the ends of phi1 (sampled) and the output at the ends
    of phi2. The held bit's drift, leak times the fs/4 amplitude, is taken out.
    """
    start, raw, sigma = fs4_fit(differential(record, ends))
    growth = raw - leak * (start + raw * (len(ends) - 1) / 2)
    tone = fs4_phasor(record.at("v(carrier_p)", sampled) - record.at("v(carrier_n)", sampled))
    if abs(tone) == 0:
        raise measure.MeasurementError(f"{record.path}: no fs/4 input tone in the first run")
    return tone, growth, sigma


def check_input_gain(gain):
    """Refuse an input run that grows against its tone, or not as a1 says."""
    if gain.real <= 0:
        raise measure.MeasurementError(
            f"the output grows against the input tone (gain {gain.real:+.4f}), a swapped sign")
    if not INPUT_GAIN_BAND[0] <= abs(gain) <= INPUT_GAIN_BAND[1]:
        raise measure.MeasurementError(
            f"input gain {abs(gain):.4f} a cycle lies outside {INPUT_GAIN_BAND[0]:.4f} to "
            f"{INPUT_GAIN_BAND[1]:.4f}, so the resonator does not integrate as a1 = {A1}")


def psrr_db(input_gain, supply_gain):
    if input_gain <= 0 or supply_gain <= 0:
        raise measure.MeasurementError("gains must be positive")
    return 20 * math.log10(input_gain / supply_gain)


def main():
    folder = wave.run_folder()
    vdd = wave.corner_value("vdd")
    print(f"reading {folder / RECORD}")
    record = wave.Record(folder / RECORD)
    input_span, supply_span = windows(record, vdd)

    # the end of phi1, where the resonator samples its input, and the end of
    # phi2, where its output is settled
    cycles, half = INPUT_CYCLES, HALF_CYCLES
    sampled, input_ends = phase_ends(record, input_span, vdd, cycles)
    _, supply_ends = phase_ends(record, supply_span, vdd, 2 * half + FLIP_GAP)
    sampled, input_ends = sampled[:cycles], input_ends[:cycles]
    second = half + FLIP_GAP
    halves = (supply_ends[:half], supply_ends[second:second + half])

    # growth in each half of the supply run, on one cycle count from its release
    fits = [fs4_fit(differential(record, halves[0])),
            fs4_fit(differential(record, halves[1]), second)]
    for name, (_, growth, sigma) in zip(("first", "second"), fits):
        print(f"supply run, {name} half: fs/4 growth {abs(growth) * 1e6:.3f} uV a cycle "
              f"(+/- {sigma * 1e6:.3f}) over {half} cycles")

    # The held bit's drift is the decay of the fs/4 state, so it scales with
    # the amplitude A in each half: G = r A + S in the first and r A - S in
    # the second.
    amplitudes = [start + growth * (first + (half - 1) / 2)
                  for (start, growth, _), first in zip(fits, (0, second))]
    if abs(amplitudes[0] + amplitudes[1]) == 0:
        raise measure.MeasurementError(f"{record.path}: the held bit leaves no fs/4 state")
    leak = (fits[0][1] + fits[1][1]) / (amplitudes[0] + amplitudes[1])
    growth_supply = fits[0][1] - leak * amplitudes[0]
    sigma_supply = math.hypot(fits[0][2], fits[1][2]) / 2
    print(f"held-bit drift {abs(leak * amplitudes[0]) * 1e6:.3f} uV a cycle, "
          f"{abs(leak) * 1e4:.3f}e-4 of the fs/4 amplitude")

    # input tone, taken at the end of phi1
    tone, growth_in, sigma_in = input_growth(record, sampled, input_ends, leak)
    gain_in = growth_in / tone
    print(f"input tone {abs(tone) * 1e3:.3f} mV, growth {abs(growth_in) * 1e6:.2f} uV a cycle "
          f"(+/- {sigma_in * 1e6:.2f}), gain {gain_in.real:+.5f} {gain_in.imag:+.5f}j")
    check_input_gain(gain_in)

    # supply tone over the first half
    ripple = abs(fs4_phasor(record.at("v(vdd)", halves[0])))
    if ripple < LEAST_RIPPLE:
        raise measure.MeasurementError(f"{record.path}: no fs/4 tone on vdd in the supply run")
    flipped = fs4_phasor(record.at("v(vdd)", halves[1])) * np.exp(-0.5j * math.pi * second)
    if abs(flipped + fs4_phasor(record.at("v(vdd)", halves[0]))) > 0.1 * ripple:
        raise measure.MeasurementError(
            f"{record.path}: the supply tone does not flip its phase between the halves")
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
