"""Third harmonic of the first resonator's sampled carrier."""

import math
import sys

import numpy as np

from sisbam import measure, wave

RECORD = "sampler.txt"
COMMON_MODES = ("055", "065")
SETTLING_CYCLES = 4
CYCLES = 64
TONE_BIN = 17
# 3 x 17 = 51 folds to 64 - 51
HARMONIC_BIN = 13

# The charge meters are read once a cycle, in the middle of phi1, when the
# summing-node switches are open.
SAMPLE_OFFSET = 15.625e-9

# A folded third harmonic below this is taken as this, so an ideal record
# still prints a number.
FLOOR_DBC = -300.0


def sample_times():
    return SAMPLE_OFFSET + wave.PERIOD * np.arange(SETTLING_CYCLES + CYCLES + 1)


def cycle_charges(record, name, vdd):
    """Charge into the virtual ground in each analysed cycle, from a meter's record."""
    times = sample_times()
    last = record.time[-1]
    cycles = int(math.floor((last - SAMPLE_OFFSET) / wave.PERIOD + 1e-6)) + 1
    if cycles != times.size:
        raise measure.MeasurementError(
            f"{record.path}: {cycles} samples, needs {times.size} "
            f"({SETTLING_CYCLES} settling and {CYCLES + 1} read)")
    phase = record.at("v(phi1)", times)
    if np.any(phase < 0.9 * vdd):
        raise measure.MeasurementError(f"{record.path}: phi1 is not high at every sample")
    meter = record.at(name, times)
    return np.diff(meter[SETTLING_CYCLES:])


def hd3_dbc(charges):
    """Folded third harmonic against the tone, in dBc, from one value a cycle."""
    data = np.asarray(charges, dtype=float)
    if data.ndim != 1 or data.size != CYCLES:
        raise measure.MeasurementError(f"need exactly {CYCLES} cycles, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise measure.MeasurementError("a cycle's charge is NaN or infinite")
    spectrum = np.abs(np.fft.rfft(data))

    # skip DC and the alternating bit at fs/2
    inner = spectrum[1:CYCLES // 2]
    peak = 1 + int(np.argmax(inner))
    if peak != TONE_BIN:
        raise measure.MeasurementError(f"the tone is at bin {peak}, not at bin {TONE_BIN}")
    harmonic = spectrum[HARMONIC_BIN]
    if harmonic <= 0.0:
        return FLOOR_DBC
    return max(20.0 * math.log10(harmonic / spectrum[TONE_BIN]), FLOOR_DBC)


def main():
    folder = wave.run_folder()
    vdd = wave.corner_value("vdd")
    print(f"reading {folder / RECORD}")
    record = wave.Record(folder / RECORD)
    figures = {}
    for mode in COMMON_MODES:
        charges = cycle_charges(record, f"v(charge{mode})", vdd)
        figures[mode] = hd3_dbc(charges)
        tone = np.abs(np.fft.rfft(charges))[TONE_BIN] * 2 / CYCLES
        print(f"common mode 0.{mode[1:]} V: tone {tone * 1e3:.3f} mV on 1 pF, "
              f"third harmonic {figures[mode]:.2f} dBc")
    for mode in COMMON_MODES:
        print(f"hd3_dbc_cm{mode} = {figures[mode]:.3f}")
    print(f"hd3_dbc = {measure.worst(list(figures.values()), 'max'):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasurementError as error:
        print(f"sampler: {error}", file=sys.stderr)
        sys.exit(1)
