"""Worst-phase replay of the first resonator"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from sisbam import loop, residual
from sisbam.measure import MeasurementError

RESET_CYCLES = 8
REPLAY_CYCLES = 76
PERIOD_NS = 62.5

# Search grid
PHASE_STEPS = 720              # 0.5 deg over a whole carrier period
SEED = 12
SEEDED_STARTS = 28
RESET_SPREAD_FS = 0.05         # second resonator at release, 30 mV differential
WIDE_SPREAD_FS = 0.3           # range of the scaling run's start states
LONG_CYCLES = 4096
TIES = ((1.0, 1.0), (1.0, -1.0), (-1.0, 1.0), (-1.0, -1.0))

# Deck timing, in ns from the start of the run
CLOCK_FALL_NS = 31.35          # middle of the falling clk edge
RESET_RELEASE_NS = -15.6       # rstin falls in the middle of phi2 before the release
BIT_DELAY_NS = 0.2             # bit drive leaves after the falling clk edge
CARRIER_STEP_NS = 41.0         # carrier moves in the middle of phi2
CARRIER_RAMP_NS = 4.0
EDGE_NS = 0.2
DECK = Path("benches/replay.sp")


def gains():
    return residual.A1, residual.A2, residual.C2


def swing_pct(peak_fs):
    """Differential peak in full scale as a share of the room at 1.08 V."""
    return 100 * peak_fs * loop.FULL_SCALE_V / 2 / loop.ROOM_LOW_SUPPLY_V


def start_states(spread, count=SEEDED_STARTS, seed=SEED):
    """Second resonator and comparator at the release, as (y2 start, first bits)."""
    states = [((0.0, 0.0), ties) for ties in TIES]
    rng = np.random.default_rng(seed)
    for _ in range(count):
        states.append((tuple(float(value) for value in rng.uniform(-spread, spread, 2)), ()))
    return states


def carrier(count, phase, offset_bins=0):
    """-6 dBFS samples at fs/4, or offset_bins of the SNDR record above it."""
    k = np.arange(count)
    step = 0.5 * math.pi + 2 * math.pi * offset_bins / loop.SAMPLES
    return loop.AMPLITUDE * np.cos(step * k + phase)


def search(states, cycles=REPLAY_CYCLES, steps=PHASE_STEPS, offset_bins=0):
    """Carrier phase and start state with the largest first-resonator peak in the first cycles."""
    a1, a2, c2 = gains()
    worst = None
    per_phase = np.zeros(steps)
    for step in range(steps):
        phase = 2 * math.pi * step / steps
        x = carrier(cycles, phase, offset_bins)
        for index, (y2_start, first_bits) in enumerate(states):
            v, y1, _ = loop.run(x, a1, a2, c2, y2_start=y2_start, first_bits=first_bits)
            peak = float(np.max(np.abs(y1)))
            per_phase[step] = max(per_phase[step], peak)
            if worst is None or peak > worst["peak"]:
                worst = {"peak": peak, "phase": phase, "start": index,
                         "cycle": int(np.argmax(np.abs(y1))), "x": x, "v": v, "y1": y1}
    worst["per_phase"] = per_phase
    return worst


def long_peak(phase, state, cycles=LONG_CYCLES, offset_bins=0):
    a1, a2, c2 = gains()
    y2_start, first_bits = state
    _, y1, _ = loop.run(carrier(cycles, phase, offset_bins), a1, a2, c2,
                        y2_start=y2_start, first_bits=first_bits)
    return float(np.max(np.abs(y1)))


def _ns(value):
    return f"{value:.3f}n"


def carrier_pwl(x, phase, side):
    """One side of the carrier, each sample held through its phi1 and moved in the phi2 before."""
    total = RESET_CYCLES + len(x)
    samples = np.concatenate((carrier(RESET_CYCLES, phase - 0.5 * math.pi * RESET_CYCLES), x))
    def level(sample):
        return f"{{carrier_cm {side * sample / 2:+.6f} * carrier_fs}}"

    points = [f"0 {level(samples[0])}"]
    for cycle in range(1, total):
        start = PERIOD_NS * (cycle - 1) + CARRIER_STEP_NS
        points.append(f"{_ns(start)} {level(samples[cycle - 1])}")
        points.append(f"{_ns(start + CARRIER_RAMP_NS)} {level(samples[cycle])}")
    return points


def bit_pwl(v):
    """Bit drive, low for +1 through the inverter, changing after each falling clk edge."""
    def level(bit):
        return "0" if bit > 0 else "{vdd}"

    points = [f"0 {level(v[0])}"]
    for k in range(1, len(v)):
        if v[k] == v[k - 1]:
            continue
        start = PERIOD_NS * (RESET_CYCLES + k) + CLOCK_FALL_NS + BIT_DELAY_NS
        points.append(f"{_ns(start)} {level(v[k - 1])}")
        points.append(f"{_ns(start + EDGE_NS)} {level(v[k])}")
    return points


def _wrap(name, nodes, points, per_line=4):
    lines = [f"{name} {nodes} pwl("]
    for index in range(0, len(points), per_line):
        lines.append("+ " + " ".join(points[index:index + per_line]))
    lines[-1] += ")"
    return lines


def deck(worst, states, spread):
    phase_deg = math.degrees(worst["phase"])
    y2_start, first_bits = states[worst["start"]]
    release = PERIOD_NS * RESET_CYCLES
    stop = PERIOD_NS * (RESET_CYCLES + REPLAY_CYCLES) + 0.5
    start_text = (f"first decisions {', '.join(f'{bit:+.0f}' for bit in first_bits)}" if first_bits
                  else f"second resonator at {y2_start[0]:+.4f}, {y2_start[1]:+.4f} FS")
    lines = [
        "* Sisbam first resonator replay at its worst carrier phase",
        "* Written by python3 -m sisbam.replay",
        ".include spice/sisbam_res1.spice",
        "",
        f"* The ideal loop's -6 dBFS carrier at {phase_deg:.1f} deg from the release, {start_text}",
        f"* (start state {worst['start']} of {len(states)}, spread {spread} FS), peaks at",
        f"* {worst['peak']:.4f} FS in cycle {worst['cycle']}, {swing_pct(worst['peak']):.1f} % of the room at 1.08 V.",
        "",
        "* supply and references",
        "Vvdd vdd 0 {vdd}",
        "Vrefp refp_src 0 {vrefp}",
        "Vrefn refn_src 0 {vrefn}",
        "Rrefp refp_src refp 20",
        "Rrefn refn_src refn 20",
        "Crefp refp 0 20p",
        "Crefn refn 0 20p",
        "",
        "* bias",
        "Vbias_supply bias_supply 0 {vdd}",
        "Ibias bias_supply ibias {ibias}",
        "Vpd_drive pd_drive 0 {vdd}",
        "Xpd pd pd_drive vdd 0 sg13g2_inv_1",
        "Xpdb pdb pd vdd 0 sg13g2_inv_1",
        "Xbias ibias pbias nbias pd pdb vdd 0 sisbam_bias",
        "",
        "* clock with 200 ps edges, phi1 while clk is high",
        "Vclk clk 0 pulse(0 {vdd} 0 200p 200p 31.05n 62.5n)",
        "Xclkn clkn clk vdd 0 sg13g2_inv_1",
        "",
        f"* release the reset after {RESET_CYCLES} cycles, with rstin falling in the middle of phi2",
        "Vrun_drive run_drive 0 0",
        "Xrun run run_drive vdd 0 sg13g2_inv_1",
        f"Vrst_drive rst_drive 0 pwl(0 0 {_ns(release + RESET_RELEASE_NS)} 0 "
        f"{_ns(release + RESET_RELEASE_NS + EDGE_NS)} {{vdd}})",
        "Xrstin rstin rst_drive vdd 0 sg13g2_inv_1",
        "Xphases clkn run rstin phi1 phi1b phi1a phi2 phi2b phi2a",
        "+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb strobe vdd 0 sisbam_phases",
        "",
        "* The bits replay open loop, so an error in the sampled carrier builds up",
        "* in the resonator from cycle to cycle. Each carrier sample is therefore",
        "* held through its phi1 and moved in the phi2 before, which makes the",
        "* sampled value independent of the sampling instant at every corner.",
        "",
        "* carrier through 1 kOhm a side",
        ".param carrier_cm = {(vrefp + vrefn) / 2}",
        ".param carrier_fs = {vrefp - vrefn}",
    ]
    lines += _wrap("Vinp", "carrier_p 0", carrier_pwl(worst["x"], worst["phase"], 1))
    lines += _wrap("Vinn", "carrier_n 0", carrier_pwl(worst["x"], worst["phase"], -1))
    lines += [
        "Rinp carrier_p inp 1k",
        "Rinn carrier_n inn 1k",
        "",
        "* bits of the ideal loop, changing after the falling clk edge like the comparator's",
    ]
    lines += _wrap("Vbit_drive", "bit_drive 0", bit_pwl(worst["v"]))
    lines += [
        "Xbit bit bit_drive vdd 0 sg13g2_inv_1",
        "Xbitb bitb bit vdd 0 sg13g2_inv_1",
        "Cw_bit bit 0 20f",
        "Cw_bitb bitb 0 20f",
        "",
        "* first resonator",
        "Xres1 inp inn o1p o1n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a",
        "+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pbias nbias pdb vdd 0 sisbam_res1",
        "",
        "* wire estimates between the resonators",
        "Cw_o1p o1p 0 15f",
        "Cw_o1n o1n 0 15f",
        "",
        "* second resonator's network with an ideal op-amp",
        "Xnetwork2 o1p o1n out2p out2n sum2p sum2n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a",
        "+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pdb vdd 0 sisbam_res2_network",
        "Vsum2p sum2p 0 {vrefn}",
        "Vsum2n sum2n 0 {vrefn}",
        "Vout2p out2p 0 {(vrefp + vrefn) / 2}",
        "Vout2n out2n 0 {(vrefp + vrefn) / 2}",
        "",
        "* Ideal first resonator at the end of each phi2 from the release, in full",
        "* scale, which the post script compares with the run",
    ]
    for index in range(0, REPLAY_CYCLES, 8):
        lines.append("* y1: " + " ".join(f"{value:.5f}" for value in worst["y1"][index:index + 8]))
    lines += [
        "",
        "* 1 GOhm from every node to ground lets the reset operating point converge",
        "* at slow_cold, as in the psrr bench.",
        ".option method=gear reltol=1e-3 rshunt=1e9",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save v(clk) v(rstin) v(o1p) v(o1n)",
        f"tran 0.1n {_ns(stop)} 0 1n",
        "wrdata replay.txt v(clk) v(rstin) v(o1p) v(o1n)",
        "rusage time totiter tranpoints",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ideal_y1(path=DECK):
    """The ideal sequence that a replay deck carries in its comments."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no replay deck at {path}")
    values = []
    for line in path.read_text().splitlines():
        if line.startswith("* y1:"):
            try:
                values += [float(text) for text in line[5:].split()]
            except ValueError:
                raise MeasurementError(f"{path} holds an ideal sample that is not a number: {line}") from None
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(DECK))
    args = parser.parse_args(argv)

    # search from the release
    states = start_states(RESET_SPREAD_FS)
    print(f"searching {PHASE_STEPS} carrier phases and {len(states)} start states "
          f"over {REPLAY_CYCLES} cycles from the release")
    worst = search(states)
    per_phase = worst["per_phase"]
    print(f"worst: phase {math.degrees(worst['phase']):.1f} deg, start state {worst['start']}, "
          f"peak {worst['peak']:.4f} FS in cycle {worst['cycle']} ({swing_pct(worst['peak']):.1f} % of the room)")
    print(f"over the phases: {swing_pct(per_phase.min()):.1f} to {swing_pct(per_phase.max()):.1f} % of the room")
    ties_only = search(states[:len(TIES)])
    print(f"zero start, comparator ties only: {swing_pct(ties_only['peak']):.1f} % "
          f"at {math.degrees(ties_only['phase']):.1f} deg")

    # run the same case long
    state = states[worst["start"]]
    print(f"same case over {LONG_CYCLES} cycles: {swing_pct(long_peak(worst['phase'], state)):.1f} %")

    # try the scaling run's wide start states
    wide_states = start_states(WIDE_SPREAD_FS)
    wide = search(wide_states)
    print(f"second resonator starts within {WIDE_SPREAD_FS} FS: {swing_pct(wide['peak']):.1f} % "
          f"at {math.degrees(wide['phase']):.1f} deg, start state {wide['start']}, cycle {wide['cycle']}")

    # compare the SNDR tone
    offset = loop.TONE_BIN - loop.CENTER_BIN
    tone = search(states, offset_bins=offset)
    print(f"SNDR tone, {offset} bins above fs/4: {swing_pct(tone['peak']):.1f} % over {REPLAY_CYCLES} cycles "
          f"at {math.degrees(tone['phase']):.1f} deg")
    tone_long = long_peak(0.0, states[0], cycles=loop.SAMPLES, offset_bins=offset)
    print(f"SNDR tone over {loop.SAMPLES} cycles from reset: {swing_pct(tone_long):.1f} %")

    # write the deck
    path = Path(args.deck)
    path.write_text(deck(worst, states, RESET_SPREAD_FS))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
