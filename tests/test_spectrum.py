# ------------------------------------------------------------------------------
# test_spectrum.py  known tones through the SNDR measurement
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import spectrum


def test_clean_tone_reads_above_130_db():
    tone = spectrum.coherent_tone(0.5)
    floor = 1e-9 * np.random.default_rng(11).normal(size=tone.size)
    sndr, _ = spectrum.sndr_db(tone + floor, 256)
    assert sndr > 130


@pytest.mark.parametrize("amplitude, sigma", [(0.5, 1e-3), (0.707, 1e-4), (0.1, 3e-5)])
def test_tone_with_known_white_noise(amplitude, sigma):
    tone = spectrum.coherent_tone(amplitude)
    noise = np.random.default_rng(5).normal(0, sigma, tone.size)
    sndr, noise_dbfs = spectrum.sndr_db(tone + noise, 256)
    edge = spectrum.band_edge(tone.size, 256)
    bins = edge - 2 - (spectrum.TONE_BINS[1] - spectrum.TONE_BINS[0] + 1)
    in_band = sigma ** 2 * bins / (tone.size / 2)
    expected = 10 * np.log10((amplitude ** 2 / 2) / in_band)
    assert sndr == pytest.approx(expected, abs=0.2)
    assert noise_dbfs == pytest.approx(10 * np.log10(in_band / 0.5), abs=0.2)


def test_amplitude_doubling_adds_six_decibels():
    noise = np.random.default_rng(7).normal(0, 1e-3, spectrum.SAMPLES)
    low, _ = spectrum.sndr_db(spectrum.coherent_tone(0.25) + noise, 256)
    high, _ = spectrum.sndr_db(spectrum.coherent_tone(0.5) + noise, 256)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_tone_between_bins_leaks():
    samples = np.arange(spectrum.SAMPLES)
    tone = 0.5 * np.sin(2 * np.pi * 5.33 * samples / spectrum.SAMPLES)
    sndr, _ = spectrum.sndr_db(tone, 256)
    assert sndr < 110


def test_short_record_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.ones(10), 256)


def test_non_finite_record_fails():
    tone = spectrum.coherent_tone(0.5)
    tone[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone, 256)


def test_tone_outside_band_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(spectrum.coherent_tone(0.5, samples=1024), 256)
