# ------------------------------------------------------------------------------
# test_density.py  bit sampling and density of ones from waveforms
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import density

CASES = Path(__file__).parent / "cases"
PERIOD = 81.38e-9
DVDD = 1.2


def waveform(bits, skew=0.0):
    """bit_clk rises at the start of each bit; the bit settles 30 ns before that edge."""
    time, clock, data = [0.0], [0.0], [0.0]
    for index, bit in enumerate(bits):
        start = density.CLOCK_START + PERIOD / 2 + index * PERIOD + skew
        for offset, level_clock, level_data in (
            (-31e-9, 0.0, None), (-30e-9, 0.0, bit), (0.0, 0.0, None),
            (0.5e-9, DVDD, None), (PERIOD / 2, DVDD, None), (PERIOD / 2 + 0.5e-9, 0.0, None),
        ):
            time.append(start + offset)
            clock.append(level_clock)
            data.append(data[-1] if level_data is None else level_data * DVDD)
    return np.array(time), np.array(clock), np.array(data)


def write(path, columns):
    rows = np.column_stack(columns)
    path.write_text("".join(f" {t:.12e} {c:.6e} {d:.6e}\n" for t, c, d in rows))
    return path


def test_counts_known_bits(tmp_path):
    bits = np.zeros(300, dtype=int)
    bits[32:32 + 192] = 1
    path = write(tmp_path / "bits.txt", waveform(bits))
    sampled = density.sampled_bits(*density.read_waveforms(path), DVDD)
    assert list(sampled[:300]) == list(bits)
    value, error = density.density_error(sampled, 0.5)
    assert value == pytest.approx(0.75)
    assert error == pytest.approx(0.0)


def test_error_against_ideal_in_both_directions():
    bits = np.array([1, 0] * 150)
    assert density.density_error(bits, 0.0)[1] == pytest.approx(0.0)
    assert density.density_error(bits, 0.1)[1] == pytest.approx(0.05)
    assert density.density_error(bits, -0.1)[1] == pytest.approx(0.05)


def test_samples_on_rising_edge_only(tmp_path):
    # Data that changes half a period after the rising edge would read inverted at the falling edge
    bits = np.array([1, 0] * 150)
    time, clock, data = waveform(bits)
    moved = data.copy()
    for index, bit in enumerate(bits):
        edge = density.CLOCK_START + PERIOD / 2 + index * PERIOD
        moved[(time > edge + 10e-9) & (time < edge + PERIOD - 31e-9)] = (1 - bit) * DVDD
    path = write(tmp_path / "bits.txt", (time, clock, moved))
    sampled = density.sampled_bits(*density.read_waveforms(path), DVDD)
    assert list(sampled[:300]) == list(bits)


def test_edges_before_clock_start_are_ignored():
    time = np.array([0.0, 1e-6, 1.001e-6, 3e-6, 3.001e-6])
    clock = np.array([0.0, 0.0, 1.2, 0.0, 1.2])
    edges = density.rising_edges(time, clock, 0.6, density.CLOCK_START)
    assert len(edges) == 1 and edges[0] == pytest.approx(3.0005e-6)


def test_too_few_bits_fail():
    with pytest.raises(RuntimeError, match="bits"):
        density.density_error(np.ones(100, dtype=int), 0.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no waveform file"):
        density.read_waveforms(tmp_path / "bits.txt")


def test_garbled_file_fails():
    with pytest.raises(RuntimeError, match="not a number"):
        density.read_waveforms(CASES / "bits_garbled.txt")


def test_short_row_fails():
    with pytest.raises(RuntimeError, match="columns"):
        density.read_waveforms(CASES / "bits_short_row.txt")


def test_empty_file_fails():
    with pytest.raises(RuntimeError, match="no waveform"):
        density.read_waveforms(CASES / "bits_empty.txt")


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_VIN"):
        density.environment_number("SIGNOFF_VIN")


def test_not_finite_value_fails():
    with pytest.raises(RuntimeError, match="not finite"):
        density.read_waveforms(CASES / "bits_not_finite.txt")
