"""Synthetic carrier records whose resonators follow the difference equations"""

import math

import numpy as np

from sisbam import loop, residual, wave

VDD = 1.2
PERIOD = 62.5e-9
STEP = 0.25e-9
RAMP = 0.5e-9
SETTLE_TAU = 1e-9
COMMON_MODE = 0.6
FULL_SCALE = 0.6
NAMES = ["time", "v(bs)", "v(ready)", "v(clk)", "v(pd)", "v(xdut.rstin)", "v(xdut.phi1a)",
         "v(xdut.phi2a)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)",
         "v(xdut.xres1.xnetwork_platep)", "v(xdut.xres1.xnetwork_platen)", "v(xdut.xres2.xnetwork.platep)",
         "v(xdut.xres2.xnetwork.platen)", "v(xdut.xres1.sump)", "v(xdut.xres1.sumn)",
         "i(vvdd)", "i(vrefp)", "i(vrefn)"]

# Phase edges from each rising clk edge, close to the transistor run at typical
PHI1A_RISE = 2.2e-9
PHI1_SHOWN = 2.5e-9
PHI1A_FALL = PERIOD / 2 + 0.9e-9
PHI1A_OPENS = PHI1A_FALL - 0.3e-9
BIT_CHANGE = PERIOD / 2 + 0.8e-9
PHI2_DRIVEN = PERIOD / 2 + 1.5e-9
PHI2A_RISE = PERIOD / 2 + 2.0e-9
PHI2_TRANSFER = PERIOD / 2 + 2.2e-9
PHI2A_FALL = PERIOD + 0.9e-9


def ramps(time, changes, levels):
    """Levels held between changes and joined by linear ramps centred on each change."""
    points = np.column_stack([changes - RAMP / 2, changes + RAMP / 2]).ravel()
    values = np.column_stack([levels[:-1], levels[1:]]).ravel()
    return np.interp(time, points, values)


def logic(time, rises, falls):
    changes = np.column_stack([rises, falls]).ravel()
    levels = np.concatenate(([0.0], np.tile([VDD, 0.0], len(rises))))
    return ramps(time, changes, levels)


def settle(time, changes, targets):
    """Exponential moves to each target from the previous one, settled before the next change."""
    index = np.searchsorted(changes, time, side="right") - 1
    after = index >= 0
    target = np.where(after, targets[np.clip(index, 0, None)], 0.0)
    previous = np.where(index >= 1, targets[np.clip(index - 1, 0, None)], 0.0)
    elapsed = np.where(after, time - changes[np.clip(index, 0, None)], 0.0)
    return np.where(after, target + (previous - target) * np.exp(-elapsed / SETTLE_TAU), 0.0)


def carrier(time):
    return 0.5 * np.cos(2 * math.pi * 4e6 * time + 0.3)


