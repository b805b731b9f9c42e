# ------------------------------------------------------------------------------
# test_parameters.py  model parameter extraction on known answers
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

import capacitors
import parameters

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "params_integrators.spice"
KIT = CASES / "mim_kit" / "cornerCAP.lib"
FF = 1e-15


def header(section="cap_wcs"):
    return f"* corner\n.lib {KIT} {section}\n.temp 85\n"


def replaced(old, new):
    text = NETLIST.read_text()
    assert old in text
    return text.replace(old, new)


# ---------------------------------------------------------------- numbers and cards
@pytest.mark.parametrize("word, value", [("12.86u", 12.86e-6), ("6.06242e-15", 6.06242e-15), ("1meg", 1e6),
                                         ("0.27P", 0.27e-12), ("40E-18", 40e-18), ("3", 3.0)])
def test_spice_numbers(word, value):
    assert capacitors.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["1.2.3u", "12x", "u", "", "1e", "{cin}"])
def test_garbled_numbers_fail(word):
    with pytest.raises(capacitors.NetlistError):
        capacitors.spice_number(word)


def test_continuations_and_comments():
    text = "* title\nXa t b cap_cmim w=1u\n+ l=2u  $ comment\nCw a b 1f ; other\n"
    assert capacitors.cards(text) == ["Xa t b cap_cmim w=1u l=2u", "Cw a b 1f"]


# ---------------------------------------------------------------- MIM density from the kit
def test_density_of_the_named_corner():
    assert capacitors.mim_density(header("cap_typ")) == pytest.approx((1.5e-15, 40e-18))
    assert capacitors.mim_density(header("cap_wcs")) == pytest.approx((1.65e-15, 40e-18))


@pytest.mark.parametrize("text", [header("cap_none"), header("cap_twice"), header("cap_garbled"),
                                  "* no capacitor library\n", header() + header("cap_typ"),
                                  ".lib /nowhere/cornerCAP.lib cap_typ\n"])
def test_density_needs_one_readable_section(text):
    with pytest.raises(capacitors.NetlistError):
        capacitors.mim_density(text)


# ---------------------------------------------------------------- integrator capacitances
def test_first_integrator_known_values():
    values = capacitors.first_integrator(NETLIST.read_text(), header())
    # 4 x 166.6 fF plates, 3.6 and 2.0 fF of plate wiring
    assert values["cin"] == pytest.approx(669.2 * FF, rel=1e-9)
    # 4 x 158.31 fF plates, 1 fF of wiring on side a
    assert values["cref0"] == pytest.approx(633.74 * FF, rel=1e-9)
    # 1.81 fF in series with 15.33 fF is 1.618862 fF a branch; group a4 has
    # 1 fF beside its units and 2 fF to ground on its middle node
    assert values["trim_group0"] == pytest.approx(1.6188623 * FF, rel=1e-6)
    assert values["trim_group4"] == pytest.approx(26.2040164 * FF, rel=1e-6)
    assert values["trim_branch"] == pytest.approx(1.6286113 * FF, rel=1e-6)
    assert values["cint"] == pytest.approx(4135.5 * FF, rel=1e-9)
    # 40 + 4 fF on sump, 30 fF on sumn
    assert values["csum"] == pytest.approx(37.0 * FF, rel=1e-9)
    assert values["ratio_code16"] == pytest.approx(0.98616858, rel=1e-7)


def test_second_integrator_known_values():
    values = capacitors.second_integrator(NETLIST.read_text(), header())
    assert values["cs2"] == pytest.approx(166.6 * FF, rel=1e-9)
    assert values["cref2"] == pytest.approx(41.65 * FF, rel=1e-9)
    assert values["cint2"] == pytest.approx(325.64 * FF, rel=1e-9)
    assert values["csum2"] == pytest.approx(5.0 * FF, rel=1e-9)


