"""Known-answer tests of the supply-rejection post script on synthetic records."""

import math
import subprocess
import sys

import numpy as np
import pytest

from sisbam import psrr

VDD = 1.2
PERIOD = 62.5e-9
STEPS = 250
RELEASE_STEPS = 13   # 3.25 ns
RESET_STEPS = 40     # 10 ns
NAMES = ["time", "v(clk)", "v(rst)", "v(o1p)", "v(o1n)", "v(carrier_p)", "v(carrier_n)", "v(vdd)"]


def write_record(path, cycles=8, input_gain=0.25, supply_gain=0.0025, tone=0.02, ripple=0.02,
                 noise=0.0, runs=2, leak=0.0, flip=True):
    """Two runs out of reset: an fs/4 input tone, then an fs/4 tone on vdd.

    The output follows y[k] = -(1 - leak) y[k-2] + g s[k] - 0.25 v with the
    bit v held, settled in phi2 of cycle k. A leak turns the held bit into an
    fs/4 drift that scales with the state at the release, which differs
    between the runs. The supply tone starts two cycles ahead of its run and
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
        supply = np.where(cycle >= start, phase * ripple * np.cos(omega * time + 2.1), 0.0)

    # resonator state, one value a cycle, from a different state at each release
    rng = np.random.default_rng(3)
    sample_times = np.arange(total) * PERIOD + 0.5 * PERIOD - 1e-9
    carrier_samples = np.interp(sample_times, time, carrier)
    supply_samples = np.interp(sample_times, time, supply)
    y = np.zeros(total)
    for k in range(total):
        run = run_of_cycle[k]
        if run < 0:
            continue
        drive = input_gain * carrier_samples[k] if run == 0 else supply_gain * supply_samples[k]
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


def run_post(folder):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "sisbam.psrr"], env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def test_growth_of_a_known_phasor():
    k = np.arange(32)
    phasor = complex(0.3, -0.2)
    growth = complex(0.01, 0.004)
    samples = (0.1 + 0.05 * np.cos(math.pi * k)
               + np.real((phasor + growth * k) * np.exp(0.5j * math.pi * k)))
    measured, sigma = psrr.fs4_growth(samples)
    assert abs(measured - growth) < 1e-12
    assert sigma < 1e-12
    assert abs(psrr.fs4_phasor(np.real(phasor * np.exp(0.5j * math.pi * k))) - phasor) < 1e-12


def test_known_rejection(tmp_path):
    write_record(tmp_path / "psrr.txt", supply_gain=0.0025)
    code, figures, output = run_post(tmp_path)
    assert code == 0, output
    assert "over 8 cycles" in output
    assert figures["psrr_db"] == pytest.approx(40.0, abs=0.05)


def test_flipped_tone_removes_the_held_bit_drift(tmp_path):
    # a leaky resonator turns the held bit into an fs/4 drift far larger than
    # the supply's growth, and of another size in the input run
    write_record(tmp_path / "psrr.txt", supply_gain=0.0025, leak=0.004)
    code, figures, output = run_post(tmp_path)
    assert code == 0, output
    assert figures["psrr_db"] == pytest.approx(40.0, abs=0.3)


def test_supply_tone_that_does_not_flip_fails(tmp_path):
    write_record(tmp_path / "psrr.txt", flip=False)
    code, _, output = run_post(tmp_path)
    assert code != 0
    assert "does not flip" in output


def test_missing_supply_tone_fails(tmp_path):
    write_record(tmp_path / "psrr.txt", ripple=0.0)
    code, _, output = run_post(tmp_path)
    assert code != 0
    assert "no fs/4 tone on vdd" in output


def test_supply_run_shorter_than_both_halves_fails(tmp_path):
    write_record(tmp_path / "psrr.txt", cycles=7)
    code, _, output = run_post(tmp_path)
    assert code != 0
    assert "needs 8" in output or "needs 18" in output


def test_doubled_supply_gain_costs_6_db(tmp_path):
    write_record(tmp_path / "psrr.txt", supply_gain=0.005)
    code, figures, output = run_post(tmp_path)
    assert code == 0, output
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(50), abs=0.05)


def test_input_growth_twice_the_resonator_fails(tmp_path):
    write_record(tmp_path / "psrr.txt", input_gain=0.5)
    code, _, output = run_post(tmp_path)
    assert code != 0
    assert "does not integrate" in output


def test_swapped_sign_fails(tmp_path):
    write_record(tmp_path / "psrr.txt", input_gain=-0.25)
    code, _, output = run_post(tmp_path)
    assert code != 0
    assert "swapped sign" in output


def test_unresolved_supply_growth_gives_a_lower_bound(tmp_path):
    write_record(tmp_path / "psrr.txt", supply_gain=0.0, noise=1e-6)
    code, figures, output = run_post(tmp_path)
    assert code == 0, output
    assert "lower bound" in output
    assert figures["psrr_db"] > 60


def test_missing_record_fails(tmp_path):
    code, _, output = run_post(tmp_path)
    assert code != 0
    assert "no record" in output


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "psrr.txt")
    lines = (tmp_path / "psrr.txt").read_text().splitlines()
    lines[100] = "1.0e-08 garbled"
    (tmp_path / "psrr.txt").write_text("\n".join(lines) + "\n")
    code, _, output = run_post(tmp_path)
    assert code != 0
    assert "psrr:" in output


def test_missing_supply_run_fails(tmp_path):
    write_record(tmp_path / "psrr.txt", runs=1)
    code, _, output = run_post(tmp_path)
    assert code != 0
    assert "expected 2 runs" in output
