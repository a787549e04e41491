"""Known-answer tests of the psrr reference: its deck and its post script."""

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

import post_scripts
from psrr_records import PERIOD, VDD, write_record
from sisbam import psrr, psrr_reference
from sisbam.measure import MeasurementError

# supply gains of the four cycles of the storage sequence: unequal, so the
# supply's growth depends on the tone's phase
GAINS = (0.0030, 0.0016, 0.0024, 0.0012)
INPUT_GAIN = 0.25
OMEGA = 2 * math.pi * 4e6

# supply run of write_record's layout: 4 reset cycles, 8 input cycles and
# 4 reset cycles, then 18 cycles
SUPPLY_FIRST = 16
SUPPLY_CYCLES = 18


def write_records(folder, gains=GAINS, lags=(0.0, psrr_reference.QUARTER_LAG_S),
                  input_gain=INPUT_GAIN):
    common = dict(input_gain=input_gain, supply_gain=gains, flip=False)
    write_record(folder / "psrr_tone0.txt", supply_lag=lags[0], **common)
    write_record(folder / "psrr_tone90.txt", supply_lag=lags[1], **common)
    write_record(folder / "psrr_off.txt", ripple=0.0, **common)


def run_post(folder):
    result, figures = post_scripts.run_post("sisbam.psrr_reference", folder, VDD)
    return result.returncode, figures, result.stdout + result.stderr


def supply_ratio(lag, gains=GAINS):
    """Growth a cycle over the supply's fs/4 amplitude, from the synthetic resonator alone."""
    k = np.arange(SUPPLY_FIRST, SUPPLY_FIRST + SUPPLY_CYCLES)
    instants = k * PERIOD + 0.5 * PERIOD - 1e-9
    supply = np.cos(OMEGA * (instants - lag) + 2.1)
    y = np.zeros(k.size)
    for i, cycle in enumerate(k):
        y[i] = (-y[i - 2] if i >= 2 else 0.0) + gains[cycle % 4] * supply[i]
    return abs(psrr.fs4_growth(y)[0]) / abs(psrr.fs4_phasor(supply))


def test_transfer_recovers_alpha_and_beta():
    alpha, beta = complex(2e-3, -1e-3), complex(-4e-4, 7e-4)
    supplies = [0.02 * cmath.exp(0.3j), 0.02 * cmath.exp(0.3j - 0.5j * math.pi)]
    growths = [alpha * s + beta * s.conjugate() for s in supplies]
    found = psrr_reference.transfer(supplies, growths)
    assert abs(found[0] - alpha) < 1e-12 and abs(found[1] - beta) < 1e-12


def test_tones_in_phase_give_no_transfer():
    with pytest.raises(MeasurementError, match="not apart in phase"):
        psrr_reference.transfer([0.02, 0.03], [1e-5, 2e-5])


def test_worst_lag_matches_a_search():
    alpha, beta = complex(2e-3, -1e-3), complex(-4e-4, 7e-4)
    reference = 0.02 * cmath.exp(1.1j)
    lags = np.linspace(0, 125e-9, 2501)
    turned = reference * np.exp(-1j * OMEGA * lags)
    growth = np.abs(alpha * turned + beta * np.conj(turned))
    found = psrr_reference.worst_lag_s(alpha, beta, reference)
    assert 0 <= found < 125e-9
    assert found == pytest.approx(lags[np.argmax(growth)], abs=0.1e-9)
    assert growth.max() / abs(reference) == pytest.approx(abs(alpha) + abs(beta), rel=1e-6)


def test_known_worst_rejection(tmp_path):
    write_records(tmp_path)
    code, figures, output = run_post(tmp_path)
    assert code == 0, output
    lags = np.linspace(0, 125e-9, 501)
    ratios = np.array([supply_ratio(lag) for lag in lags])
    input_ratio = INPUT_GAIN / 2
    assert figures["psrr_worst_db"] == pytest.approx(20 * math.log10(input_ratio / ratios.max()), abs=0.05)
    assert figures["psrr_best_db"] == pytest.approx(20 * math.log10(input_ratio / ratios.min()), abs=0.05)
    assert figures["psrr_tone0_db"] == pytest.approx(20 * math.log10(input_ratio / supply_ratio(0.0)), abs=0.05)
    assert figures["psrr_tone45_db"] == pytest.approx(
        20 * math.log10(input_ratio / supply_ratio(psrr_reference.QUARTER_LAG_S / 2)), abs=0.05)
    worst = lags[np.argmax(ratios)] * 1e9
    assert min(abs(figures["worst_lag_ns"] - worst), 125 - abs(figures["worst_lag_ns"] - worst)) < 1.0


def test_equal_gains_give_one_figure_at_every_phase(tmp_path):
    write_records(tmp_path, gains=(0.0025,) * 4)
    code, figures, output = run_post(tmp_path)
    assert code == 0, output
    assert figures["psrr_worst_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["psrr_tone0_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["psrr_tone90_db"] == pytest.approx(40.0, abs=0.05)


def test_tones_without_a_quarter_turn_fail(tmp_path):
    write_records(tmp_path, lags=(0.0, 125e-9))
    code, _, output = run_post(tmp_path)
    assert code != 0
    assert "not apart in phase" in output


def test_input_gain_outside_the_band_fails(tmp_path):
    # the input run grows twice as fast as a resonator with a1 = 0.25 can
    write_records(tmp_path, input_gain=2 * INPUT_GAIN)
    code, _, output = run_post(tmp_path)
    assert code != 0
    assert "outside" in output


def test_missing_record_fails(tmp_path):
    write_records(tmp_path)
    (tmp_path / "psrr_tone90.txt").unlink()
    code, _, output = run_post(tmp_path)
    assert code != 0
    assert "no record" in output


def test_deck_replaces_the_supply_tone_options_and_control():
    bench = Path(__file__).resolve().parents[1] / "benches" / "psrr.sp"
    deck = psrr_reference.reference_deck(bench.read_text())
    lines = deck.splitlines()
    assert psrr_reference.RIPPLE in lines and psrr_reference.FLIP in lines
    assert psrr_reference.OPTIONS in lines
    assert sum(line.startswith("wrdata ") for line in lines) == 3
    assert sum(line.startswith("tran ") for line in lines) == 3
    assert not any(line.startswith("Vflip") and "sin(" in line for line in lines)
    # the circuit is the bench's, line for line
    kept = [line for line in bench.read_text().splitlines()
            if line.split() and line.split()[0] in ("Xres1", "XMtrack2_np", "Xphases", "Vclk")]
    assert all(line in lines for line in kept) and len(kept) == 4


def test_deck_without_the_flip_source_fails():
    bench = Path(__file__).resolve().parents[1] / "benches" / "psrr.sp"
    text = "\n".join(line for line in bench.read_text().splitlines() if not line.startswith("Vflip"))
    with pytest.raises(MeasurementError, match="Vflip"):
        psrr_reference.reference_deck(text)
