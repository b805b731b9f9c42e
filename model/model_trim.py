#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_trim.py  gain error after trim over the untrimmed range
# ------------------------------------------------------------------------------
"""Command bench of the production trim at one corner.

Each part is the drawn first integrator, its capacitances read from the
extraction, with its input capacitor scaled so that the untrimmed gain moves
from -3 % to +3 % about the drawn one. trim_ctrl searches the code on the
model at +0.5 Vref, and the gain error is that of the part at the found code.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import simulate  # noqa: E402

UNTRIMMED_PCT = np.linspace(-3.0, 3.0, 13)
NOMINAL_CODE = 16


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    if not len(errors):
        raise ValueError("no trimmed parts")
    errors = np.asarray(errors, dtype=float)
    return float(errors[int(np.argmax(np.abs(errors)))])


def main():
    folder = model_bench.run_folder()
    seed = model_bench.base_seed()
    parameters = model_bench.corner_parameters(folder)
    values = simulate.read_parameters(parameters)
    trim = simulate.build("trim_loop_tb", simulate.TRIM_LOOP_BENCH, folder)

    drawn = simulate.part_gain(values, NOMINAL_CODE)
    lines = ["# untrimmed_pct code gain_error_pct, written by model/model_trim.py"]
    errors = []
    for index, untrimmed in enumerate(UNTRIMMED_PCT):
        scale = 1 + untrimmed / 100
        code = model_bench.trim_search(trim, parameters, folder, scale, seed=100 * seed + index)
        error = (simulate.part_gain(values, code, scale) - 1) * 100
        errors.append(error)
        lines.append(f"{untrimmed:+.2f} {code:2d} {error:+.4f}")
    (folder / "trim_parts.txt").write_text("\n".join(lines) + "\n")

    print(f"ratio_code16 = {1 / drawn:.5f}")
    print(f"untrimmed_gain_code16 = {drawn:.5f}")
    print(f"parts_trimmed = {len(errors)}")
    print(f"gain_error_low_end_pct = {errors[0]:+.4f}")
    print(f"gain_error_high_end_pct = {errors[-1]:+.4f}")
    print(f"gain_error_pct = {abs(worst_error(errors)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"model_trim.py: {error}", file=sys.stderr)
        sys.exit(1)
