"""Wake-up figures: release to ready, amplitude after ready, summing-node common mode."""

import sys

from sisbam import measure, wave
from sisbam.carrier import APPLIED_FS, MEASURE_CYCLES


def summing_common_mode(record, when):
    sump = record.at("v(xdut.xres1.sump)", [when])[0]
    sumn = record.at("v(xdut.xres1.sumn)", [when])[0]
    return 0.5 * (sump + sumn)


def main():
    folder = wave.run_folder()
    vdd = wave.corner_value("vdd")
    print(f"reading {folder / 'wakeup.txt'}")
    record = wave.Record(folder / "wakeup.txt")

    # release and ready
    falls = record.crossings("v(pd)", vdd / 2, rising=False)
    if not falls.size:
        raise measure.MeasurementError("pd never falls")
    released = float(falls[0])
    ready = wave.first_rise(record, "v(ready)", vdd / 2, after=released)
    reset_end = record.crossings("v(xdut.rstin)", vdd / 2, rising=False)
    reset_end = reset_end[reset_end > released]
    if not reset_end.size:
        raise measure.MeasurementError("the resonators never leave reset")

    # amplitude from ready
    bits, _ = wave.bits_after(record, ready, MEASURE_CYCLES, vdd)
    error = measure.amplitude_error_pct(bits, 0, MEASURE_CYCLES, APPLIED_FS)
    print(f"pd falls at {released * 1e6:.4f} us, reset ends at {reset_end[0] * 1e6:.4f} us, "
          f"ready at {ready * 1e6:.4f} us ({(ready - released) / wave.PERIOD:.2f} cycles)")
    print(f"t_ready_us = {(ready - released) * 1e6:.4f}")
    print(f"amp_err_pct = {error:.4f}")
    print(f"vgcm_release_v = {summing_common_mode(record, reset_end[0]):.4f}")
    print(f"vgcm_ready_v = {summing_common_mode(record, ready):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasurementError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