def test_corner_scales_the_area_term():
    typical = capacitors.first_integrator(NETLIST.read_text(), header("cap_typ"))
    # 4 x (150 + 1.6) fF plates and 5.6 fF of wiring over two sides
    assert typical["cin"] == pytest.approx((4 * 151.6 + 2.8) * FF, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ("XCinn tinn binn cap_cmim w=10u l=10u m=4", "XCinn tinn bxnn cap_cmim w=10u l=10u m=4"),
    ("XCub3 trb mb3 cap_cmim w=1u l=1u m=8", "XCub3 trb mbx cap_cmim w=1u l=1u m=8"),
    ("XCintn sumn outn cap_cmim w=50u l=50u", "* no Cint on side n"),
])
def test_missing_net_fails(old, new):
    with pytest.raises(capacitors.NetlistError, match="no cap_cmim"):
        capacitors.first_integrator(replaced(old, new), header())


@pytest.mark.parametrize("old, new", [
    ("XCinp tinp binp cap_cmim w=10u l=10u m=4", "XCinp tinp binp cap_cmim w=10.0.1u l=10u m=4"),
    ("XCinp tinp binp cap_cmim w=10u l=10u m=4", "XCinp tinp binp cap_cmim l=10u m=4"),
    ("XCinp tinp binp cap_cmim w=10u l=10u m=4", "XCinp tinp binp cap_cmim w=10u l=10u m=2.5"),
    ("Cw1 tinp binp 3.6f", "Cw1 tinp binp 3,6f"),
    ("Cw1 tinp binp 3.6f", "Cw1 tinp binp"),
])
def test_garbled_card_fails(old, new):
    with pytest.raises(capacitors.NetlistError):
        capacitors.first_integrator(replaced(old, new), header())


def test_missing_or_doubled_cell_fails():
    with pytest.raises(capacitors.NetlistError, match="no subcircuit"):
        capacitors.first_integrator(NETLIST.read_text(), header(), cell="integrator9_leaf")
    doubled = NETLIST.read_text() + "\n.subckt integrator2_leaf a b\nXCsp tsp bsp cap_cmim w=1u l=1u\n.ends\n"
    with pytest.raises(capacitors.NetlistError, match="differently"):
        capacitors.second_integrator(doubled, header())


# ---------------------------------------------------------------- loop gain and swing
def single_pole(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole)


def test_crossover_of_a_single_pole():
    frequency = np.logspace(1, 10, 181)
    loop = single_pole(frequency, 3000.0, 20e3)
    assert parameters.crossover(frequency, loop) == pytest.approx(20e3 * math.sqrt(3000.0 ** 2 - 1), rel=2e-3)


def test_crossover_ignores_the_low_frequency_dip_and_needs_one():
    frequency = np.logspace(1, 10, 181)
    loop = single_pole(frequency, 3000.0, 20e3) * np.where(frequency < 100, 1e-4, 1.0)
    assert parameters.crossover(frequency, loop) == pytest.approx(60e6, rel=2e-3)
    with pytest.raises(parameters.MeasureError):
        parameters.crossover(frequency, 1e6 * np.ones_like(frequency))


def test_gain_at_10_hz_and_its_sign():
    frequency = np.logspace(1, 10, 181)
    assert parameters.gain_db_at(frequency, single_pole(frequency, 5000.0, 10e3)) == pytest.approx(73.979, abs=1e-3)
    with pytest.raises(parameters.MeasureError, match="not positive"):
        parameters.gain_db_at(frequency, -single_pole(frequency, 5000.0, 10e3))
    with pytest.raises(parameters.MeasureError, match="no point"):
        parameters.gain_db_at(frequency[1:], single_pole(frequency[1:], 5000.0, 10e3))


def soft_clip(drive, positive, negative):
    """Inverting gain of 10 that clips at positive and negative output levels."""
    return np.where(drive < 0, positive * np.tanh(-10 * drive / positive), -negative * np.tanh(10 * drive / negative))


@pytest.mark.parametrize("positive, negative", [(2.5, 2.0), (2.0, 2.5)])
def test_swing_takes_the_lower_side(positive, negative):
    drive = np.linspace(-0.45, 0.45, 181)
    # the incremental gain sech^2 falls by 10 % where tanh = sqrt(0.1)
    expected = min(positive, negative) * math.sqrt(0.1)
    assert parameters.swing(drive, soft_clip(drive, positive, negative)) == pytest.approx(expected, rel=5e-3)


