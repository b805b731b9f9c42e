# ------------------------------------------------------------------------------
# test_ntf.py  known answers of the loop synthesis
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import ntf

CORNERS = [0.03, 0.078, 0.145, 0.2]


@pytest.mark.parametrize("fc", CORNERS)
def test_first_impulse_value_is_one(fc):
    response = ntf.impulse_response(*ntf.noise_transfer(fc), 8)
    assert response[0] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("fc", CORNERS)
def test_both_zeros_at_dc(fc):
    numerator, _ = ntf.noise_transfer(fc)
    assert np.allclose(np.roots(numerator), [1.0, 1.0])
    assert ntf.gain_at(*ntf.noise_transfer(fc), 0.0) < 1e-12


@pytest.mark.parametrize("fc", CORNERS)
def test_out_of_band_gain_is_inverse_of_first_coefficient(fc):
    # Adams et al., section 3.2, step 2: the normalised high-frequency gain is 1/C1
    c1, _ = ntf.butterworth_highpass(fc)
    assert ntf.out_of_band_gain(fc) == pytest.approx(1 / c1, rel=1e-9)


def test_first_pass_corner_gives_three_decibels():
    c1, _ = ntf.butterworth_highpass(ntf.START_FC)
    assert c1 == pytest.approx(0.707, abs=0.01)
    assert ntf.out_of_band_gain(ntf.START_FC) == pytest.approx(1.42, abs=0.01)


def test_butterworth_corner_is_minus_three_decibels():
    fc = 0.1
    assert ntf.gain_at(*ntf.noise_transfer(fc), fc) * ntf.butterworth_highpass(fc)[0] == pytest.approx(
        2 ** -0.5, rel=1e-9)


@pytest.mark.parametrize("fc", [0.078, 0.145])
def test_loop_filter_inverts_to_noise_transfer(fc):
    for frequency in (0.001, 0.05, 0.3):
        z = np.exp(-2j * np.pi * frequency * np.arange(3))
        h_num, h_den = ntf.loop_filter(fc)
        n_num, n_den = ntf.noise_transfer(fc)
        loop = np.dot(h_num, z) / np.dot(h_den, z)
        shaped = np.dot(n_num, z) / np.dot(n_den, z)
        assert shaped == pytest.approx(1 / (1 + loop), rel=1e-9)


@pytest.mark.parametrize("fc", [0.078, 0.145])
def test_integrators_realise_the_loop_filter(fc):
    # Impulse from v to the comparator input of the two delaying integrators, against H(z)
    a2, b = ntf.integrator_gains(fc)
    count = 12
    x1 = x2 = 0.0
    response = []
    for n in range(count):
        response.append(x2)
        v = 1.0 if n == 0 else 0.0
        x2 += b * x1 - a2 * v
        x1 += -v
    expected = -ntf.impulse_response(*ntf.loop_filter(fc), count)
    assert np.allclose(response, expected, atol=1e-12)


@pytest.mark.parametrize("level", [-0.7, -0.5, 0.0, 0.5, 0.7])
def test_ideal_loop_density_tracks_input(level):
    a2, b = ntf.integrator_gains(0.145)
    bits, _ = ntf.run_loop(np.full(288, level), a2, b)
    density = (bits[32:288] > 0).mean()
    assert abs(density - (1 + level) / 2) <= 0.01


def test_ideal_loop_density_sign():
    a2, b = ntf.integrator_gains(0.145)
    bits, _ = ntf.run_loop(np.full(288, 0.5), a2, b)
    assert (bits[32:] > 0).mean() > 0.7


def test_comparator_gain_scales_inversely_with_loop_scale():
    a2, b = ntf.integrator_gains(0.1)
    single = ntf.comparator_gain(a2, b)
    halved = ntf.comparator_gain(a2 / 2, b / 2)
    assert halved == pytest.approx(2 * single, rel=1e-6)
    assert single > 0


def test_comparator_gain_falls_as_corner_rises():
    low = ntf.comparator_gain(*ntf.integrator_gains(0.078))
    high = ntf.comparator_gain(*ntf.integrator_gains(0.145))
    assert low > 1.3 and high < low


def test_realised_gain_at_unity_is_the_linear_design():
    for fc in (0.078, 0.1, 0.145):
        assert ntf.realised_out_of_band_gain(fc, 1.0) == pytest.approx(ntf.out_of_band_gain(fc))


def test_realised_gain_of_the_gentle_design_is_not_gentle():
    # A design held at 1.4 measures a comparator gain near 1.77 in the loop
    assert ntf.out_of_band_gain(0.078) == pytest.approx(1.416, abs=0.002)
    assert ntf.realised_out_of_band_gain(0.078, 1.77) == pytest.approx(2.084, abs=0.002)


def test_iteration_converges_and_reports_each_step():
    lines = []
    fc, gain = ntf.iterate_corner(report=lines.append)
    assert abs(gain - ntf.ASSUMED_GAIN) <= ntf.GAIN_TOLERANCE
    assert len(lines) >= 2 and all("measured gain" in line for line in lines)
    assert all("realised out-of-band gain" in line for line in lines)
    assert lines[0].startswith("iteration  1: fc = 0.07800")


def test_capacitors_follow_the_coefficients():
    values = ntf.capacitors(0.145)
    assert 2 * values["cin_pf"] / values["cint1_pf"] == pytest.approx(values["a1"])
    assert values["cs2_pf"] / values["cint2_pf"] == pytest.approx(values["c1"])
    assert 2 * values["cref2_pf"] / values["cint2_pf"] == pytest.approx(values["a2p"])
    assert values["cint1_pf"] == pytest.approx(5.667, abs=0.01)


def test_committed_table_matches_its_generator():
    table = ntf.read_table()
    fc = table["fc_fs"]
    assert abs(table["measured_gain"] - 1) <= ntf.GAIN_TOLERANCE
    assert table["out_of_band_gain"] == pytest.approx(ntf.out_of_band_gain(fc), rel=1e-5)
    for name, value in ntf.capacitors(fc).items():
        assert table[name] == pytest.approx(value, rel=1e-4), name


def test_quantization_noise_is_in_band_and_finite():
    noise, sndr = ntf.quantization_noise_dbfs(0.145)
    assert -130 < noise < -90
    assert sndr == pytest.approx(-3 - noise, abs=0.1)


def test_table_without_generator_line_fails(tmp_path):
    path = tmp_path / "coefficients.txt"
    path.write_text("fc_fs = 0.1\n")
    with pytest.raises(ValueError, match="generator"):
        ntf.read_table(path)


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        ntf.read_table(ntf.Path(__file__).parent / "cases" / "coefficients_garbled.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ntf.read_table(tmp_path / "absent.txt")


def test_corner_out_of_range_fails():
    with pytest.raises(ValueError):
        ntf.butterworth_highpass(0.6)
