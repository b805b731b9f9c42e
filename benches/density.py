# ------------------------------------------------------------------------------
# density.py  density of ones and state rms of a modulator run
# ------------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

WINDOW_KEYS = ("clock_start", "first_bit", "bit_count")


def read_window(path):
    """Clock start in seconds, first counted bit and bit count, as the deck wrote them."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no window file {path}")
    window = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in WINDOW_KEYS:
            raise RuntimeError(f"{path}:{number}: not a window line: {line.strip()!r}")
        if words[0] in window:
            raise RuntimeError(f"{path}:{number}: {words[0]} given twice")
        try:
            value = float(words[1])
        except ValueError:
            raise RuntimeError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not np.isfinite(value) or value < 0:
            raise RuntimeError(f"{path}:{number}: {words[0]} out of range: {words[1]}")
        window[words[0]] = value
    missing = [key for key in WINDOW_KEYS if key not in window]
    if missing:
        raise RuntimeError(f"{path}: no {', '.join(missing)}")
    for key in ("first_bit", "bit_count"):
        if window[key] != int(window[key]):
            raise RuntimeError(f"{path}: {key} is not a whole number: {window[key]}")
        window[key] = int(window[key])
    if window["bit_count"] == 0:
        raise RuntimeError(f"{path}: bit_count is 0")
    return window


def read_waveforms(path, columns=3):
    """Columns time, bit_clk, bitstream and any more, as written by ngspice wrdata with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1:
                continue
            raise RuntimeError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != columns:
            raise RuntimeError(f"{path}:{number}: expected {columns} columns, found {len(values)}")
        rows.append(values)
    if len(rows) < 2:
        raise RuntimeError(f"{path} holds no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RuntimeError(f"{path}: time does not increase")
    return tuple(data[:, column] for column in range(columns))


def rising_edges(time, signal, threshold, after):
    """Interpolated times at which signal rises through threshold, after a given time."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    return edges[edges > after]


def sampled_bits(time, bit_clk, bitstream, dvdd, clock_start):
    edges = rising_edges(time, bit_clk, dvdd / 2, clock_start)
    levels = np.interp(edges, time, bitstream)
    return (levels > dvdd / 2).astype(int)


def sampled_difference(time, bit_clk, plus, minus, dvdd, clock_start):
    """A differential state a quarter period before each bit's edge, one value a bit.

    The rising edge of bit_clk comes with the start of phase 2, when both
    integrators begin to move, so the state is read late in phase 1 where
    it holds the last phase 2's result.
    """
    edges = rising_edges(time, bit_clk, dvdd / 2, clock_start)
    if len(edges) < 2:
        raise RuntimeError("fewer than two bit_clk edges")
    moments = edges - np.median(np.diff(edges)) / 4
    return np.interp(moments, time, plus) - np.interp(moments, time, minus)


def density_error(bits, vin, first, count):
    if len(bits) < first + count:
        raise RuntimeError(f"only {len(bits)} bits, {first + count} needed")
    window = bits[first:first + count]
    density = window.mean()
    return density, abs(density - (1 + vin) / 2)


def window_rms(values, first, count):
    if len(values) < first + count:
        raise RuntimeError(f"only {len(values)} samples, {first + count} needed")
    window = np.asarray(values[first:first + count], dtype=float)
    return float(np.sqrt(np.mean(window ** 2)))


# ---------------------------------------------------------------- modulator run folder
# waveforms.txt holds time, bit_clk, bitstream, x1p, x1n, x2p and x2n.
RUN_COLUMNS = 7


def run_figures(folder, vin, dvdd):
    """Counted density and state rms of a modulator deck's run folder, and its window."""
    folder = Path(folder)
    window = read_window(folder / "window.txt")
    time, bit_clk, bitstream, x1p, x1n, x2p, x2n = read_waveforms(folder / "waveforms.txt", RUN_COLUMNS)
    start, first, count = window["clock_start"], window["first_bit"], window["bit_count"]
    bits = sampled_bits(time, bit_clk, bitstream, dvdd, start)
    density, error = density_error(bits, vin, first, count)
    x1 = sampled_difference(time, bit_clk, x1p, x1n, dvdd, start)
    x2 = sampled_difference(time, bit_clk, x2p, x2n, dvdd, start)
    figures = {
        "ones_counted": int(round(density * count)),
        "density_of_ones": density,
        "density_error": error,
        "x1_rms_v": window_rms(x1, first, count),
        "x2_rms_v": window_rms(x2, first, count),
    }
    return figures, window


def environment_number(name):
    value = os.environ.get(name)
    if value is None:
        raise RuntimeError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise RuntimeError(f"{name} is not a number: {value!r}") from None
