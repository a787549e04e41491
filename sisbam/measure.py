"""Bitstream and waveform measurements."""

import math

import numpy as np


class MeasurementError(ValueError):
    """Raised on an input that cannot give a figure."""


def _samples(values, least):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1:
        raise MeasurementError(f"expected a 1-D record, got shape {data.shape}")
    if data.size < least:
        raise MeasurementError(f"record holds {data.size} samples, needs {least}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError("record holds a NaN or infinite sample")
    return data


def bits_to_levels(bits):
    """Map a 0/1 bitstream to -1/+1."""
    data = _samples(bits, 1)
    if not np.all((data == 0) | (data == 1)):
        raise MeasurementError("bitstream holds a value other than 0 or 1")
    return 2.0 * data - 1.0


def fs4_iq(samples):
    """Hann-windowed I/Q demodulation at fs/4.

    Returns (amplitude, phase_rad) of the fs/4 component, with the phase of
    a cosine that starts at the first sample: x[n] = A cos(pi n / 2 + phase).
    """
    data = _samples(samples, 8)
    if data.size % 4:
        raise MeasurementError(f"record of {data.size} samples is not whole fs/4 periods")
    n = np.arange(data.size)
    window = np.hanning(data.size + 1)[:-1]

    # demodulate with the periodic window
    in_phase = np.sum(window * data * np.cos(0.5 * math.pi * n))
    quadrature = -np.sum(window * data * np.sin(0.5 * math.pi * n))
    gain = 0.5 * np.sum(window)
    amplitude = math.hypot(in_phase, quadrature) / gain
    return amplitude, math.atan2(quadrature, in_phase)


def amplitude_error_pct(bits, start, count, applied):
    """Carrier amplitude error of a bitstream against the applied amplitude.

    bits are 0/1 decisions, one per clock cycle; applied is the carrier's
    differential peak in full-scale units.
    """
    if applied <= 0:
        raise MeasurementError(f"applied amplitude must be positive, got {applied}")
    levels = bits_to_levels(bits)
    if start < 0 or start + count > levels.size:
        raise MeasurementError(
            f"window {start}..{start + count} lies outside {levels.size} bits")
    amplitude, _ = fs4_iq(levels[start:start + count])
    return 100.0 * abs(amplitude / applied - 1.0)


def band_bins(total, center_bin, half_width_bins):
    lo = center_bin - half_width_bins
    hi = center_bin + half_width_bins
    if lo < 1 or hi >= total // 2:
        raise MeasurementError(f"band {lo}..{hi} lies outside 1..{total // 2 - 1}")
    return lo, hi


def sndr_db(samples, signal_bin, center_bin, half_width_bins):
    """SNDR of a coherently binned tone.

    A periodic Hann window keeps the record's ends from leaking a flat floor
    into the band. The coherent tone then fills exactly signal_bin +/- 1,
    which is counted as signal; the rest of center_bin +/- half_width_bins
    is noise and distortion.
    """
    data = _samples(samples, 16)
    lo, hi = band_bins(data.size, center_bin, half_width_bins)
    if not lo + 1 <= signal_bin <= hi - 1:
        raise MeasurementError(f"signal bin {signal_bin} lies outside band {lo}..{hi}")
    window = np.hanning(data.size + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(window * (data - np.mean(data)))) ** 2
    band = spectrum[lo:hi + 1]
    signal = np.sum(spectrum[signal_bin - 1:signal_bin + 2])
    noise = np.sum(band) - signal
    if signal <= 0:
        raise MeasurementError("no power at the signal bin")
    if noise <= 0:
        return math.inf
    return 10.0 * math.log10(signal / noise)


def worst(values, sense):
    """The worst of several figures: sense 'max' for a ceiling, 'min' for a floor."""
    data = _samples(values, 1)
    if sense == "max":
        return float(np.max(data))
    if sense == "min":
        return float(np.min(data))
    raise MeasurementError(f"sense must be 'max' or 'min', got {sense!r}")