def test_swing_needs_the_gain_to_fall():
    drive = np.linspace(-0.45, 0.45, 181)
    with pytest.raises(parameters.MeasureError, match="ends before"):
        parameters.swing(drive, -10 * drive)
    with pytest.raises(parameters.MeasureError, match="rise through zero"):
        parameters.swing(drive[::-1], soft_clip(drive, 2.5, 2.5)[::-1])


# ---------------------------------------------------------------- slewing
def step_record(rise_rate, fall_rate, size=0.8, kick=0.3, tau=2e-9):
    """Output with a wrong-way kick, a linear slew and an exponential tail, up at 5 ns and back at 45 ns."""
    time = np.arange(0, 85e-9, 10e-12)
    output = np.zeros_like(time)
    for start, begin, end, rate in ((5e-9, 0.0, -size, rise_rate), (45e-9, -size, 0.0, fall_rate)):
        direction = np.sign(end - begin)
        top = begin - direction * kick
        slewing = (abs(end - top) - rate * tau) / rate
        local = time - start - 0.5e-9
        shape = np.where(local < 0, begin - direction * kick * np.clip((local + 0.5e-9) / 0.5e-9, 0, 1),
                         np.where(local < slewing, top + direction * rate * local,
                                  end - direction * rate * tau * np.exp(-(local - slewing) / tau)))
        window = (time >= start) & (time < start + 40e-9)
        output[window] = shape[window]
    return time, output


@pytest.mark.parametrize("rise, fall", [(100e6, 150e6), (150e6, 100e6)])
def test_slew_rate_takes_the_slower_step(rise, fall):
    time, output = step_record(rise, fall)
    assert parameters.both_steps_slew(time, output) == pytest.approx(100e6, rel=0.01)


def test_slew_rate_ignores_the_kick():
    time, output = step_record(100e6, 100e6, kick=0.5)
    assert parameters.slew_rate(time, output, 5e-9, 45e-9) == pytest.approx(100e6, rel=0.01)


def test_slew_rate_needs_a_step():
    time = np.arange(0, 85e-9, 10e-12)
    with pytest.raises(parameters.MeasureError, match="does not step"):
        parameters.slew_rate(time, np.zeros_like(time), 5e-9, 45e-9)
    with pytest.raises(parameters.MeasureError, match="does not cover"):
        parameters.slew_rate(time[:1000], np.zeros(1000), 5e-9, 45e-9)


# ---------------------------------------------------------------- noise integration
KT_358 = 1.380649e-23 * 358.15


def test_resistor_on_a_capacitor_gives_kt_over_c():
    resistance, capacitance = 900.0, 1e-12
    frequency = np.logspace(3, 11, 161)
    corner = 1 / (2 * math.pi * resistance * capacitance)
    density = 4 * KT_358 * resistance / (1 + (frequency / corner) ** 2)
    total = parameters.integrate_density(frequency, density)
    assert total == pytest.approx(KT_358 / capacitance, rel=2e-3)


def test_flicker_integrates_to_a_logarithm():
    frequency = np.logspace(2, 5, 61)
    total = parameters.integrate_density(frequency, 1e-12 / frequency, tail=False)
    # K ln(f2/f1) plus the band below the first point at the first density
    assert total == pytest.approx(1e-12 * (math.log(1e3) + 1), rel=1e-9)


@pytest.mark.parametrize("bad", [-1e-18, 0.0, float("nan")])
def test_negative_or_nan_density_fails(bad):
    frequency = np.logspace(3, 9, 61)
    density = 1e-17 / (1 + (frequency / 1e8) ** 2)
    density[30] = bad
    with pytest.raises(parameters.MeasureError, match="negative, zero or nan"):
        parameters.integrate_density(frequency, density)


def loop_noise(white, flicker, pole):
    frequency = np.logspace(1, 10, 181)
    return frequency, (white + flicker / frequency) / (1 + (frequency / pole) ** 2)


