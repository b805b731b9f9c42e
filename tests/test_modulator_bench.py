# ------------------------------------------------------------------------------
# test_modulator_bench.py  model against transistor figures of a run
# ------------------------------------------------------------------------------
import pytest

import modulator


def figures(density, x1, x2):
    return {"density_of_ones": density, "x1_rms_v": x1, "x2_rms_v": x2}


def test_differences_are_shares_of_the_transistor_rms():
    compared = modulator.agreement(figures(0.75, 0.40, 0.20), figures(0.7578125, 0.44, 0.15))
    assert compared["model_density_difference"] == pytest.approx(0.0078125)
    assert compared["x1_rms_difference_pct"] == pytest.approx(10.0)
    assert compared["x2_rms_difference_pct"] == pytest.approx(25.0)


def test_differences_hold_in_both_orders_of_size():
    low = modulator.agreement(figures(0.5, 0.30, 0.30), figures(0.49, 0.27, 0.33))
    high = modulator.agreement(figures(0.49, 0.30, 0.30), figures(0.5, 0.33, 0.27))
    assert low["model_density_difference"] == pytest.approx(high["model_density_difference"])
    assert low["x1_rms_difference_pct"] == pytest.approx(10.0)
    assert high["x1_rms_difference_pct"] == pytest.approx(10.0)
    assert low["x2_rms_difference_pct"] == pytest.approx(high["x2_rms_difference_pct"])


def test_a_transistor_state_without_rms_fails():
    with pytest.raises(RuntimeError, match="x2 rms is 0"):
        modulator.agreement(figures(0.5, 0.3, 0.0), figures(0.5, 0.3, 0.1))
