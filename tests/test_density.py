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
CLOCK_START = 2e-6


def waveform(bits, skew=0.0, clock_start=CLOCK_START):
    """bit_clk rises at the start of each bit; the bit settles 30 ns before that edge."""
    time, clock, data = [0.0], [0.0], [0.0]
    for index, bit in enumerate(bits):
        start = clock_start + PERIOD / 2 + index * PERIOD + skew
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
    sampled = density.sampled_bits(*density.read_waveforms(path), DVDD, CLOCK_START)
    assert list(sampled[:300]) == list(bits)
    value, error = density.density_error(sampled, 0.5, 32, 256)
    assert value == pytest.approx(0.75)
    assert error == pytest.approx(0.0)


def test_error_against_ideal_in_both_directions():
    bits = np.array([1, 0] * 150)
    assert density.density_error(bits, 0.0, 32, 256)[1] == pytest.approx(0.0)
    assert density.density_error(bits, 0.1, 32, 256)[1] == pytest.approx(0.05)
    assert density.density_error(bits, -0.1, 32, 256)[1] == pytest.approx(0.05)


def test_samples_on_rising_edge_only(tmp_path):
    # Data that changes half a period after the rising edge would read inverted at the falling edge
    bits = np.array([1, 0] * 150)
    time, clock, data = waveform(bits)
    moved = data.copy()
    for index, bit in enumerate(bits):
        edge = CLOCK_START + PERIOD / 2 + index * PERIOD
        moved[(time > edge + 10e-9) & (time < edge + PERIOD - 31e-9)] = (1 - bit) * DVDD
    path = write(tmp_path / "bits.txt", (time, clock, moved))
    sampled = density.sampled_bits(*density.read_waveforms(path), DVDD, CLOCK_START)
    assert list(sampled[:300]) == list(bits)


def test_edges_before_clock_start_are_ignored():
    time = np.array([0.0, 1e-6, 1.001e-6, 3e-6, 3.001e-6])
    clock = np.array([0.0, 0.0, 1.2, 0.0, 1.2])
    edges = density.rising_edges(time, clock, 0.6, CLOCK_START)
    assert len(edges) == 1 and edges[0] == pytest.approx(3.0005e-6)


def test_too_few_bits_fail():
    with pytest.raises(RuntimeError, match="bits"):
        density.density_error(np.ones(100, dtype=int), 0.0, 32, 256)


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


def test_window_is_read_as_the_deck_wrote_it():
    window = density.read_window(CASES / "window_late_clock.txt")
    assert window == {"clock_start": 3e-6, "first_bit": 32, "bit_count": 256}


def held_state(time, clock_start, values, common=1.5, moving=1.0):
    """Plus and minus sides of a differential state that moves with the bits, 30 ns before each edge.

    From each rising edge to the falling one the state reads moving, as an
    integrator does while it integrates, so a read at the edge itself is wrong.
    """
    plus, minus = [], []
    for moment in time:
        # half a nanosecond off the waveform's own points, so no point sits on a boundary
        index = int(np.floor((moment + 30.5e-9 - clock_start - PERIOD / 2) / PERIOD))
        level = values[index] if 0 <= index < len(values) else 0.0
        since_edge = (moment - clock_start - PERIOD / 2) % PERIOD
        if 0.25e-9 < since_edge < PERIOD / 2 + 0.25e-9:
            level = moving
        plus.append(common + level / 2)
        minus.append(common - level / 2)
    return np.array(plus), np.array(minus)


def test_run_folder_follows_a_later_clock_start(tmp_path):
    # The clock starts at 3 us here. Counting from 2 us would take twelve
    # extra edges of the start-up bits and read 0.5 in place of 0.75.
    bits = np.zeros(320, dtype=int)
    bits[32:32 + 192] = 1
    bits[:32] = 1
    bits[12:32] = 0
    # x1 alternates +-0.3 V in the window and x2 holds 0.2 V with a sign that
    # follows the bits; both are 1 V outside it, which a wrong window would count
    x1 = np.where(np.arange(320) % 2, 0.3, -0.3)
    x2 = np.where(bits, 0.2, -0.2)
    x1[:32], x2[:32] = 1.0, 1.0
    time, clock, data = waveform(bits, clock_start=3e-6)
    x1p, x1n = held_state(time, 3e-6, x1)
    x2p, x2n = held_state(time, 3e-6, x2, common=1.4)
    rows = np.column_stack([time, clock, data, x1p, x1n, x2p, x2n])
    (tmp_path / "waveforms.txt").write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                                                    for row in rows))
    (tmp_path / "window.txt").write_text((CASES / "window_late_clock.txt").read_text())
    figures, window = density.run_figures(tmp_path, 0.5, DVDD)
    assert window["clock_start"] == 3e-6
    assert figures["ones_counted"] == 192
    assert figures["density_error"] == pytest.approx(0.0)
    assert figures["x1_rms_v"] == pytest.approx(0.3, rel=1e-6)
    assert figures["x2_rms_v"] == pytest.approx(0.2, rel=1e-6)


def test_run_folder_with_three_columns_fails(tmp_path):
    write(tmp_path / "waveforms.txt", waveform(np.ones(300, dtype=int)))
    (tmp_path / "window.txt").write_text((CASES / "window_late_clock.txt").read_text())
    with pytest.raises(RuntimeError, match="expected 7 columns"):
        density.run_figures(tmp_path, 0.5, DVDD)


def test_window_rms_needs_the_whole_window():
    assert density.window_rms([3.0, -4.0, 4.0, -3.0], 1, 2) == pytest.approx(4.0)
    with pytest.raises(RuntimeError, match="only 4 samples"):
        density.window_rms([3.0, -4.0, 4.0, -3.0], 2, 3)


@pytest.mark.parametrize("case, message", [
    ("window_missing_count.txt", "no bit_count"),
    ("window_garbled.txt", "not a number"),
    ("window_unknown_key.txt", "not a window line"),
    ("window_fractional_bit.txt", "not a whole number"),
])
def test_bad_window_fails(case, message):
    with pytest.raises(RuntimeError, match=message):
        density.read_window(CASES / case)


def test_missing_window_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no window file"):
        density.read_window(tmp_path / "window.txt")
