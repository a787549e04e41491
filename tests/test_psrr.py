"""Known-answer tests of the supply-rejection post script on synthetic records."""

import math

import numpy as np
import pytest

import post_scripts
from psrr_records import VDD, write_record
from sisbam import psrr


def run_post(folder):
    result, figures = post_scripts.run_post("sisbam.psrr", folder, VDD)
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