def test_white_and_flicker_are_split():
    frequency, density = loop_noise(1.6e-17, 2.5e-12, 60e6)
    white, flicker = parameters.split_flicker(frequency, density)
    assert white == pytest.approx(1.6e-17, rel=1e-3)
    assert flicker == pytest.approx(2.5e-12, rel=1e-3)
    variance = parameters.white_variance(frequency, density, white, flicker)
    assert variance == pytest.approx(1.6e-17 * 60e6 * (math.atan(1e10 / 60e6)), rel=5e-3)


def test_noise_rising_with_frequency_fails_the_split():
    frequency = np.logspace(1, 10, 181)
    with pytest.raises(parameters.MeasureError, match="fits no"):
        parameters.split_flicker(frequency, 1e-20 * frequency)


def test_input_referred_noise():
    cin, cref, cint = 1e-12, 1e-12, 5.6e-12
    # kT/C on both capacitors, and a loop density across Cint that refers to
    # 60 uV of white rms and 100 nV/rtHz of 1/f at the input
    to_input = (cint / (2 * cin)) ** 2
    pole = 60e-6 ** 2 / to_input / (1.6e-17 * math.pi / 2)
    frequency = np.logspace(1, 10, 181)
    density = (1.6e-17 + (100e-9) ** 2 * 1e3 / to_input / frequency) / (1 + (frequency / pole) ** 2)
    figures = parameters.noise_figures(cin, cref, cint, KT_358 / cin, KT_358 / cref, frequency, density)

    phase1 = math.sqrt(KT_358 / cin)
    assert figures["noise_phase1_uv"] == pytest.approx(phase1 * 1e6, rel=1e-9)
    assert figures["noise_phase2_uv"] == pytest.approx(60.0, rel=5e-3)
    assert figures["noise_white_uv"] == pytest.approx(math.hypot(phase1 * 1e6, 60.0), rel=5e-3)
    assert figures["noise_flicker_nv"] == pytest.approx(100.0, rel=1e-3)
    # White over 20 Hz to 24 kHz of the 6.144 MHz Nyquist band, 1/f K ln(24 kHz / 20 Hz)
    in_band = (phase1 ** 2 + 60e-6 ** 2) * (24e3 - 20) / 6.144e6 + (100e-9) ** 2 * 1e3 * math.log(1200)
    assert figures["noise_in_band_uv"] == pytest.approx(math.sqrt(in_band) * 1e6, rel=5e-3)


@pytest.mark.parametrize("ratios", [(0.95, 1.08, 1.0), (1.08, 0.95, 1.0), (1.0, 0.95, 1.08)])
def test_worst_ktc_ratio(ratios):
    assert parameters.worst_ktc_ratio(ratios) == 1.08


