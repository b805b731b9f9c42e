# ------------------------------------------------------------------------------
# spectrum.py  in-band SNDR of a coherent tone by Hann FFT
# ------------------------------------------------------------------------------
"""SNDR of a bitstream or sampled signal, for a tone placed exactly on an FFT bin.

The tone must be coherent: a tone between bins leaks through any window and
sets a floor near 90 dB on a perfect loop.
"""

import numpy as np

SAMPLES = 65536
TONE_BIN = 5
DC_BINS = (0, 2)
TONE_BINS = (3, 7)


def band_edge(samples, osr):
    return samples // (2 * osr)


def power_spectrum(signal):
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 64:
        raise ValueError("spectrum needs a one-dimensional record of at least 64 samples")
    if not np.all(np.isfinite(signal)):
        raise ValueError("spectrum input holds a value that is not finite")
    # Periodic Hann, so a coherent tone falls on exactly three bins
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(signal.size) / signal.size)
    spectrum = np.abs(np.fft.rfft(signal * window)) ** 2
    # One-sided power, normalised so a full-scale sine of amplitude 1 reads 0.5.
    return 2.0 * spectrum / (np.sum(window) ** 2)


def sndr_db(signal, osr, tone_bins=TONE_BINS, dc_bins=DC_BINS):
    """In-band signal to noise and distortion ratio in dB, and the noise in dBFS."""
    power = power_spectrum(signal)
    edge = band_edge(len(signal), osr)
    if tone_bins[1] >= edge:
        raise ValueError(f"tone bins {tone_bins} lie outside the band of {edge} bins")
    tone = np.sum(power[tone_bins[0]:tone_bins[1] + 1])
    noise = np.sum(power[dc_bins[1] + 1:tone_bins[0]]) + np.sum(power[tone_bins[1] + 1:edge + 1])
    if tone <= 0 or noise <= 0:
        raise ValueError("spectrum has no tone or no noise in band")
    # Hann window scales summed tone and summed noise alike by its 1.5 bins of noise bandwidth
    noise_dbfs = 10 * np.log10(noise / 1.5 / 0.5)
    return 10 * np.log10(tone / noise), noise_dbfs


def coherent_tone(amplitude, samples=SAMPLES, tone_bin=TONE_BIN):
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / samples)
