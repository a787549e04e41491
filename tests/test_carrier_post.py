"""Known-answer tests of the carrier post script on synthetic records."""

import numpy as np
import pytest

import post_scripts
from carrier_records import COMMON_MODE, NAMES, PERIOD, VDD, write_record
from sisbam import measure, wave

READY_CYCLE = 20
RESET_CYCLE = 4
CYCLES = READY_CYCLE + 200


def run_post(folder, vdd=VDD):
    result, figures = post_scripts.run_post("sisbam.carrier", folder, vdd, vrefp=0.9, vrefn=0.3)
    print(result.stdout)
    return result.returncode, figures, result.stderr


def carrier_record(folder, **options):
    settings = {"cycles": CYCLES, "reset_cycle": RESET_CYCLE, "ready_cycle": READY_CYCLE}
    settings.update(options)
    return write_record(folder / "carrier.txt", **settings)


def read_bits(record):
    """Decisions read at each rising clk edge after ready, as the post script reads them."""
    ready = wave.first_rise(record, "v(ready)", VDD / 2)
    bits, _ = wave.bits_after(record, ready, 192, VDD)
    return bits


def test_carrier_figures(tmp_path):
    record = carrier_record(tmp_path)
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr

    # amplitude over the two windows after ready
    bits = read_bits(record)
    wake = measure.amplitude_error_pct(bits, 0, 128, 0.5)
    settled = measure.amplitude_error_pct(bits, 64, 128, 0.5)
    assert figures["wake_amp_err_pct"] == pytest.approx(wake, abs=1e-3)
    assert figures["amp_err_pct"] == pytest.approx(settled, abs=1e-3)
    assert figures["wake_amp_err_pct"] != pytest.approx(figures["amp_err_pct"], abs=1e-4)

    # ready counted from the pd fall in the first phi2, 5 ns into its cycle
    expected = (READY_CYCLE + 1) * PERIOD + 5e-9 - 0.75 * PERIOD
    assert figures["t_ready_us"] == pytest.approx(expected * 1e6, abs=2e-3)

    # power: 1.2 V x 2 mA + 0.9 V x 0.1 mA - 0.3 V x 0.1 mA
    assert figures["power_mw"] == pytest.approx(2.4 + 0.09 - 0.03, rel=1e-6)

    # resonators follow their equations exactly
    assert figures["res1_residual_pct"] < 0.01
    assert figures["res2_residual_pct"] < 0.01
    assert figures["vgcm_release_v"] == pytest.approx(0.3, abs=1e-9)
    assert figures["vgcm_ready_v"] == pytest.approx(0.3, abs=1e-9)


def test_carrier_swing_against_the_room(tmp_path):
    record = carrier_record(tmp_path)
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr

    # waveform peak over the run after reset, on a 450 mV room at 1.2 V
    after = record.time > (RESET_CYCLE + 1.75) * PERIOD
    peak = np.max(np.abs(record["v(xdut.o1p)"][after] - COMMON_MODE))
    assert figures["res1_peak_pct"] == pytest.approx(100 * peak / 0.45, rel=2e-3)
    assert 0 < figures["res1_swing_pct"] <= figures["res1_peak_pct"]


def test_carrier_peak_catches_a_spike(tmp_path):
    carrier_record(tmp_path)
    _, plain, _ = run_post(tmp_path)
    record = carrier_record(tmp_path, spike=0.3)
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr

    # the glitch sample alone sets the new peak
    glitch = abs(record["v(xdut.o1p)"][record.time.size // 2] - COMMON_MODE)
    assert 100 * glitch / 0.45 > plain["res1_peak_pct"] + 20
    assert figures["res1_peak_pct"] == pytest.approx(100 * glitch / 0.45, rel=1e-3)
    assert figures["res1_swing_pct"] == pytest.approx(plain["res1_swing_pct"], rel=1e-6)


def test_carrier_room_shrinks_at_low_supply(tmp_path):
    carrier_record(tmp_path)
    _, typical, _ = run_post(tmp_path)
    code, low, stderr = run_post(tmp_path, vdd=1.08)
    assert code == 0, stderr
    assert low["res1_peak_pct"] == pytest.approx(typical["res1_peak_pct"] * 0.45 / 0.33, rel=1e-3)


def test_common_mode_error_reads_a_known_step(tmp_path):
    carrier_record(tmp_path)
    _, plain, _ = run_post(tmp_path)
    assert plain["res1_cm_error_mv"] == pytest.approx(0.0, abs=1e-3)

    carrier_record(tmp_path, common_mode_shifts=[(READY_CYCLE + 50, 0.012)])
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    assert figures["res1_cm_error_mv"] == pytest.approx(12.0, abs=0.01)


def test_common_mode_error_takes_either_sign(tmp_path):
    carrier_record(tmp_path, common_mode_shifts=[(READY_CYCLE + 50, -0.012)])
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    assert figures["res1_cm_error_mv"] == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("shifts", [
    [(READY_CYCLE + 30, 0.008), (READY_CYCLE + 90, -0.015)],
    [(READY_CYCLE + 30, -0.015), (READY_CYCLE + 90, 0.008)],
])
def test_common_mode_error_keeps_the_worst(tmp_path, shifts):
    carrier_record(tmp_path, common_mode_shifts=shifts)
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    assert figures["res1_cm_error_mv"] == pytest.approx(15.0, abs=0.01)


def test_common_mode_error_starts_at_ready(tmp_path):
    carrier_record(tmp_path, common_mode_shifts=[(RESET_CYCLE + 2, 0.05), (READY_CYCLE - 1, 0.004)])
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    assert figures["res1_cm_error_mv"] == pytest.approx(4.0, abs=0.01)


def test_common_mode_error_fails_without_an_output(tmp_path):
    names = [name for name in NAMES if name != "v(xdut.o1n)"]
    carrier_record(tmp_path, names=names)
    code, figures, stderr = run_post(tmp_path)
    assert code != 0 and not figures
    assert "v(xdut.o1n)" in stderr


def test_carrier_fails_without_ready(tmp_path):
    carrier_record(tmp_path, ready_cycle=CYCLES + 10)
    code, figures, stderr = run_post(tmp_path)
    assert code != 0
    assert "ready" in stderr
    assert not figures


def test_carrier_fails_when_the_run_stops_early(tmp_path):
    carrier_record(tmp_path, cycles=READY_CYCLE + 100)
    code, figures, stderr = run_post(tmp_path)
    assert code != 0 and not figures
    assert "clock edges" in stderr


def test_carrier_fails_on_a_missing_record(tmp_path):
    code, figures, stderr = run_post(tmp_path)
    assert code != 0 and not figures
    assert "no record" in stderr


def test_carrier_fails_on_a_garbled_record(tmp_path):
    carrier_record(tmp_path)
    text = (tmp_path / "carrier.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 2)
    (tmp_path / "carrier.txt").write_text("\n".join(text) + "\n")
    code, figures, stderr = run_post(tmp_path)
    assert code != 0 and not figures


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
