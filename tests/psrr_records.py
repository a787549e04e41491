"""Synthetic records of the psrr bench for the post scripts' known-answer tests."""

import math

import numpy as np

VDD = 1.2
PERIOD = 62.5e-9
STEPS = 250
RELEASE_STEPS = 13   # 3.25 ns
RESET_STEPS = 40     # 10 ns
NAMES = ["time", "v(clk)", "v(rst)", "v(o1p)", "v(o1n)", "v(carrier_p)", "v(carrier_n)", "v(vdd)"]


def write_record(path, cycles=8, input_gain=0.25, supply_gain=0.0025, tone=0.02, ripple=0.02,
                 noise=0.0, runs=2, leak=0.0, flip=True, supply_lag=0.0):
    """Two runs out of reset: an fs/4 input tone, then an fs/4 tone on vdd.

    The output follows y[k] = -(1 - leak) y[k-2] + g s[k] - 0.25 v with the
    bit v held, settled in phi2 of cycle k. supply_gain may be four gains,
    one for each cycle of the storage sequence (k mod 4), which makes the
    supply's growth depend on the tone's phase; supply_lag delays the tone.
    A leak turns the held bit into an fs/4 drift that scales with the state
    at the release, which differs between the runs. The supply tone starts two cycles ahead of its run and
    flips its phase after the run's first cycles. In phi1 the output shows a
    value that the script must never read.
    """
    reset = 4
    lengths = [cycles, 2 * cycles + 2][:runs]
    firsts = [reset + sum(lengths[:run]) + run * reset for run in range(runs)]
    total = firsts[-1] + lengths[-1] + 2
    index = np.arange(total * STEPS)
    time = index * PERIOD / STEPS
    cycle = index // STEPS
    in_phi1 = (index % STEPS) < STEPS // 2
    clk = np.where(in_phi1, VDD, 0.0)

    # reset then run, once for each run; rst falls just after the clk edge
    # that starts a run and rises early in phi1 after its last cycle
    run_of_cycle = np.full(total, -1)
    rst = np.full(index.size, VDD)
    for run, (first, length) in enumerate(zip(firsts, lengths)):
        run_of_cycle[first:first + length] = run
        rst[first * STEPS + RELEASE_STEPS:(first + length) * STEPS + RESET_STEPS] = 0.0

    # stimuli
    omega = 2 * math.pi * 4e6
    carrier = np.where(run_of_cycle[cycle] == 0, tone * np.cos(omega * time + 0.7), 0.0)
    supply = np.zeros(index.size)
    if runs > 1:
        start = firsts[1] - 2
        phase = np.where((cycle >= firsts[1] + cycles) & flip, -1.0, 1.0)
        supply = np.where(cycle >= start,
                          phase * ripple * np.cos(omega * (time - supply_lag) + 2.1), 0.0)

    # resonator state, one value a cycle, from a different state at each release
    gains = np.broadcast_to(np.asarray(supply_gain, dtype=float), (4,))
    rng = np.random.default_rng(3)
    sample_times = np.arange(total) * PERIOD + 0.5 * PERIOD - 1e-9
    carrier_samples = np.interp(sample_times, time, carrier)
    supply_samples = np.interp(sample_times, time, supply)
    y = np.zeros(total)
    for k in range(total):
        run = run_of_cycle[k]
        if run < 0:
            continue
        drive = input_gain * carrier_samples[k] if run == 0 else gains[k % 4] * supply_samples[k]
        previous = y[k - 2] if run_of_cycle[k - 2] == run else 0.04 * (run + 1)
        y[k] = -(1 - leak) * previous + drive - 0.25 * 0.6
    read = y + noise * rng.standard_normal(total)
    shown = np.where(in_phi1, 0.05 + rng.uniform(-0.1, 0.1, total)[cycle], read[cycle])
    o1p = 0.6 + shown / 2
    o1n = 0.6 - shown / 2

    data = np.column_stack([time, clk, rst, o1p, o1n, 0.6 + carrier / 2, 0.6 - carrier / 2,
                            VDD + supply])
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        np.savetxt(handle, data, fmt="%.12e")