def write_record(path, cycles=60, transfer=1.0, c2=residual.C2, names=NAMES, undecided=None,
                 disturbed=False, reset_cycle=2, ready_cycle=8, spike=0.0, vdd_current=-2e-3,
                 common_mode_shifts=()):
    """A carrier record whose resonators follow the difference equations exactly.

    transfer scales the first resonator's charge transfer, and c2 is the second
    resonator's DAC gain that the record is built with. undecided names a cycle
    whose bit stays halfway between the rails. disturbed adds a plate
    jump as phi1a opens and a comparator kick on o2 after the rising clk edge,
    neither of which reaches the stored charge. pd falls in the middle of
    the first phi2, reset ends in the middle of phi2 of reset_cycle, ready
    rises 5 ns into ready_cycle, and spike adds a glitch to o1p halfway
    through the record. common_mode_shifts holds (cycle, volts) pairs, each
    moving both first-resonator outputs by volts from that cycle's rising clk
    edge to the next pair. Levels are differential full-scale units around a
    0.6 V common mode.
    """
    time = np.arange(0.0, (cycles + 1) * PERIOD + STEP / 2, STEP)
    clock = (np.arange(cycles) + 1) * PERIOD

    # loop from the plates' samples
    x = carrier(clock + PHI1A_OPENS)
    v, y1, y2 = loop.run(x, transfer * residual.A1, residual.A2, c2)
    shown1 = -np.concatenate(([0.0, 0.0], y1[:-2]))
    shown2 = -np.concatenate(([0.0, 0.0], y2[:-2]))

    # outputs, -y[k-2] in phi1 and y[k] after the transfer
    changes = np.column_stack([clock + PHI1_SHOWN, clock + PHI2_TRANSFER]).ravel()
    out1 = settle(time, changes, np.column_stack([shown1, y1]).ravel())
    out2 = settle(time, changes, np.column_stack([shown2, y2]).ravel())

    # sampling plates, tracking in phi1 and driven or joined in phi2
    cycle = np.searchsorted(clock + PHI2_DRIVEN, time, side="right") - 1
    driven = (cycle >= 0) & (time < clock[np.clip(cycle, 0, None)] + PERIOD + PHI1_SHOWN)
    plate1 = np.where(driven, v[np.clip(cycle, 0, None)], carrier(time))
    plate2 = np.where(driven, 0.0, out1)

    # disturbances outside the sampling instants
    if disturbed:
        cycle = np.clip(np.searchsorted(clock, time, side="right") - 1, 0, None)
        phase = time - clock[cycle]
        plate1 = plate1 + 0.02 * ((phase > PHI1A_FALL - 0.1e-9) & (phase < PHI2_DRIVEN))
        plate2 = plate2 - 0.01 * ((phase > PHI1A_FALL - 0.1e-9) & (phase < PHI2_DRIVEN))
        previous = np.clip(cycle - 1, 0, None)
        kick = (cycle >= 1) & (phase > 0.4e-9) & (phase < PHI2A_FALL - PERIOD + 0.5e-9)
        out2 = out2 + 0.005 * v[previous] * kick

    out1[len(time) // 2] += 2 * spike / FULL_SCALE

    # common-mode steps on the first resonator
    shift1 = np.zeros_like(time)
    for cycle, volts in common_mode_shifts:
        shift1[time >= clock[cycle]] = volts

    # bit after each falling clk edge
    bit_levels = np.concatenate(([0.0], VDD * (v > 0)))
    if undecided is not None:
        bit_levels[1 + undecided] = VDD / 2
    bs = ramps(time, clock + BIT_CHANGE, bit_levels)

    if ready_cycle < cycles:
        ready = logic(time, [clock[ready_cycle] + 5e-9], [time[-1] + PERIOD])
    else:
        ready = np.zeros_like(time)

    columns = {
        "time": time,
        "v(bs)": bs,
        "v(ready)": ready,
        "v(clk)": logic(time, clock, clock + PERIOD / 2),
        "v(pd)": logic(time, [0.0], [0.75 * PERIOD]),
        "v(xdut.rstin)": logic(time, [0.0], [clock[reset_cycle] + 0.75 * PERIOD]),
        "v(xdut.phi1a)": logic(time, clock + PHI1A_RISE, clock + PHI1A_FALL),
        "v(xdut.phi2a)": logic(time, clock + PHI2A_RISE, clock + PHI2A_FALL),
        "v(xdut.o1p)": COMMON_MODE + shift1 + FULL_SCALE * out1 / 2,
        "v(xdut.o1n)": COMMON_MODE + shift1 - FULL_SCALE * out1 / 2,
        "v(xdut.o2p)": COMMON_MODE + FULL_SCALE * out2 / 2,
        "v(xdut.o2n)": COMMON_MODE - FULL_SCALE * out2 / 2,
        "v(xdut.xres1.xnetwork_platep)": COMMON_MODE + FULL_SCALE * plate1 / 2,
        "v(xdut.xres1.xnetwork_platen)": COMMON_MODE - FULL_SCALE * plate1 / 2,
        "v(xdut.xres2.xnetwork.platep)": COMMON_MODE + FULL_SCALE * plate2 / 2,
        "v(xdut.xres2.xnetwork.platen)": COMMON_MODE - FULL_SCALE * plate2 / 2,
        "v(xdut.xres1.sump)": np.full_like(time, 0.3),
        "v(xdut.xres1.sumn)": np.full_like(time, 0.3),
        "i(vvdd)": np.full_like(time, vdd_current),
        "i(vrefp)": np.full_like(time, -1e-4),
        "i(vrefn)": np.full_like(time, 1e-4),
    }
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    return wave.Record(path)


