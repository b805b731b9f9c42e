#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# density.py  density of ones from a modulator run
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

CLOCK_START = 2e-6
FIRST_BIT = 32
BIT_COUNT = 256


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


def sampled_bits(time, bit_clk, bitstream, dvdd, clock_start=CLOCK_START):
    edges = rising_edges(time, bit_clk, dvdd / 2, clock_start)
    levels = np.interp(edges, time, bitstream)
    return (levels > dvdd / 2).astype(int)


def density_error(bits, vin, first=FIRST_BIT, count=BIT_COUNT):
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
    time, bit_clk, bitstream = read_waveforms(folder / "bits.txt")
    bits = sampled_bits(time, bit_clk, bitstream, dvdd)
    density, error = density_error(bits, vin)
    print(f"ones_counted = {int(round(density * BIT_COUNT))}")
    print(f"density_of_ones = {density:.6f}")
    print(f"density_error = {error:.6f}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"density.py: {error}", file=sys.stderr)
        sys.exit(1)
