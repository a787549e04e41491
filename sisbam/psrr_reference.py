"""Reference for the psrr bench, run outside CI (make psrr-reference).

The bench takes the supply's growth from the two halves of one phase-flipped
supply run and scales out the held bit's drift. This reference takes it
directly: the same circuit runs three times from the same operating point,
with the supply tone at one phase, at a quarter of its period later, and
off, at reltol 1e-4 with the default trtol and a 1 ns TMAX. The difference
of a tone-on run and the tone-off run is the supply's growth alone.

The resonator and its storage sequence repeat every four cycles, which is
one period of the fs/4 tone, so the growth phasor G depends real-linearly on
the supply phasor S:

    G = alpha S + beta conj(S)

Two tone phases give alpha and beta, and with them the growth at every
phase: at most (|alpha| + |beta|) |S| and at least ||alpha| - |beta|| |S|.

`python3 -m sisbam.psrr_reference deck` writes the deck from benches/psrr.sp,
so the two read the same circuit; run as the bench's post script (no
argument), it reads the three records.
"""

import cmath
import math
import sys
from pathlib import Path

import numpy as np

from sisbam import measure, psrr, wave

BENCH = Path("benches/psrr.sp")
DECK = Path("build/psrr_reference/psrr_reference.sp")
RECORDS = {"tone0": "psrr_tone0.txt", "tone90": "psrr_tone90.txt", "off": "psrr_off.txt"}
VECTORS = "v(clk) v(rst) v(o1p) v(o1n) v(carrier_p) v(carrier_n) v(vdd)"
TONE_HZ = 4e6

# The bench's supply run lasts 18 cycles from its release.
SUPPLY_CYCLES = 2 * psrr.HALF_CYCLES + psrr.FLIP_GAP

# A quarter of the tone's period turns its phase by 90 degrees.
QUARTER_LAG_S = 0.25 / TONE_HZ

# lines of benches/psrr.sp that the reference replaces, by their first word
RIPPLE = "Vripple vdd_ripple vdd_dc sin(0 {ripple} 4meg {7.5e-7 + lag})"
FLIP = "Vflip vdd vdd_ripple 0"
OPTIONS = ".option method=gear reltol=1e-4 rshunt=1e9"
TRAN = "tran 0.1n 2.0025u 0 1n"

CONTROL = f"""\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save {VECTORS}
{TRAN}
wrdata {RECORDS["tone0"]} {VECTORS}
alterparam lag={QUARTER_LAG_S:.4e}
reset
{TRAN}
wrdata {RECORDS["tone90"]} {VECTORS}
alterparam ripple=0
reset
{TRAN}
wrdata {RECORDS["off"]} {VECTORS}
rusage time
.endc
"""


def reference_deck(bench_text):
    """The reference deck from the text of benches/psrr.sp."""
    lines = bench_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise measure.MeasurementError(f"{BENCH} does not start with a title line")
    wanted = {"Vripple": RIPPLE, "Vflip": FLIP, ".option": OPTIONS}
    found = {key: 0 for key in wanted}
    out = [lines[0] + ", reference with the supply tone on and off",
           f"* Written by sisbam/psrr_reference.py from {BENCH}; do not edit.",
           "* The bench's comments stand as written for the bench. The lines that",
           "* differ are Vripple, Vflip, the .option line and the .control block.",
           ".param ripple=20m lag=0"]
    inside_control = False
    control_seen = False
    for line in lines[1:]:
        word = line.split()[0] if line.split() else ""
        if word == ".control":
            inside_control = control_seen = True
            out.append(CONTROL.rstrip("\n"))
            continue
        if inside_control:
            inside_control = word != ".endc"
            continue
        if word in wanted:
            found[word] += 1
            out.append(wanted[word])
            continue
        out.append(line)
    missing = [key for key, count in found.items() if count != 1]
    if missing or not control_seen or inside_control:
        raise measure.MeasurementError(
            f"{BENCH} must hold one line each starting {', '.join(wanted)} and one closed "
            f".control block; not so for {', '.join(missing) or '.control'}")
    return "\n".join(out) + "\n"


def transfer(supplies, growths):
    """alpha and beta of G = alpha S + beta conj(S) from two (S, G) pairs."""
    matrix = np.array([[s, np.conj(s)] for s in supplies], dtype=complex)
    if abs(np.linalg.det(matrix)) < 1e-6 * max(abs(s) for s in supplies) ** 2:
        raise measure.MeasurementError("the two supply tones are not apart in phase")
    alpha, beta = np.linalg.solve(matrix, np.asarray(growths, dtype=complex))
    return complex(alpha), complex(beta)


