"""Known-answer tests of the sampler post script on synthetic records."""

import math

import numpy as np
import pytest

import post_scripts
from sisbam import measure, sampler

VDD = 1.2
PERIOD = 62.5e-9
STEPS = 4
CYCLES = sampler.SETTLING_CYCLES + sampler.CYCLES + 1
CAPACITANCE = 1e-12
TONE = 0.3 * CAPACITANCE / CAPACITANCE   # 0.3 V differential on 1 pF, read on 1 pF


def cycle_values(cycles, bin_=17, harmonic_dbc=None, offset=0.0, phase=0.4):
    k = np.arange(cycles)
    angle = 2 * math.pi * bin_ * k / 64 + phase
    values = TONE * np.sin(angle) + 0.6 * np.where(k % 2, 1.0, -1.0) + offset
    if harmonic_dbc is not None:
        values += TONE * 10 ** (harmonic_dbc / 20) * np.sin(3 * angle + 0.7)
    return values


def write_record(path, cycles=CYCLES, hd3=(None, None), bin_=17, phi1_low=False, garbled=False):
    """A record like the bench's, 4 points a cycle, the meters stepping in phi2."""
    index = np.arange(cycles * STEPS)
    time = index * PERIOD / STEPS
    in_phi1 = (index % STEPS) == 1
    phi1 = np.where(in_phi1 & (not phi1_low), VDD, 0.0)
    columns = [time, phi1]
    for harmonic in hd3:
        steps = cycle_values(cycles, bin_, harmonic)
        meter = np.concatenate(([0.0], np.cumsum(steps)))[:-1]
        # each cycle's charge lands in its phi2, after the phi1 sample
        columns.append(np.repeat(meter, STEPS) + np.where(index % STEPS >= 2, np.repeat(steps, STEPS), 0))
    lines = ["time v(phi1) v(charge055) v(charge065)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    if garbled:
        lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    result, figures = post_scripts.run_post("sisbam.sampler", folder, VDD)
    return result.returncode, figures, result.stdout + result.stderr


def test_pure_tone_has_no_third_harmonic():
    print("pure tone, 64 cycles")
    assert sampler.hd3_dbc(cycle_values(64)) < -200


def test_planted_third_harmonic_is_read_back():
    for level in (-40.0, -78.0, -95.0):
        print(f"planted third harmonic at {level} dBc")
        assert sampler.hd3_dbc(cycle_values(64, harmonic_dbc=level)) == pytest.approx(level, abs=0.01)


def test_offset_and_alternating_bit_do_not_leak():
    values = cycle_values(64, harmonic_dbc=-80.0, offset=0.05)
    assert sampler.hd3_dbc(values) == pytest.approx(-80.0, abs=0.01)


def test_tone_off_bin_17_fails():
    with pytest.raises(measure.MeasurementError, match="bin 16"):
        sampler.hd3_dbc(cycle_values(64, bin_=16))


def test_wrong_cycle_count_fails():
    with pytest.raises(measure.MeasurementError, match="exactly 64"):
        sampler.hd3_dbc(cycle_values(63))


@pytest.mark.parametrize("levels,worst", [((-70.0, -85.0), -70.0), ((-85.0, -70.0), -70.0)])
def test_record_gives_the_worse_common_mode(tmp_path, levels, worst):
    print(f"record with {levels[0]} and {levels[1]} dBc")
    write_record(tmp_path / "sampler.txt", hd3=levels)
    code, figures, output = run_post(tmp_path)
    assert code == 0, output
    assert figures["hd3_dbc_cm055"] == pytest.approx(levels[0], abs=0.01)
    assert figures["hd3_dbc_cm065"] == pytest.approx(levels[1], abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(worst, abs=0.01)


def test_record_tone_reads_its_amplitude(tmp_path):
    write_record(tmp_path / "sampler.txt")
    code, _, output = run_post(tmp_path)
    assert code == 0, output
    assert "tone 300.000 mV" in output


def test_missing_record_fails(tmp_path):
    code, figures, output = run_post(tmp_path)
    assert code != 0
    assert "no record" in output
    assert "hd3_dbc" not in figures


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "sampler.txt", garbled=True)
    code, figures, output = run_post(tmp_path)
    assert code != 0
    assert "not numbers" in output
    assert not figures


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "sampler.txt", cycles=CYCLES - 1)
    code, figures, output = run_post(tmp_path)
    assert code != 0
    assert "68 samples, needs 69" in output
    assert not figures


def test_record_with_tone_at_another_bin_fails(tmp_path):
    write_record(tmp_path / "sampler.txt", bin_=19)
    code, figures, output = run_post(tmp_path)
    assert code != 0
    assert "bin 19, not at bin 17" in output
    assert not figures


def test_record_sampled_outside_phi1_fails(tmp_path):
    write_record(tmp_path / "sampler.txt", phi1_low=True)
    code, _, output = run_post(tmp_path)
    assert code != 0
    assert "phi1 is not high" in output
