# ------------------------------------------------------------------------------
# test_spectrum.py  known signals through decimation and SNDR
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import spectrum

CLOCK_HZ = 12.288e6
CYCLES = 4194304
HISTORY = 126
BIN_HZ = 192e3 / 65536
NYQUIST_HZ = CLOCK_HZ / 2

# Band and tone as defined: 20 Hz (first bin at or above it) to 24 kHz, tone on bin 341 and its two neighbours each side
BAND_BINS = np.arange(math.ceil(20 / BIN_HZ), int(24e3 / BIN_HZ) + 1)
TONE_FIVE = np.arange(339, 344)


def clock_rate(signal):
    """A signal periodic over the record, with its last HISTORY samples ahead of it."""
    return np.concatenate([signal[-HISTORY:], signal])


def tone(amplitude, tone_bin=341):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(CYCLES) / CYCLES)


def sines_on_bins(bins, amplitudes, phases):
    spectrum_bins = np.zeros(CYCLES // 2 + 1, dtype=complex)
    spectrum_bins[bins] = amplitudes * np.exp(1j * phases) * CYCLES / 2
    return np.fft.irfft(spectrum_bins, CYCLES)


def sinc3_taps():
    """Counts of a + b + c = j over a, b, c in 0..63, over 64^3."""
    ones = np.arange(64)
    total = ones[:, None, None] + ones[None, :, None] + ones[None, None, :]
    return np.bincount(total.ravel()) / 64 ** 3


# ---------------------------------------------------------------- decimator
def test_record_constants():
    assert spectrum.RECORD_CYCLES == CYCLES and spectrum.SAMPLES == 65536
    assert spectrum.HISTORY_CYCLES == HISTORY
    assert spectrum.TONE_BIN * spectrum.BIN_HZ == pytest.approx(999.0, abs=0.05)
    assert spectrum.band_bins() == (BAND_BINS[0], BAND_BINS[-1]) == (7, 8192)


def test_constant_passes_at_unit_gain():
    out = spectrum.decimate(np.full(64 * 8 + HISTORY, 0.3))
    assert out.shape == (8,)
    assert np.allclose(out, 0.3, atol=1e-15)


@pytest.mark.parametrize("start", [0, 1, 63, 64, 200, 317])
def test_step_response(start):
    count = 8
    bits = np.where(np.arange(64 * count + HISTORY) >= start, 1.0, -1.0)
    taps = sinc3_taps()
    expected = [2 * taps[max(0, start - 64 * k):].sum() - 1 for k in range(count)]
    assert np.allclose(spectrum.decimate(bits), expected, atol=1e-12)


def test_first_output_covers_the_history_only():
    # Output 0 takes inputs 0 to 189: its last input weighs 1/64^3, the one after it nothing
    count = 4
    last = np.zeros(64 * count + HISTORY)
    last[189] = 1.0
    after = np.zeros_like(last)
    after[190] = 1.0
    assert spectrum.decimate(last)[0] == pytest.approx(64.0 ** -3, rel=1e-12)
    assert spectrum.decimate(after)[0] == 0.0


def test_matches_the_full_convolution():
    inputs = np.random.default_rng(17).normal(size=64 * 500 + HISTORY)
    expected = np.convolve(inputs, sinc3_taps(), mode="valid")[::64]
    assert np.allclose(spectrum.decimate(inputs), expected, rtol=0, atol=1e-14)


def test_droop_at_the_band_edge():
    # sinc^3 at 24 kHz: (sin(pi/8) / (64 sin(pi 24 kHz / 12.288 MHz)))^3
    expected = 60 * math.log10(math.sin(math.pi / 8) / (64 * math.sin(math.pi * 24e3 / CLOCK_HZ)))
    assert expected == pytest.approx(-0.67, abs=0.005)
    assert 20 * math.log10(spectrum.droop(24e3)) == pytest.approx(expected, abs=1e-9)
    # the decimator's own gain on a 24 kHz sine
    out = spectrum.decimate(clock_rate(tone(1.0, tone_bin=8192)))
    phase = 2 * np.pi * 8192 * np.arange(65536) / 65536
    amplitude = 2 * abs(np.mean(out * np.exp(-1j * phase)))
    assert 20 * math.log10(amplitude) == pytest.approx(expected, abs=1e-3)


def test_droop_is_divided_out_of_the_spectrum():
    out = spectrum.decimate(clock_rate(tone(0.5, tone_bin=8000)))
    power = spectrum.power_spectrum(out)
    assert power[7999:8002].sum() / 1.5 == pytest.approx(0.125, rel=1e-4)


@pytest.mark.parametrize("length", [10, 64 * 8, 64 * 8 + HISTORY + 1, CYCLES])
def test_decimator_refuses_a_wrong_length(length):
    with pytest.raises(ValueError):
        spectrum.decimate(np.ones(length))


def test_decimator_refuses_a_non_finite_input():
    bits = np.ones(64 * 8 + HISTORY)
    bits[300] = np.inf
    with pytest.raises(ValueError):
        spectrum.decimate(bits)


# ---------------------------------------------------------------- SNDR on known signals
def test_clean_tone_reads_above_130_db():
    floor = 1e-9 * np.random.default_rng(11).normal(size=CYCLES)
    sndr, _ = spectrum.bitstream_sndr_db(clock_rate(tone(0.5) + floor))
    assert sndr > 130


@pytest.mark.parametrize("amplitude, sigma", [(0.5, 1e-3), (0.707, 1e-4), (0.1, 3e-5)])
def test_tone_with_known_white_noise(amplitude, sigma):
    noise = np.random.default_rng(5).normal(0, sigma, CYCLES)
    sndr, noise_dbfs = spectrum.bitstream_sndr_db(clock_rate(tone(amplitude) + noise))
    in_band = sigma ** 2 * (24e3 - 20) / NYQUIST_HZ
    assert sndr == pytest.approx(10 * math.log10(amplitude ** 2 / 2 / in_band), abs=0.2)
    assert noise_dbfs == pytest.approx(10 * math.log10(in_band / 0.5), abs=0.2)


def flicker_record(seed):
    frequency = BAND_BINS * BIN_HZ
    amplitudes = 1e-4 * (frequency / 1e3) ** -0.5
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, BAND_BINS.size)
    record = spectrum.decimate(clock_rate(tone(0.5) + sines_on_bins(BAND_BINS, amplitudes, phases)))
    return record, frequency, amplitudes


