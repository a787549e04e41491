"""Known-answer tests of the bitstream measurements."""

import math

import numpy as np
import pytest

from sisbam import measure


def carrier(count, amplitude, phase):
    n = np.arange(count)
    return amplitude * np.cos(0.5 * math.pi * n + phase)


# fs/4 I/Q amplitude

@pytest.mark.parametrize("amplitude, phase", [(0.5, 0.0), (0.25, 1.0), (0.7, -2.0)])
def test_iq_recovers_amplitude_and_phase(amplitude, phase):
    got, got_phase = measure.fs4_iq(carrier(128, amplitude, phase))
    assert got == pytest.approx(amplitude, rel=1e-9)
    assert got_phase == pytest.approx(phase, abs=1e-9)


def test_iq_phase_sign_follows_a_delay():
    # a one-sample delay of a fs/4 carrier is a phase of -pi/2
    _, early = measure.fs4_iq(carrier(128, 0.5, 0.0))
    _, late = measure.fs4_iq(carrier(129, 0.5, 0.0)[1:])
    assert late - early == pytest.approx(math.pi / 2, abs=1e-9)


def test_iq_rejects_dc_and_half_rate():
    n = np.arange(128)
    record = carrier(128, 0.5, 0.3) + 0.2 + 0.1 * np.cos(math.pi * n)
    got, _ = measure.fs4_iq(record)
    assert got == pytest.approx(0.5, rel=1e-9)


def test_iq_ignores_a_tone_two_bins_away():
    # the Hann window's first null lies two bins from fs/4
    n = np.arange(128)
    record = carrier(128, 0.5, 0.0) + 0.3 * np.cos(2 * math.pi * (32 + 2) * n / 128)
    got, _ = measure.fs4_iq(record)
    assert got == pytest.approx(0.5, rel=1e-9)


def test_amplitude_error_of_an_ideal_bitstream_is_small():
    # first-order fs/4 error feedback: v = x + (1 + z^-2) e
    count = 4096
    x = carrier(count, 0.5, 0.4)
    bits = np.zeros(count)
    error = np.zeros(count + 2)
    for k in range(count):
        wanted = x[k] + error[k]
        bits[k] = 1.0 if wanted >= 0 else 0.0
        error[k + 2] = (2 * bits[k] - 1) - wanted
    assert measure.amplitude_error_pct(bits, 64, 128, 0.5) < 3.0
    assert measure.amplitude_error_pct(bits, 64, 128, 0.25) > 90.0


def test_amplitude_error_counts_a_factor_of_two():
    bits = (carrier(256, 1.0, 0.25 * math.pi) > 0).astype(float)
    square, _ = measure.fs4_iq(2 * bits - 1)
    assert measure.amplitude_error_pct(bits, 0, 256, square) == pytest.approx(0.0, abs=1e-9)
    assert measure.amplitude_error_pct(bits, 0, 256, square / 2) == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("bad", [[], [0, 1, 2, 1] * 8, [0, 1, float("nan"), 1] * 8])
def test_amplitude_error_rejects_bad_bits(bad):
    with pytest.raises(measure.MeasurementError):
        measure.amplitude_error_pct(bad, 0, len(bad), 0.5)


def test_amplitude_error_rejects_a_short_record():
    with pytest.raises(measure.MeasurementError):
        measure.amplitude_error_pct([0, 1] * 50, 64, 128, 0.5)


def test_iq_rejects_partial_periods():
    with pytest.raises(measure.MeasurementError):
        measure.fs4_iq(np.ones(130))


# SNDR with coherent binning

def test_sndr_of_a_known_noise_floor():
    count = 8192
    n = np.arange(count)
    rng = np.random.default_rng(3)
    signal = 0.5 * np.cos(2 * math.pi * 2100 * n / count)
    noise = 1e-3 * rng.standard_normal(count)
    expected = 10 * math.log10(0.5 ** 2 / 2 / (1e-6 * 201 / (count / 2)))
    got = measure.sndr_db(signal + noise, 2100, 2048, 100)
    assert got == pytest.approx(expected, abs=0.6)


def test_sndr_counts_an_in_band_harmonic():
    count = 8192
    n = np.arange(count)
    clean = 0.5 * np.cos(2 * math.pi * 2060 * n / count)
    spur = 0.5e-3 * np.cos(2 * math.pi * 2090 * n / count)
    assert measure.sndr_db(clean + spur, 2060, 2048, 100) == pytest.approx(60.0, abs=0.01)
    # the same spur outside the band is not counted
    far = 0.5e-3 * np.cos(2 * math.pi * 2300 * n / count)
    assert measure.sndr_db(clean + far, 2060, 2048, 100) > 150


@pytest.mark.parametrize("signal_bin", [1900, 2300])
def test_sndr_rejects_a_tone_outside_the_band(signal_bin):
    record = np.cos(2 * math.pi * signal_bin * np.arange(4096) / 4096)
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db(record, signal_bin, 1024, 100)


def test_sndr_rejects_garbage():
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db(np.full(4096, np.nan), 1030, 1024, 100)
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db([], 1030, 1024, 100)


# worst of several figures

@pytest.mark.parametrize("values", [[1.5, 7.0, 3.0], [3.0, 7.0, 1.5]])
def test_worst_ceiling_picks_the_largest_in_either_order(values):
    assert measure.worst(values, "max") == 7.0


@pytest.mark.parametrize("values", [[41.0, 36.5, 52.0], [52.0, 36.5, 41.0]])
def test_worst_floor_picks_the_smallest_in_either_order(values):
    assert measure.worst(values, "min") == 36.5


def test_worst_rejects_missing_values_and_a_bad_sense():
    with pytest.raises(measure.MeasurementError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, float("nan")], "min")
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0], "largest")
