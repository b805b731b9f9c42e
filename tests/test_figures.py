# ------------------------------------------------------------------------------
# test_figures.py  peak SNDR, dynamic range and stable input
# ------------------------------------------------------------------------------
import pytest

import figures


def test_sweep_levels():
    assert figures.amplitude_sweep() == [-80.0, -60.0, -40.0, -6.0, -5.0, -4.0, -3.0, -2.0, -1.0]


@pytest.mark.parametrize("order", [1, -1])
def test_peak_in_both_orders(order):
    levels = [-20.0, -6.0, -3.0, -1.0][::order]
    sndrs = [70.0, 88.5, 91.0, 40.0][::order]
    assert figures.peak_sndr(levels, sndrs) == (91.0, -3.0)


def test_dynamic_range_of_a_known_line():
    # SNDR = level + 96 on the small-signal points: the line crosses 0 dB at -96 dBFS
    levels = [-80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -3.0]
    sndrs = [16.0, 26.0, 36.0, 46.0, 56.0, 60.0, 20.0]
    assert figures.dynamic_range(levels, sndrs) == pytest.approx(96.0)


def test_dynamic_range_needs_small_signal_points():
    with pytest.raises(ValueError):
        figures.dynamic_range([-30.0, -20.0], [60.0, 70.0])


def test_garbled_sweep_fails():
    with pytest.raises(ValueError):
        figures.peak_sndr([-20.0, -10.0], [float("nan"), 60.0])
    with pytest.raises(ValueError):
        figures.peak_sndr([-20.0], [60.0, 70.0])


def test_hole_below_the_limit_is_not_hidden():
    # fails from 0.63 to 0.66 and passes again above: the figure is 0.62, never 0.73
    steps = figures.stable_steps()
    passes = [not (0.63 <= step <= 0.66) and step <= 0.73 for step in steps]
    assert figures.last_pass_before_failure(steps, passes) == pytest.approx(0.62)


def test_worse_sign_stands():
    steps = figures.stable_steps()
    positive = (steps, [step <= 0.81 for step in steps])
    negative = ([-step for step in steps], [step <= 0.74 for step in steps])
    assert figures.max_stable_input(positive, negative) == pytest.approx(0.74)
    assert figures.max_stable_input(negative, positive) == pytest.approx(0.74)


def test_no_failure_and_first_failure():
    steps = figures.stable_steps()
    assert figures.last_pass_before_failure(steps, [True] * len(steps)) == pytest.approx(0.9)
    assert figures.last_pass_before_failure(steps, [False] + [True] * (len(steps) - 1)) == 0.0


def test_steps_must_move_outward():
    with pytest.raises(ValueError):
        figures.last_pass_before_failure([0.02, 0.01], [True, True])
    with pytest.raises(ValueError):
        figures.last_pass_before_failure([0.01], [True, False])


def test_step_verdict():
    # 0.5 Vref wants a density of 0.75
    assert figures.stable_step_passes(49152, 65536, 0, 0.5)
    assert not figures.stable_step_passes(49152 + 700, 65536, 0, 0.5)
    assert not figures.stable_step_passes(49152, 65536, 1, 0.5)
    assert not figures.stable_step_passes(16384, 65536, 0, 0.5)
    with pytest.raises(ValueError):
        figures.stable_step_passes(70000, 65536, 0, 0.5)


# ---------------------------------------------------------------- stable input under offsets
def _walks(last_positive, last_negative):
    steps = figures.stable_steps()
    return ((steps, [step <= last_positive for step in steps]),
            ([-step for step in steps], [step <= last_negative for step in steps]))


def test_worst_offset_combination_in_both_orders():
    first = {"comparator_plus_ota1_plus": _walks(0.84, 0.80), "comparator_minus_ota1_plus": _walks(0.77, 0.83)}
    second = dict(reversed(list(first.items())))
    assert figures.worst_offset_combination(first) == (pytest.approx(0.77), "comparator_minus_ota1_plus")
    assert figures.worst_offset_combination(second) == (pytest.approx(0.77), "comparator_minus_ota1_plus")


def test_worst_offset_combination_needs_a_walk():
    with pytest.raises(ValueError):
        figures.worst_offset_combination({})


# ---------------------------------------------------------------- overload recovery
# 1101 repeated reads exactly 0.75 in any 256-bit window. A window that begins
# with m extra ones holds m + ones(1101 over 256 - m bits): 194 of 256 for
# m = 9 (0.0078 high) and 195 for m = 10 (0.0117 high), so after a run of ones
# ending at cycle E (a multiple of 4) the first tracking window starts at
# E - 9.
def _pattern(length, word=(1, 1, 0, 1)):
    return [word[index % 4] for index in range(length)]


def test_recovery_after_a_run_of_ones():
    bits = [1] * 100 + _pattern(1024)
    assert figures.overload_recovery(bits, 0.75) == 91


def test_recovery_after_a_run_of_zeros():
    bits = [0] * 100 + _pattern(1024, (0, 0, 1, 0))
    assert figures.overload_recovery(bits, 0.25) == 91


def test_recovery_of_a_settled_loop_is_zero():
    assert figures.overload_recovery(_pattern(1024), 0.75) == 0


@pytest.mark.parametrize("first, second, expected", [(48, 20, 811), (20, 48, 839)])
def test_last_disturbance_stands_in_both_orders(first, second, expected):
    bits = _pattern(2048)
    bits[200:200 + first] = [1] * first
    bits[800:800 + second] = [1] * second
    assert figures.overload_recovery(bits, 0.75) == expected


def test_no_recovery_reads_the_whole_record():
    assert figures.overload_recovery([1] * 1024, 0.75) == 1024 - 256 + 1


def test_garbled_overload_record_fails():
    with pytest.raises(ValueError):
        figures.overload_recovery(_pattern(1023) + [2], 0.75)
    with pytest.raises(ValueError):
        figures.overload_recovery([0.0, 1.0] * 512, 0.5)
    with pytest.raises(ValueError):
        figures.overload_recovery(_pattern(255), 0.75)
    with pytest.raises(ValueError):
        figures.overload_recovery(_pattern(1024), 1.5)
    with pytest.raises(ValueError):
        figures.overload_recovery([], 0.75)


# ---------------------------------------------------------------- largest sine
def test_largest_unclipped_level_stops_at_the_first_clip():
    levels = figures.amplitude_sweep()
    clean = [0] * len(levels)
    assert figures.largest_unclipped_level(levels, clean) == pytest.approx(-1.0)
    clipped_top = clean[:-1] + [12]
    assert figures.largest_unclipped_level(levels, clipped_top) == pytest.approx(-2.0)
    band = clean[:]
    band[levels.index(-4.0)] = 3
    assert figures.largest_unclipped_level(levels, band) == pytest.approx(-5.0)


def test_largest_unclipped_level_refuses_a_bad_sweep():
    with pytest.raises(ValueError):
        figures.largest_unclipped_level([-80.0, -60.0], [1, 0])
    with pytest.raises(ValueError):
        figures.largest_unclipped_level([-60.0, -80.0], [0, 0])
    with pytest.raises(ValueError):
        figures.largest_unclipped_level([-80.0, -60.0], [0])
    with pytest.raises(ValueError):
        figures.largest_unclipped_level([], [])
