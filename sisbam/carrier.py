"""Carrier run figures"""

import sys

import numpy as np

from sisbam import measure, residual, wave

SETTLE_CYCLES = 64
MEASURE_CYCLES = 128
APPLIED_FS = 0.5            # -6 dBFS carrier, 0.3 V differential peak
SETTLED_BEFORE_EDGE = 0.3e-9


def phase_ends(record, start, stop, vdd):
    """Settled instants just before each clk edge, the ends of phi1 and phi2."""
    falling = record.crossings("v(clk)", vdd / 2, rising=False)
    rising = record.crossings("v(clk)", vdd / 2, rising=True)
    ends = np.sort(np.concatenate((falling, rising)))
    ends = ends[(ends > start) & (ends < stop)] - SETTLED_BEFORE_EDGE
    if ends.size < 8:
        raise measure.MeasurementError(f"only {ends.size} phase ends between {start} and {stop}")
    return ends


# the first resonator's outputs under the top level
OUTPUTS = ("v(xdut.o1p)", "v(xdut.o1n)")


def resonator_figures(record, start, stop, vdd, common_mode, outputs=OUTPUTS):
    """Settled swing and waveform peak of the first resonator, in % of the room."""
    room = wave.room(vdd, common_mode)
    if room <= 0:
        raise measure.MeasurementError(f"no room between the rails at vdd = {vdd}")
    ends = phase_ends(record, start, stop, vdd)

    # settled samples at the end of each phase
    settled = max(np.max(np.abs(record.at(name, ends) - common_mode)) for name in outputs)

    # whole waveform
    mask = (record.time >= start) & (record.time <= stop)
    peak = max(np.max(np.abs(record[name][mask] - common_mode)) for name in outputs)
    return 100 * settled / room, 100 * peak / room


def common_mode_error(record, start, stop, vdd, common_mode):
    """Lowest and highest offset of the first resonator's output common mode at the phase ends, in V."""
    ends = phase_ends(record, start, stop, vdd)
    mode = 0.5 * (record.at("v(xdut.o1p)", ends) + record.at("v(xdut.o1n)", ends))
    return float(np.min(mode - common_mode)), float(np.max(mode - common_mode))


def summing_common_mode(record, when):
    """Common mode of the first resonator's summing nodes at one instant."""
    sump = record.at("v(xdut.xres1.sump)", [when])[0]
    sumn = record.at("v(xdut.xres1.sumn)", [when])[0]
    return 0.5 * (sump + sumn)


def main():
    folder = wave.run_folder()
    vdd = wave.corner_value("vdd")
    vrefp = wave.corner_value("vrefp")
    vrefn = wave.corner_value("vrefn")
    print(f"reading {folder / 'carrier.txt'}")
    record = wave.Record(folder / "carrier.txt")

    # release, reset end and ready
    falls = record.crossings("v(pd)", vdd / 2, rising=False)
    if not falls.size:
        raise measure.MeasurementError("pd never falls")
    released = float(falls[0])
    ready = wave.first_rise(record, "v(ready)", vdd / 2, after=released)
    reset_end = record.crossings("v(xdut.rstin)", vdd / 2, rising=False)
    reset_end = reset_end[reset_end > released]
    if not reset_end.size:
        raise measure.MeasurementError("the resonators never leave reset")
    print(f"pd falls at {released * 1e6:.4f} us, reset ends at {reset_end[0] * 1e6:.4f} us, "
          f"ready at {ready * 1e6:.4f} us ({(ready - released) / wave.PERIOD:.2f} cycles)")

    # windows after ready
    bits, edges = wave.bits_after(record, ready, SETTLE_CYCLES + MEASURE_CYCLES, vdd)
    window_start = edges[SETTLE_CYCLES]
    window_stop = window_start + MEASURE_CYCLES * wave.PERIOD
    print(f"wake-up window {edges[0] * 1e6:.3f} to {edges[0] * 1e6 + MEASURE_CYCLES * wave.PERIOD * 1e6:.3f} us, "
          f"settled window {window_start * 1e6:.3f} to {window_stop * 1e6:.3f} us")

    # figures
    wake_error = measure.amplitude_error_pct(bits, 0, MEASURE_CYCLES, APPLIED_FS)
    error = measure.amplitude_error_pct(bits, SETTLE_CYCLES, MEASURE_CYCLES, APPLIED_FS)
    amplitude, _ = measure.fs4_iq(2 * bits[SETTLE_CYCLES:] - 1)
    power = wave.supply_power(
        record, window_start, window_stop, {"i(vvdd)": vdd, "i(vrefp)": vrefp, "i(vrefn)": vrefn})
    swing, peak = resonator_figures(record, reset_end[0], window_stop, vdd, (vrefp + vrefn) / 2)
    first, second = residual.residuals(record, ready, window_stop, vdd)
    lowest, highest = common_mode_error(record, ready, window_stop, vdd, (vrefp + vrefn) / 2)
    print(f"first resonator's output common mode {lowest * 1e3:+.2f} to {highest * 1e3:+.2f} mV "
          f"from the references' midpoint at the phase ends after ready")
    print(f"bitstream amplitude {amplitude:.4f} FS against {APPLIED_FS} FS applied")
    print(f"t_ready_us = {(ready - released) * 1e6:.4f}")
    print(f"wake_amp_err_pct = {wake_error:.4f}")
    print(f"amp_err_pct = {error:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"res1_swing_pct = {swing:.3f}")
    print(f"res1_peak_pct = {peak:.3f}")
    print(f"res1_residual_pct = {first:.4f}")
    print(f"res2_residual_pct = {second:.4f}")
    print(f"res1_cm_error_mv = {1e3 * max(-lowest, highest):.3f}")
    print(f"vgcm_release_v = {summing_common_mode(record, reset_end[0]):.4f}")
    print(f"vgcm_ready_v = {summing_common_mode(record, ready):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasurementError as error:
        print(f"carrier: {error}", file=sys.stderr)
        sys.exit(1)
