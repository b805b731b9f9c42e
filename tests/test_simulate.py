# ------------------------------------------------------------------------------
# test_simulate.py  reading the model's bit record
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import simulate

CASES = Path(__file__).resolve().parent / "cases"
PATTERN = np.array([1 if k % 3 == 0 else 0 for k in range(130)])


def test_record_of_two_full_lines_and_a_short_one():
    bits = simulate.read_bits(CASES / "record_130_bits.txt", 130)
    assert bits.dtype == np.int64
    assert np.array_equal(bits, PATTERN)


@pytest.mark.parametrize("count", [129, 131, 128, 64, 0])
def test_wrong_count_fails(count):
    with pytest.raises(RuntimeError, match="expected"):
        simulate.read_bits(CASES / "record_130_bits.txt", count)


@pytest.mark.parametrize("name", ["record_short_line.txt", "record_garbled.txt"])
def test_misplaced_line_end_or_digit_fails(name):
    with pytest.raises(RuntimeError, match="digits of 0 or 1"):
        simulate.read_bits(CASES / name, 130)


def test_missing_last_line_end_fails():
    with pytest.raises(RuntimeError, match="expected"):
        simulate.read_bits(CASES / "record_no_end.txt", 130)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no bit record"):
        simulate.read_bits(tmp_path / "tone_bits.txt", 130)
