#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# density.py  density of ones from a modulator run
# ------------------------------------------------------------------------------
import os
import sys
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


def read_waveforms(path):
    """Columns time, bit_clk, bitstream as written by ngspice wrdata with wr_singlescale."""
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
        if len(values) != 3:
            raise RuntimeError(f"{path}:{number}: expected 3 columns, found {len(values)}")
        rows.append(values)
    if len(rows) < 2:
        raise RuntimeError(f"{path} holds no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RuntimeError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1], data[:, 2]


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


def density_error(bits, vin, first, count):
    if len(bits) < first + count:
        raise RuntimeError(f"only {len(bits)} bits, {first + count} needed")
    window = bits[first:first + count]
    density = window.mean()
    return density, abs(density - (1 + vin) / 2)


def environment_number(name):
    value = os.environ.get(name)
    if value is None:
        raise RuntimeError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise RuntimeError(f"{name} is not a number: {value!r}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vin = environment_number("SIGNOFF_VIN")
    dvdd = environment_number("SIGNOFF_DVDD")
    window = read_window(folder / "window.txt")
    time, bit_clk, bitstream = read_waveforms(folder / "bits.txt")
    bits = sampled_bits(time, bit_clk, bitstream, dvdd, window["clock_start"])
    density, error = density_error(bits, vin, window["first_bit"], window["bit_count"])
    print(f"ones_counted = {int(round(density * window['bit_count']))}")
    print(f"density_of_ones = {density:.6f}")
    print(f"density_error = {error:.6f}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"density.py: {error}", file=sys.stderr)
        sys.exit(1)
