#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_search.py  binary search of the gain trim code
# ------------------------------------------------------------------------------
"""Count model of the production gain trim.

A higher code adds reference capacitance, which lowers the gain and the chopped
count difference. The search keeps a bit while the difference still exceeds the
threshold, so the threshold sits half a step below the ideal 8192 counts.
"""

import argparse

CYCLES = 16384
IDEAL_DIFFERENCE = CYCLES // 2   # +0.5 Vref input, gain 1
HALF_STEP = 8
THRESHOLD = IDEAL_DIFFERENCE - HALF_STEP
BITS = 5
NOMINAL_CODE = 16
STEP = 0.0019                    # reference capacitance added per code, relative


def gain(code, untrimmed=1.0, step=STEP):
    """Gain Cin/Cref of a part whose gain at the nominal code is untrimmed."""
    return untrimmed / (1 + (code - NOMINAL_CODE) * step)


def difference(code, untrimmed=1.0, step=STEP):
    """Chopped count difference, chop low minus chop high, at +0.5 Vref."""
    return round(CYCLES * 0.5 * gain(code, untrimmed, step))


def search(measure, threshold=THRESHOLD, bits=BITS):
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if measure(trial) > threshold:
            code = trial
    return code


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--untrimmed", type=float, default=1.0, help="gain at code 16")
    options = parser.parse_args()
    code = search(lambda trial: difference(trial, options.untrimmed))
    error = (gain(code, options.untrimmed) - 1) * 100
    print(f"trim_code = {code}")
    print(f"gain_error_pct = {error:.4f}")


if __name__ == "__main__":
    main()
