# ------------------------------------------------------------------------------
# test_trim_search.py  count model of the gain trim search
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import trim_search as trim


def test_exact_part_returns_nominal_code():
    assert trim.search(lambda code: trim.difference(code)) == trim.NOMINAL_CODE


def test_threshold_above_ideal_stops_one_code_low():
    # Keeping a bit above 8192 + 8 leaves an exact part at code 15, +0.19 %
    code = trim.search(lambda code: trim.difference(code), threshold=trim.IDEAL_DIFFERENCE + trim.HALF_STEP)
    assert code == 15
    assert (trim.gain(code) - 1) * 100 == pytest.approx(0.19, abs=0.01)


def test_higher_code_lowers_the_difference():
    counts = [trim.difference(code) for code in range(32)]
    assert all(later < earlier for earlier, later in zip(counts, counts[1:]))
    assert counts[15] - counts[16] == pytest.approx(16, abs=1)


@pytest.mark.parametrize("untrimmed", np.linspace(0.972, 1.028, 57))
def test_residual_within_half_step_over_the_range(untrimmed):
    code = trim.search(lambda trial: trim.difference(trial, untrimmed))
    residual = abs(trim.gain(code, untrimmed) - 1)
    assert residual <= trim.STEP / 2 + 1.5 / trim.IDEAL_DIFFERENCE


@pytest.mark.parametrize("untrimmed, expected", [(1.0, 16), (1.0019, 17), (0.9981, 15), (1.0304, 31), (0.97, 0)])
def test_search_in_both_directions(untrimmed, expected):
    assert trim.search(lambda trial: trim.difference(trial, untrimmed)) == expected
