"""Known-answer tests of the carrier and wake-up post scripts on synthetic records."""

import math
import subprocess
import sys

import numpy as np
import pytest

from sisbam import wave

VDD = 1.2
PERIOD = 62.5e-9
STEP = PERIOD / 40
NAMES = ["time", "v(bs)", "v(ready)", "v(clk)", "v(pd)", "v(xdut.o1p)", "v(xdut.o1n)",
         "v(xdut.rstin)", "v(xdut.xres1.sump)", "v(xdut.xres1.sumn)",
         "i(vvdd)", "i(vrefp)", "i(vrefn)"]


def modulator_bits(count, amplitude):
    """Error-feedback fs/4 modulator: v = x + (1 + z^-2) e."""
    n = np.arange(count)
    x = amplitude * np.cos(0.5 * math.pi * n + 0.3)
    bits = np.zeros(count)
    error = np.zeros(count + 2)
    for k in range(count):
        wanted = x[k] + error[k]
        bits[k] = 1.0 if wanted >= 0 else 0.0
        error[k + 2] = (2 * bits[k] - 1) - wanted
    return bits


def write_record(path, cycles=240, ready_cycle=30, amplitude=0.5, swing=0.1, spike=0.0,
                 vdd_current=-2.5e-3):
    index = np.arange(cycles * 40)
    time = index * STEP
    phase = (index % 40) / 40
    clk = np.where(phase < 0.5, VDD, 0.0)
    cycle = index // 40
    bits = modulator_bits(cycles, amplitude)
    # bs changes at the falling clock edge, so cycle k's rising edge reads bits[k - 1]
    bs_index = np.where(phase < 0.5, cycle - 1, cycle)
    bs = VDD * bits[np.clip(bs_index, 0, cycles - 1)]
    ready = np.where(time >= ready_cycle * PERIOD + 5e-9, VDD, 0.0)
    pd = np.where(time >= 2 * PERIOD, 0.0, VDD)
    rstin = np.where(time >= 12 * PERIOD, 0.0, VDD)
    wobble = swing * np.cos(2 * math.pi * 4e6 * time)
    o1p = 0.6 + wobble
    o1n = 0.6 - wobble
    o1p[len(time) // 2] += spike
    sump = np.full_like(time, 0.31)
    sumn = np.full_like(time, 0.29)
    data = np.column_stack([time, bs, ready, clk, pd, o1p, o1n, rstin, sump, sumn,
                            np.full_like(time, vdd_current), np.full_like(time, -1e-4),
                            np.full_like(time, 1e-4)])
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    return bits


def run_post(module, folder, vdd=VDD):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd), "SIGNOFF_VREFP": "0.9",
           "SIGNOFF_VREFN": "0.3", "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", module], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_carrier_figures(tmp_path):
    bits = write_record(tmp_path / "carrier.txt", swing=0.09)
    code, figures, stderr = run_post("sisbam.carrier", tmp_path)
    assert code == 0, stderr

    # bits read after ready: ready rises in cycle 30, so the first read edge is cycle 31
    window = bits[30 + 64:30 + 64 + 128]
    amplitude, _ = wave_amplitude(window)
    assert figures["amp_err_pct"] == pytest.approx(100 * abs(amplitude / 0.5 - 1), abs=1e-3)
    assert figures["amp_err_pct"] < 3

    # power: 1.2 V x 2.5 mA + 0.9 V x 0.1 mA - 0.3 V x 0.1 mA
    assert figures["power_mw"] == pytest.approx(3.0 + 0.09 - 0.03, rel=1e-6)

    # swing: 90 mV of 450 mV room at 1.2 V
    assert figures["res1_peak_pct"] == pytest.approx(20.0, rel=1e-3)
    assert figures["res1_swing_pct"] <= figures["res1_peak_pct"]


def wave_amplitude(bits):
    from sisbam import measure
    return measure.fs4_iq(2 * bits - 1)


def test_carrier_peak_catches_a_spike(tmp_path):
    write_record(tmp_path / "carrier.txt", swing=0.09, spike=0.2)
    code, figures, stderr = run_post("sisbam.carrier", tmp_path)
    assert code == 0, stderr
    assert figures["res1_peak_pct"] == pytest.approx(100 * 0.29 / 0.45, rel=1e-2)


def test_carrier_room_shrinks_at_low_supply(tmp_path):
    write_record(tmp_path / "carrier.txt", swing=0.09)
    code, figures, stderr = run_post("sisbam.carrier", tmp_path, vdd=1.08)
    assert code == 0, stderr
    assert figures["res1_peak_pct"] == pytest.approx(100 * 0.09 / 0.33, rel=1e-3)


def test_carrier_fails_without_ready(tmp_path):
    write_record(tmp_path / "carrier.txt", ready_cycle=10000)
    code, figures, stderr = run_post("sisbam.carrier", tmp_path)
    assert code != 0
    assert "ready" in stderr
    assert not figures


def test_carrier_fails_on_a_missing_record(tmp_path):
    code, figures, stderr = run_post("sisbam.carrier", tmp_path)
    assert code != 0 and not figures
    assert "no record" in stderr


def test_carrier_fails_on_a_garbled_record(tmp_path):
    write_record(tmp_path / "carrier.txt")
    text = (tmp_path / "carrier.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 2)
    (tmp_path / "carrier.txt").write_text("\n".join(text) + "\n")
    code, figures, stderr = run_post("sisbam.carrier", tmp_path)
    assert code != 0 and not figures


def test_wakeup_figures(tmp_path):
    write_record(tmp_path / "wakeup.txt", ready_cycle=28)
    code, figures, stderr = run_post("sisbam.wakeup", tmp_path)
    assert code == 0, stderr
    # pd falls at 2 periods, ready 5 ns after cycle 28 starts, both read on a 1.56 ns grid
    assert figures["t_ready_us"] == pytest.approx((26 * PERIOD + 5e-9) * 1e6, abs=2e-3)
    assert figures["vgcm_release_v"] == pytest.approx(0.30, abs=1e-6)
    assert figures["vgcm_ready_v"] == pytest.approx(0.30, abs=1e-6)
    assert figures["amp_err_pct"] < 3


def test_power_average_is_time_weighted(tmp_path):
    path = tmp_path / "record.txt"
    time = np.array([0.0, 1.0, 3.0, 4.0])
    current = np.array([0.0, 2.0, 2.0, 0.0])
    with open(path, "w") as handle:
        handle.write("time i(vvdd)\n")
        np.savetxt(handle, np.column_stack([time, current]))
    record = wave.Record(path)
    assert record.average("i(vvdd)", 0.0, 4.0) == pytest.approx(6.0 / 4.0)
    assert record.average("i(vvdd)", 1.0, 3.0) == pytest.approx(2.0)