@pytest.mark.parametrize("seed", [3, 29])
def test_tone_beside_a_known_flicker_signal(seed):
    # Under a Hann window the sines of neighbouring bins beat, so one record
    # reads within about 0.5 dB of its true power, and how far depends on the
    # phases. The mean power of four copies shifted by a quarter record each
    # sees a flat sum of windows and is exact but for the band's edges.
    record, frequency, amplitudes = flicker_record(seed)
    outside_tone = ~np.isin(BAND_BINS, TONE_FIVE)
    true_noise = np.sum(amplitudes[outside_tone] ** 2 / 2)
    readings = [spectrum.sndr_db(np.roll(record, shift * 16384)) for shift in range(4)]
    noise = np.mean([10 ** (noise_dbfs / 10) * 0.5 for _, noise_dbfs in readings])
    tone_power = 10 ** ((readings[0][0] + readings[0][1]) / 10) * 0.5

    assert tone_power == pytest.approx(0.125, rel=1e-3)
    assert 10 * math.log10(noise / true_noise) == pytest.approx(0.0, abs=0.2)
    assert 10 * math.log10(tone_power / noise) == pytest.approx(10 * math.log10(0.125 / true_noise), abs=0.2)
    for _, noise_dbfs in readings:
        assert noise_dbfs == pytest.approx(10 * math.log10(true_noise / 0.5), abs=1.0)

    # The old band, from 1.5 kHz, holds about ln(24 / 1.5) / ln(24000 / 20)
    # of the 1/f power, so it reads about 4.1 dB low on this signal
    old_band = np.mean([spectrum.power_spectrum(np.roll(record, shift * 16384))[512:8193].sum() / 1.5
                        for shift in range(4)])
    assert 10 * math.log10(old_band / true_noise) == pytest.approx(-4.1, abs=0.1)


def test_amplitude_doubling_adds_six_decibels():
    noise = np.random.default_rng(7).normal(0, 1e-3, CYCLES)
    low, _ = spectrum.bitstream_sndr_db(clock_rate(tone(0.25) + noise))
    high, _ = spectrum.bitstream_sndr_db(clock_rate(tone(0.5) + noise))
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_tone_between_bins_leaks():
    record = 0.5 * np.sin(2 * np.pi * 341.33 * np.arange(65536) / 65536)
    sndr, _ = spectrum.sndr_db(record)
    assert sndr < 110


def test_coherent_tone_runs_through_the_history():
    signal = spectrum.coherent_tone(0.5)
    assert signal.size == CYCLES + HISTORY
    assert np.allclose(signal[:HISTORY], signal[-HISTORY:], atol=1e-12)
    assert np.allclose(signal[HISTORY:], tone(0.5), atol=1e-12)


@pytest.mark.parametrize("length", [10, 65535, 65537])
def test_record_of_the_wrong_length_fails(length):
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.ones(length))


def test_non_finite_record_fails():
    record = 0.5 * np.sin(2 * np.pi * 341 * np.arange(65536) / 65536)
    record[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(record)


def test_tone_outside_band_fails():
    record = 0.5 * np.sin(2 * np.pi * 4 * np.arange(65536) / 65536)
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, tone_bins=(2, 6))
