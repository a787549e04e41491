"""Loop scaling by a behavioural run of the phase table."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from sisbam import measure

SAMPLES = 65536
TONE_BIN = 16425
CENTER_BIN = SAMPLES // 4
HALF_BAND_BINS = 102          # 25 kHz at 244.14 Hz a bin
AMPLITUDE = 10 ** (-6 / 20)    # -6 dBFS
FULL_SCALE_V = 0.6            # VREFP - VREFN, differential peak
ROOM_LOW_SUPPLY_V = 0.33      # 1.08 V - 0.15 V - VCMO, on each side

# Cap units and chosen gains
UNIT_PF = 0.25
SAMPLING1_PF = 1.0
SAMPLING2_PF = 0.25


def run(x, a1, a2, c2, y1_start=(0.0, 0.0), y2_start=(0.0, 0.0), first_bits=()):
    """Ideal difference equations of the phase table, one step a clock cycle.

    In phi1 of cycle k both resonators show -y[k-2] (storage crossed), the
    second resonator samples the first one's output and the comparator
    decides on the second one's output. In phi2 both DACs apply that bit.
    Levels are in full-scale units (0.6 V differential). first_bits, if
    given, replace the first decisions, as a comparator that leaves reset
    on a zero input may decide either way.
    """
    count = len(x)
    y1 = np.zeros(count + 2)
    y2 = np.zeros(count + 2)
    y1[0:2] = y1_start
    y2[0:2] = y2_start
    v = np.zeros(count)
    for k in range(count):
        shown1 = -y1[k]
        shown2 = -y2[k]
        if k < len(first_bits):
            v[k] = first_bits[k]
        else:
            v[k] = 1.0 if shown2 >= 0 else -1.0
        y1[k + 2] = shown1 + a1 * (x[k] - v[k])
        y2[k + 2] = shown2 + a2 * shown1 - c2 * v[k]
    return v, y1[2:], y2[2:]


def tone(count, amplitude=AMPLITUDE, bin_index=TONE_BIN, phase=0.0):
    k = np.arange(count)
    return amplitude * np.cos(2 * math.pi * bin_index * k / SAMPLES + phase)


def ideal_reference_sqnr(x):
    """SQNR of the same NTF, (1 + z^-2)^2, simulated by the field library."""
    from pydsm.delsig import simulateDSM
    ntf = (np.array([1j, 1j, -1j, -1j]), np.zeros(4), 1.0)
    v = np.asarray(simulateDSM(x, ntf)[0]).ravel()
    return measure.sndr_db(v, TONE_BIN, CENTER_BIN, HALF_BAND_BINS)


def carrier_excursion(a1, a2, c2, phases=72, starts=24, cycles=4096, seed=7):
    """Largest first-resonator excursion for an exact fs/4 carrier.

    With the carrier at fs/4, even and odd samples form two loops with
    constant inputs, so the excursion depends on the carrier phase and the
    starting state. Both are searched.
    """
    rng = np.random.default_rng(seed)
    k = np.arange(cycles)
    worst = (0.0, 0.0, (0.0, 0.0, 0.0, 0.0))
    for phase in np.linspace(0, math.pi / 2, phases, endpoint=False):
        x = AMPLITUDE * np.cos(0.5 * math.pi * k + phase)
        for index in range(starts):
            start = (0.0, 0.0, 0.0, 0.0) if index == 0 else tuple(rng.uniform(-0.3, 0.3, 4))
            _, y1, _ = run(x, a1, a2, c2, start[0:2], start[2:4])
            peak = float(np.max(np.abs(y1[64:])))
            if peak > worst[0]:
                worst = (peak, float(phase), start)
    return worst


def choose(a1_values=(0.25, 0.2), a2=0.5):
    """Take the largest a1 whose worst carrier excursion fits 70 % of the room."""
    for a1 in a1_values:
        c2 = 2 * a1 * a2
        peak, phase, start = carrier_excursion(a1, a2, c2)
        swing_pct = 100 * peak * FULL_SCALE_V / 2 / ROOM_LOW_SUPPLY_V
        if swing_pct <= 70:
            return a1, a2, c2, peak, phase, start, swing_pct
    raise SystemExit(f"no a1 in {a1_values} keeps the first resonator within 70 % of its room")


def capacitors(a1, a2, c2):
    hold1 = SAMPLING1_PF / a1
    hold2 = SAMPLING2_PF / a2
    dac2 = c2 * hold2
    return {
        "sampling1_pf": SAMPLING1_PF,
        "storage1_pf": hold1,
        "sampling2_pf": SAMPLING2_PF,
        "storage2_pf": hold2,
        "dac2_pf": dac2,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/loop/coefficients.json")
    args = parser.parse_args(argv)

    print("searching carrier phase and starting state for the first resonator's excursion")
    a1, a2, c2, peak, phase, start, swing_pct = choose()
    print(f"a1 = {a1}, a2 = {a2}, c2 = 2 a1 a2 = {c2}")
    print(f"worst carrier phase {math.degrees(phase):.1f} deg, starting state {np.round(start, 3).tolist()}")
    print(f"first resonator peak, exact 4 MHz carrier: {peak:.3f} FS "
          f"({peak * FULL_SCALE_V / 2 * 1e3:.0f} mV on each side, {swing_pct:.0f} % of the room at 1.08 V)")
    reset_peak, reset_phase, _ = carrier_excursion(a1, a2, c2, starts=1)
    print(f"from the reset state: worst phase {math.degrees(reset_phase):.1f} deg, peak {reset_peak:.3f} FS")

    print("running 65536 samples of the -6 dBFS tone at bin 16425")
    x = tone(SAMPLES)
    v, y1, y2 = run(x, a1, a2, c2)
    sqnr = measure.sndr_db(v, TONE_BIN, CENTER_BIN, HALF_BAND_BINS)
    reference = ideal_reference_sqnr(x)
    print(f"in-band SQNR {sqnr:.1f} dB (field library, same NTF: {reference:.1f} dB)")
    print(f"first resonator peak on the tone: {np.max(np.abs(y1)):.3f} FS, "
          f"second: {np.max(np.abs(y2)):.3f} FS")
    caps = capacitors(a1, a2, c2)
    print("capacitors: " + ", ".join(f"{name} {value:.3f}" for name, value in caps.items()))

    result = {
        "a1": a1, "a2": a2, "c2": c2,
        "sqnr_db": round(sqnr, 2),
        "reference_sqnr_db": round(reference, 2),
        "res1_peak_fs_tone": round(float(np.max(np.abs(y1))), 4),
        "res2_peak_fs_tone": round(float(np.max(np.abs(y2))), 4),
        "res1_peak_fs_carrier": round(peak, 4),
        "res1_swing_pct_low_supply": round(swing_pct, 1),
        "worst_carrier_phase_deg": round(math.degrees(phase), 2),
        "reset_carrier_phase_deg": round(math.degrees(reset_phase), 2),
        "res1_peak_fs_carrier_from_reset": round(reset_peak, 4),
        "worst_start": [round(value, 4) for value in start],
        "capacitors": caps,
    }
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=2) + "\n")
    print(f"wrote {out}")
    if sqnr < 85:
        print(f"FAIL: SQNR {sqnr:.1f} dB is below 85 dB")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