def test_noise_shares(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency onoise_a onoise_b\n 1e3 1e-18 2e-18\n 1e4 1e-18 0\n")
    assert parameters.check_noise_shares(good) == 6
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency onoise_a onoise_b\n 1e3 1e-18 -2e-18\n 1e4 1e-18 0\n")
    with pytest.raises(parameters.MeasureError, match="onoise_b"):
        parameters.check_noise_shares(bad)
    bad.write_text(" frequency onoise_a onoise_b\n 1e3 1e-18 nan\n")
    with pytest.raises(parameters.MeasureError, match="negative or nan"):
        parameters.check_noise_shares(bad)


# ---------------------------------------------------------------- comparator
@pytest.mark.parametrize("high, low", [(0.8125, -0.1875), (-0.1875, 0.8125)])
def test_offset_is_the_mean_threshold(high, low):
    assert parameters.offset_from_thresholds(high, low, 128, 11) == pytest.approx(0.3125)


@pytest.mark.parametrize("high, low", [(127.9, 0.1), (0.1, -127.9)])
def test_offset_at_the_edge_of_the_range_fails(high, low):
    with pytest.raises(parameters.MeasureError, match="edge"):
        parameters.offset_from_thresholds(high, low, 128, 11)


# ---------------------------------------------------------------- logs, data files and decks
def test_printed_values():
    log = "window_p2_ns        =  3.72125e+01\nr_p1 =  4.55e-10 targ=  2.53e-07 trig=  2.52e-07\n"
    assert parameters.printed_values(log, ["window_p2_ns", "r_p1"]) == {"window_p2_ns": 37.2125, "r_p1": 4.55e-10}
    with pytest.raises(parameters.MeasureError, match="did not run"):
        parameters.printed_values(log, ["window_p1_ns"])
    with pytest.raises(parameters.MeasureError, match="printed"):
        parameters.printed_values("gap_min_ns = failed\n", ["gap_min_ns"])


def test_data_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency gain_re\n 10 5.0\n 20 4.0\n")
    assert list(parameters.read_columns(path)["gain_re"]) == [5.0, 4.0]
    path.write_text(" frequency gain_re\n 10 5.0\n 20 4,0\n")
    with pytest.raises(parameters.MeasureError, match="not a number"):
        parameters.read_columns(path)
    path.write_text(" frequency gain_re\n 10 5.0\n 20\n")
    with pytest.raises(parameters.MeasureError, match="differ"):
        parameters.read_columns(path)
    with pytest.raises(parameters.MeasureError, match="no data file"):
        parameters.read_columns(tmp_path / "none.txt")


def deck_tree(tmp_path, text):
    tmp_path.mkdir(exist_ok=True)
    """A deck body in decks/ beside a circuits/ folder with two small cell files."""
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "switches.spice").write_text(".subckt tgate a b on onb avdd avss\n.ends\n"
                                                          ".subckt nswitch a b on avss\n.ends\n")
    (tmp_path / "circuits" / "integrator1.spice").write_text(".subckt integrator1 a b\n.ends\n")
    (tmp_path / "decks").mkdir()
    body = tmp_path / "decks" / "body.sp"
    body.write_text(text)
    return body


def compose(tmp_path, text, cells, values):
    body = deck_tree(tmp_path, text)
    return parameters.compose(body, "/header.spice", "/cells.spice", cells, values, circuits=tmp_path / "circuits")


def test_compose_drops_cells_of_the_netlist(tmp_path):
    text = ("title line\n.include ../circuits/switches.spice\n.include ../circuits/integrator1.spice\n"
            ".param cin = 1p\nx1 a b c tgate\n.end\n")
    lines = compose(tmp_path, text, {"tgate", "integrator1_leaf"}, {"cin": 2e-12}).splitlines()
    assert lines[0] == "title line"
    assert lines[1].startswith("* composed by model/parameters.py")
    assert lines[2] == ".include /header.spice" and lines[3] == ".include /cells.spice"
    assert f".include {(tmp_path / 'circuits' / 'integrator1.spice').resolve()}" in lines
    assert not any("switches.spice" in line for line in lines)
    assert ".param cin = 2.000000e-12" in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_compose_refuses_models_outside_files_and_unknown_parameters(tmp_path):
    with pytest.raises(parameters.MeasureError, match="models come from the header"):
        compose(tmp_path / "a", "title\n.lib /x/cornerMOShv.lib mos_tt\n", set(), {})
    with pytest.raises(parameters.MeasureError, match="no .param cref"):
        compose(tmp_path / "b", "title\n.param cin = 1p\n", set(), {"cref": 1e-12})
    with pytest.raises(parameters.MeasureError, match="no file"):
        compose(tmp_path / "c", "title\n.include ../circuits/missing.spice\n", set(), {})
    with pytest.raises(parameters.MeasureError, match="outside circuits"):
        compose(tmp_path / "d", "title\n.include ../decks/body.sp\n", set(), {})


def test_every_deck_body_composes():
    cells = parameters.subcircuit_names("".join(path.read_text() for path in parameters.CIRCUITS.glob("*.spice")))
    for body in sorted(parameters.DECKS.glob("*.sp")):
        deck = parameters.compose(body, "/header.spice", "/cells.spice", cells,
                                  {"cin": 1e-12, "cref": 1e-12} if body.stem == "switch_noise" else None)
        assert "circuits/" not in deck, body.name
        assert "set num_threads=1" in deck, body.name