def worst_lag_s(alpha, beta, reference):
    """Delay of the tone, after the reference phasor's, that gives the largest growth.

    |alpha S + beta conj(S)| peaks where arg(S) = (arg(beta) - arg(alpha)) / 2,
    which repeats every half period of the tone.
    """
    target = 0.5 * (cmath.phase(beta) - cmath.phase(alpha))
    turn = (cmath.phase(reference) - target) / (2 * math.pi)
    return (turn % 0.5) / TONE_HZ


def leak_corrected_gain(off, vdd):
    """Input gain a cycle, with the held bit's drift taken from the tone-off supply run."""
    input_span, supply_span = psrr.windows(off, vdd)
    cycles = psrr.INPUT_CYCLES
    sampled, input_ends = psrr.phase_ends(off, input_span, vdd, cycles)
    _, supply_ends = psrr.phase_ends(off, supply_span, vdd, SUPPLY_CYCLES)
    supply_ends = supply_ends[:SUPPLY_CYCLES]
    start, growth, _ = psrr.fs4_fit(psrr.differential(off, supply_ends))
    amplitude = start + growth * (SUPPLY_CYCLES - 1) / 2
    if abs(amplitude) == 0:
        raise measure.MeasurementError(f"{off.path}: the held bit leaves no fs/4 state")
    leak = growth / amplitude
    tone, growth_in, _ = psrr.input_growth(off, sampled[:cycles], input_ends[:cycles], leak)
    gain = growth_in / tone
    psrr.check_input_gain(gain)
    return abs(gain), leak, supply_ends


def supply_growth(record, off, instants):
    """Supply phasor and growth phasor a cycle of a tone-on run against the tone-off run."""
    supply = psrr.fs4_phasor(record.at("v(vdd)", instants) - off.at("v(vdd)", instants))
    if abs(supply) < psrr.LEAST_RIPPLE:
        raise measure.MeasurementError(f"{record.path}: no fs/4 tone on vdd in the supply run")
    difference = psrr.differential(record, instants) - psrr.differential(off, instants)
    _, growth, sigma = psrr.fs4_fit(difference)
    return supply, growth, sigma


def write_deck():
    if not BENCH.is_file():
        raise measure.MeasurementError(f"no bench at {BENCH}; run from the project's root")
    DECK.parent.mkdir(parents=True, exist_ok=True)
    DECK.write_text(reference_deck(BENCH.read_text()))
    print(f"wrote {DECK}")
    return 0


def main():
    folder = wave.run_folder()
    vdd = wave.corner_value("vdd")
    records = {name: wave.Record(folder / path) for name, path in RECORDS.items()}
    off = records["off"]
    gain_in, leak, instants = leak_corrected_gain(off, vdd)
    print(f"input gain {gain_in:.5f} a cycle, held-bit drift {abs(leak) * 1e4:.3f}e-4 of the fs/4 amplitude")

    supplies, growths = [], []
    for name in ("tone0", "tone90"):
        supply, growth, sigma = supply_growth(records[name], off, instants)
        supplies.append(supply)
        growths.append(growth)
        print(f"{name}: supply {abs(supply) * 1e3:.3f} mV at {math.degrees(cmath.phase(supply)):+.1f} deg, "
              f"growth {abs(growth) * 1e6:.3f} uV a cycle (+/- {sigma * 1e6:.3f})")
        print(f"psrr_{name}_db = {psrr.psrr_db(gain_in, abs(growth) / abs(supply)):.3f}")

    alpha, beta = transfer(supplies, growths)
    worst, best = abs(alpha) + abs(beta), abs(abs(alpha) - abs(beta))
    print(f"alpha {abs(alpha):.4e}, beta {abs(beta):.4e}")
    # the bench's other tone phases, as start delays of its tone in steps of 45 degrees
    for eighth in (1, 3):
        lag = eighth * QUARTER_LAG_S / 2
        turned = supplies[0] * cmath.exp(-2j * math.pi * TONE_HZ * lag)
        gain = abs(alpha * turned + beta * turned.conjugate()) / abs(turned)
        print(f"psrr_tone{45 * eighth}_db = {psrr.psrr_db(gain_in, gain):.3f}")
    print(f"psrr_worst_db = {psrr.psrr_db(gain_in, worst):.3f}")
    if best > 0:
        print(f"psrr_best_db = {psrr.psrr_db(gain_in, best):.3f}")
    print(f"worst_lag_ns = {worst_lag_s(alpha, beta, supplies[0]) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["deck"]):
            raise measure.MeasurementError(f"unknown arguments {sys.argv[1:]}; give 'deck' or none")
        sys.exit(write_deck() if sys.argv[1:] == ["deck"] else main())
    except measure.MeasurementError as error:
        print(f"psrr_reference: {error}", file=sys.stderr)
        sys.exit(1)
