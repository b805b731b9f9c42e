# ------------------------------------------------------------------------------
# spectrum.py  sinc^3 decimation and in-band SNDR of a coherent tone
# ------------------------------------------------------------------------------
"""SNDR of a bitstream decimated by 64 to 192 kHz, for a tone placed exactly on a bin.

The tone must be coherent: a tone between bins leaks through any window and
sets a floor near 90 dB on a perfect loop.
"""

import math

import numpy as np

CLOCK_HZ = 12.288e6
DECIMATION = 64
ORDER = 3
SAMPLES = 65536
RECORD_CYCLES = SAMPLES * DECIMATION
OUTPUT_RATE_HZ = CLOCK_HZ / DECIMATION
BIN_HZ = OUTPUT_RATE_HZ / SAMPLES
FILTER_TAPS = ORDER * (DECIMATION - 1) + 1
HISTORY_CYCLES = FILTER_TAPS - DECIMATION

TONE_BIN = 341
TONE_BINS = (339, 343)
BAND_HZ = (20.0, 24e3)

# Hann noise bandwidth in bins, and the power of a full-scale sine
HANN_BINS = 1.5
FULL_SCALE_POWER = 0.5


# ---------------------------------------------------------------- decimation
def decimate(bits):
    """sinc^3 by 64 with unit DC gain, every output over a full filter history.

    Output k averages inputs 64k to 64k + 189, so n outputs take exactly
    64 n + 126 inputs, and the first 126 come ahead of the record.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < FILTER_TAPS or (bits.size - HISTORY_CYCLES) % DECIMATION:
        raise ValueError(f"decimation needs 64 n + {HISTORY_CYCLES} samples in one dimension, not {bits.shape}")
    if not np.all(np.isfinite(bits)):
        raise ValueError("decimator input holds a value that is not finite")

    # Polyphase form: rows of 64 inputs, each output from three rows in turn
    padding = ORDER * DECIMATION - FILTER_TAPS
    rows = np.concatenate([bits, np.zeros(padding)]).reshape(-1, DECIMATION)
    taps = np.concatenate([sinc_taps(), np.zeros(padding)]).reshape(ORDER, DECIMATION)
    count = rows.shape[0] - ORDER + 1
    return sum((rows[phase:phase + count] * taps[phase]).sum(axis=1) for phase in range(ORDER))


def sinc_taps():
    """Impulse response of the decimator, three boxes of 64 over 64^3."""
    taps = np.ones(1)
    for _ in range(ORDER):
        taps = np.convolve(taps, np.ones(DECIMATION))
    return taps / DECIMATION ** ORDER


def droop(frequency):
    """Magnitude of the sinc^3 decimator at frequency in Hz."""
    phase = np.pi * np.asarray(frequency, dtype=float) / CLOCK_HZ
    with np.errstate(invalid="ignore", divide="ignore"):
        ratio = np.sin(DECIMATION * phase) / (DECIMATION * np.sin(phase))
    return np.where(phase == 0, 1.0, ratio) ** ORDER


# ---------------------------------------------------------------- spectrum
def band_bins(band=BAND_HZ):
    """First and last bin of a band: the first at or above its low edge, the last at or below its high edge."""
    low, high = band
    first = math.ceil(low / BIN_HZ - 1e-9)
    last = math.floor(high / BIN_HZ + 1e-9)
    if not 0 < first < last < SAMPLES // 2:
        raise ValueError(f"band {band} Hz holds no bins of the record")
    return first, last


def power_spectrum(record):
    """One-sided Hann power of a decimated record with the droop divided out; a full-scale sine reads 0.5."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size != SAMPLES:
        raise ValueError(f"spectrum needs a decimated record of {SAMPLES} samples, not {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError("spectrum input holds a value that is not finite")
    # Periodic Hann, so a coherent tone falls on exactly three bins
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(SAMPLES) / SAMPLES)
    spectrum = np.abs(np.fft.rfft(record * window)) ** 2
    spectrum /= droop(np.arange(spectrum.size) * BIN_HZ) ** 2
    return 2.0 * spectrum / np.sum(window) ** 2


def sndr_db(record, tone_bins=TONE_BINS, band=BAND_HZ):
    """In-band signal to noise and distortion ratio in dB, and the in-band noise in dBFS."""
    power = power_spectrum(record)
    first, last = band_bins(band)
    if not first <= tone_bins[0] <= tone_bins[1] <= last:
        raise ValueError(f"tone bins {tone_bins} lie outside the band's bins {first} to {last}")
    tone = np.sum(power[tone_bins[0]:tone_bins[1] + 1])
    noise = np.sum(power[first:tone_bins[0]]) + np.sum(power[tone_bins[1] + 1:last + 1])
    if tone <= 0 or noise <= 0:
        raise ValueError("spectrum has no tone or no noise in band")
    # Hann window scales summed tone and summed noise alike by its noise bandwidth
    noise_dbfs = 10 * np.log10(noise / HANN_BINS / FULL_SCALE_POWER)
    return 10 * np.log10(tone / noise), noise_dbfs


def bitstream_sndr_db(bits):
    """SNDR and noise of a bitstream of RECORD_CYCLES bits with HISTORY_CYCLES ahead of it."""
    return sndr_db(decimate(bits))


def coherent_tone(amplitude, cycles=RECORD_CYCLES, tone_bin=TONE_BIN, history=HISTORY_CYCLES):
    """A tone at the clock rate, periodic over cycles, from -history to cycles - 1."""
    n = np.arange(-history, cycles)
    return amplitude * np.sin(2 * np.pi * tone_bin * (n % cycles) / cycles)
