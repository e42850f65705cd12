import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from tdc import loopmodel
from tdc.loopmodel import FigureError

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "loop_ideal.json"


@pytest.fixture(scope="module")
def ideal():
    return loopmodel.load(IDEAL)


def changed(figures, **values):
    figures = dict(figures)
    figures.update(values)
    return figures


def mean_code(figures, tin, count=1024, **options):
    return loopmodel.convert(figures, tin, count=count, **options)["mean_code"]


# Transfer

@pytest.mark.parametrize("tin", [-7.2e-9, -3.6e-9, 0.0, 3.6e-9, 7.2e-9])
def test_ideal_transfer_is_charge_balance(ideal, tin):
    # trim code 16 leaves one 24 nA LSB more on SUMP than on SUMN, -30 ps at the input
    offset = -24e-9 * loopmodel.TS / 16e-6
    expected = loopmodel.nominal_code(tin + offset)

    assert mean_code(ideal, tin) == pytest.approx(expected, abs=0.01)


def test_convert_window_matches_the_convert_bench(ideal):
    point = loopmodel.convert(ideal, 7.2e-9)

    assert len(point["codes"]) == 128
    assert point["code_error_pct_fs"] < 1.0
    assert point["pfd_slips"] == 0
    assert point["sro_slips"] == 0
    assert loopmodel.WINDOW_LOW <= point["advance_min"] <= point["advance_max"] <= 27


def test_higher_trim_code_lowers_the_output(ideal):
    low = mean_code(ideal, 0.0, trim_code=8)
    high = mean_code(ideal, 0.0, trim_code=24)

    # 16 codes of 2 * 24 nA * 20 ns / 16 uA, 60 ps each
    assert low - high == pytest.approx(16 * 60e-12 / loopmodel.CODE_STEP, rel=0.15)


def side_slopes(figures):
    codes = {tin: mean_code(figures, tin * 1e-9, count=2048) for tin in (-4, -1, 1, 4)}
    return (codes[4] - codes[1]) / 3, (codes[-1] - codes[-4]) / 3


# one code moves a DAC unit across, 2 uA on both 1 MHz/uA rings
HZ_PER_CODE = 2 * 1e12 * 2e-6


def test_pulsed_currents_follow_the_ring_slopes(ideal):
    # 0.8 MHz/ns * 20 ns over 2 MHz/uA
    assert loopmodel.pulsed_currents(ideal) == pytest.approx((8e-6, 8e-6))
    unequal = changed(ideal, half_tail_up_slope=0.9e15, half_tail_dn_slope=0.7e15)
    assert loopmodel.pulsed_currents(unequal) == pytest.approx((9e-6, 7e-6))
    steep = changed(ideal, cco_p_frequency=2 * ideal["cco_p_frequency"],
                    cco_n_frequency=2 * ideal["cco_n_frequency"])
    assert loopmodel.pulsed_currents(steep) == pytest.approx((4e-6, 4e-6))


def test_unequal_half_tails_bend_the_transfer_at_zero(ideal):
    equal_up, equal_dn = side_slopes(ideal)
    strong_up, weak_dn = side_slopes(changed(ideal, half_tail_up_slope=0.84e15,
                                             half_tail_dn_slope=0.76e15))
    weak_up, strong_dn = side_slopes(changed(ideal, half_tail_up_slope=0.76e15,
                                             half_tail_dn_slope=0.84e15))

    assert equal_up / equal_dn == pytest.approx(1, abs=0.02)
    assert strong_up / weak_dn == pytest.approx(0.84 / 0.76, abs=0.03)
    assert weak_up / strong_dn == pytest.approx(0.76 / 0.84, abs=0.03)


@pytest.mark.parametrize("up, dn", [(0.88e15, 0.72e15), (0.72e15, 0.88e15)])
def test_unequal_slopes_break_the_symmetry_about_zero(ideal, up, dn):
    figures = changed(ideal, half_tail_up_slope=up, half_tail_dn_slope=dn)
    codes = {tin: mean_code(figures, tin, count=2048) for tin in (-4e-9, 0.0, 4e-9)}
    bend = codes[4e-9] + codes[-4e-9] - 2 * codes[0.0]

    # +-0.16 codes
    assert bend == pytest.approx((up - dn) * 4e-9 / HZ_PER_CODE, abs=0.015)


@pytest.mark.parametrize("up, dn", [(500e3, -100e3), (100e3, -500e3)])
def test_intercepts_shift_the_zero_input_code(ideal, up, dn):
    shifted = mean_code(changed(ideal, half_tail_up_intercept=up, half_tail_dn_intercept=dn), 0.0)

    # +-0.1 codes, signed as fP - fN moves
    assert shifted - mean_code(ideal, 0.0) == pytest.approx((up + dn) / HZ_PER_CODE, abs=0.01)


def test_held_tails_place_the_operating_point_only(ideal):
    moved = changed(ideal, half_tail_up=9e-6, half_tail_dn=7e-6)

    assert loopmodel.pulsed_currents(moved) == pytest.approx((8e-6, 8e-6))
    up, dn = side_slopes(moved)
    assert up / dn == pytest.approx(1, abs=0.02)


@pytest.mark.parametrize("tin", [-7.2e-9, 7.2e-9])
@pytest.mark.parametrize("start", [9e-9, 11e-9])
def test_en_restart_settles_without_overflow(ideal, tin, start):
    figures = changed(ideal, cco_p_lag=2.5e-9, cco_n_lag=2.5e-9, sro_lag=2e-9)
    point = loopmodel.convert(figures, tin, start=start, restart_after=60)

    assert point["pfd_slips"] == 0
    assert point["sro_slips_run"] == 0
    assert point["code_error_pct_fs"] < 2.0


def fake_run(monkeypatch, overflow_at):
    """convert() on a run whose advance is 22 everywhere but one sample."""
    def simulate(figures, start, stop, enable, **options):
        samples = len(enable)
        advance = np.full(samples, 22)
        advance[overflow_at(samples)] = 30
        zeros = np.zeros(samples, np.int64)
        return loopmodel.Run(np.full(samples, 4), advance, zeros, zeros, zeros, zeros, 0)

    monkeypatch.setattr(loopmodel, "simulate", simulate)


@pytest.mark.parametrize("restart_after", [None, 30])
def test_window_counts_its_first_sample_and_not_the_next(ideal, monkeypatch, restart_after):
    count = 16
    options = dict(discard=4, count=count, restart_after=restart_after)
    rise = loopmodel.LEAD if restart_after is None else loopmodel.LEAD + restart_after + 2
    first = rise + 1 + 4

    fake_run(monkeypatch, lambda samples: first)
    assert loopmodel.convert(ideal, 0.0, **options)["sro_slips"] == 1
    fake_run(monkeypatch, lambda samples: first + count - 1)
    assert loopmodel.convert(ideal, 0.0, **options)["sro_slips"] == 1
    fake_run(monkeypatch, lambda samples: first - 1)
    assert loopmodel.convert(ideal, 0.0, **options)["sro_slips"] == 0
    fake_run(monkeypatch, lambda samples: first + count)
    assert loopmodel.convert(ideal, 0.0, **options)["sro_slips"] == 0


def test_slip_restarts_the_loop(ideal):
    # 23 uA more on CCO_P than the whole DAC can take back, so theta1 runs away
    figures = changed(ideal, cco_p_centre=85e-6, cco_p_current=np.array([20e-6, 100e-6]),
                      cco_p_frequency=np.array([40.384e6, 120.384e6]))
    point = loopmodel.convert(figures, 0.0)

    assert point["pfd_slips"] > 0
    assert point["overloads"] > 0


# Ring curves

def bowed(current):
    return 20e6 + 1.5e12 * (current - 20e-6) - 8e15 * (current - 20e-6) ** 2


def bowed_slope(current):
    return 1.5e12 - 16e15 * (current - 20e-6)


@pytest.fixture(scope="module")
def curved(ideal):
    points = bowed(ideal["cco_p_current"])
    return changed(ideal, cco_p_frequency=points, cco_n_frequency=points.copy())


def test_curve_takes_the_lowest_degree_within_the_read_error(ideal, curved):
    curve = loopmodel.ring_curve(curved, "cco_p")
    assert curve.degree == 2
    assert curve.residual < 1.0
    # the best line misses the bow by 3 MHz at the ends and 2 MHz in the middle
    tight = loopmodel.ring_curve(changed(curved, cco_frequency_error=2.9e6), "cco_p")
    loose = loopmodel.ring_curve(changed(curved, cco_frequency_error=3.1e6), "cco_p")
    assert tight.degree == 2
    assert loose.degree == 1
    assert loose.residual == pytest.approx(3e6, rel=1e-6)
    assert loopmodel.ring_curve(ideal, "cco_n").degree == 1


@pytest.mark.parametrize("current", [38e-6, 40e-6, 44.6e-6, 51e-6])
def test_ring_gain_is_the_curve_slope_between_and_at_points(curved, current):
    # piecewise-linear points would give 1.06e12 at 38 uA
    assert loopmodel.ring_gain(curved, "cco_p", current) == pytest.approx(
        bowed_slope(current), rel=1e-9)


def test_time_loop_follows_the_fitted_curve(ideal, curved):
    current_p, current_n = loopmodel.zero_input_currents(curved)
    pair = bowed_slope(current_p) + bowed_slope(current_n)
    response = loopmodel.loop_response(curved)

    assert loopmodel.pulsed_currents(curved) == pytest.approx(
        (0.8e15 * loopmodel.TS / pair,) * 2, rel=1e-9)
    # 10% above the straight rings' gain
    assert loopmodel.loop_gain(curved) == pytest.approx(loopmodel.loop_gain(ideal) * pair / 2e12,
                                                         rel=1e-9)
    assert response[2] == pytest.approx(-loopmodel.loop_gain(curved), rel=0.01)


@pytest.mark.parametrize("dac_p", [0.0, 6.1e-6, 13.3e-6, 18e-6])
def test_time_loop_reads_the_curve_between_its_points(curved, dac_p):
    loop = loopmodel.loop_parameters(curved)
    held = 62e-6 - loop.trim_p - 8e-6 - dac_p
    targets = [loopmodel._cco_targets(loop, up, dn, dac_p, 0.0, 0.0, 0.0, 0.0)[0]
               for up, dn in ((False, False), (True, False), (False, True))]

    # straight lines between the points would be up to 0.05 MHz low
    assert targets == pytest.approx([bowed(held), bowed(held + loop.move_up),
                                     bowed(held - loop.move_dn)], rel=1e-9)


def test_curve_that_needs_a_wiggle_fails(ideal):
    stepped = changed(ideal, cco_p_frequency=np.array(
        [40, 41, 42, 43, 44, 60, 61, 62, 63, 64, 65], dtype=float) * 1e6)

    with pytest.raises(FigureError, match="cco_p curve's fit of degree"):
        loopmodel.ring_curve(stepped, "cco_p")


def test_drawn_curves_stay_within_the_read_error(curved):
    figures = changed(curved, cco_frequency_error=0.05e6)
    first = loopmodel.drawn_curves(figures, np.random.default_rng(5))
    again = loopmodel.drawn_curves(figures, np.random.default_rng(5))

    moves = [first[f"{ring}_frequency"] - figures[f"{ring}_frequency"]
             for ring in ("cco_p", "cco_n")]
    for move in moves:
        assert np.max(np.abs(move)) <= 0.05e6
        assert len(np.unique(move)) == len(move)
    assert np.max(np.abs(moves[0] - moves[1])) > 0.01e6
    assert np.max(np.abs(moves[0])) > 0.02e6
    assert np.array_equal(first["cco_p_frequency"], again["cco_p_frequency"])
    assert np.array_equal(figures["cco_p_frequency"], curved["cco_p_frequency"])
    assert first["cco_p_curve_degree"] == first["cco_n_curve_degree"] == 2
    assert loopmodel.ring_curve(first, "cco_p").degree == 2


# Quantizer

def test_ring_word_counts_the_advance_as_its_hamming_distance():
    for before in range(0, 40):
        for advance in range(0, 28):
            word = loopmodel._ring_word(before) ^ loopmodel._ring_word(before + advance)
            fold = advance % 18
            assert bin(word).count("1") == min(fold, 18 - fold)


def test_held_word_against_preset_holds_five_ones():
    assert loopmodel._ring_word(0) == loopmodel.HELD_WORD
    assert loopmodel.HELD_WORD ^ loopmodel.PRESET_WORD == 0b000011111


def test_ring_turns_over_the_next_dac_cell_each_state():
    cells = [(loopmodel._ring_word(state) ^ loopmodel._ring_word(state + 1)).bit_length() - 1
             for state in range(18)]

    assert cells == [state % 9 for state in range(18)]


# Pole radius

def test_cubic_known_answers():
    assert loopmodel.cubic_radius(1.5, 2 / 20) == pytest.approx(0.943, abs=1e-3)
    assert loopmodel.cubic_radius(1.0, 2 / 20) == pytest.approx(0.77, abs=5e-3)
    assert loopmodel.cubic_radius(0.75, 0.0) == pytest.approx(math.sqrt(0.75 / 2))
    with pytest.raises(ValueError):
        loopmodel.cubic_radius(0.75, 1.5)


def test_ideal_loop_gain_and_delay(ideal):
    assert loopmodel.loop_gain(ideal) == pytest.approx(36 * 2e6 * 26e6 * 20e-9 ** 2, rel=1e-3)
    assert loopmodel.loop_delay(ideal) == pytest.approx(1e-9)
    lagged = changed(ideal, cco_p_lag=2e-9, cco_n_lag=3e-9, sro_lag=1e-9)
    assert loopmodel.loop_delay(lagged) == pytest.approx(4.5e-9)


def test_pole_radius_takes_the_steeper_sro_side_in_either_order(ideal):
    up = loopmodel.pole_radius(changed(ideal, sro_pulsed_up_gain=22e6, sro_pulsed_dn_gain=30e6))
    dn = loopmodel.pole_radius(changed(ideal, sro_pulsed_up_gain=30e6, sro_pulsed_dn_gain=22e6))
    both = loopmodel.pole_radius(changed(ideal, sro_pulsed_up_gain=30e6, sro_pulsed_dn_gain=30e6))

    assert up == pytest.approx(both)
    assert dn == pytest.approx(both)
    assert both > loopmodel.pole_radius(ideal)


def test_response_radius_of_the_closed_form_taps():
    gain, delay = 0.9, 0.3
    taps = [-gain * (1 - delay) ** 2 / 2, -gain * (1 - delay ** 2 / 2), -gain, -gain]

    assert loopmodel.response_radius(taps) == pytest.approx(loopmodel.cubic_radius(gain, delay))


@pytest.mark.parametrize("lags", [(0.0, 0.0, 1e-9), (2.5e-9, 2e-9, 1.5e-9), (0.0, 0.0, 6e-9)])
def test_simulated_loop_agrees_with_the_cubic(ideal, lags):
    figures = changed(ideal, cco_p_lag=lags[0], cco_n_lag=lags[0], sro_lag=lags[1],
                      clk_to_d=lags[2])
    response = loopmodel.loop_response(figures)

    assert response[2] == pytest.approx(-loopmodel.loop_gain(figures), rel=0.01)
    assert loopmodel.response_radius(response) == pytest.approx(
        loopmodel.pole_radius(figures), abs=0.01)


def test_simulated_loop_follows_a_doubled_sro_gain(ideal):
    doubled = changed(ideal, sro_pulsed_up_gain=52e6, sro_pulsed_dn_gain=52e6)
    response = loopmodel.loop_response(doubled)

    assert response[2] == pytest.approx(-2 * loopmodel.loop_gain(ideal), rel=0.01)


# Measurements

def test_power_spectrum_of_a_known_sine():
    n = 2 ** 14
    sine = 3e-9 * np.sin(2 * np.pi * 40.3 * np.arange(n) / n)
    power = loopmodel.power_spectrum(sine)

    assert np.sum(power[36:45]) == pytest.approx((3e-9) ** 2 / 2, rel=1e-3)


def test_sine_measures_of_a_sine_with_a_harmonic_and_noise():
    n, ratio = 2 ** 16, 2110
    k = np.arange(n)
    noise = np.random.default_rng(1).standard_normal(n) * 20e-12 * math.sqrt(loopmodel.FS / 2 / 500e3)
    sine = 7.2e-9 * np.sin(2 * np.pi * k / ratio) + 10e-12 * np.sin(4 * np.pi * k / ratio)
    measures = loopmodel.sine_measures(sine + noise, ratio)

    expected = 10 * math.log10((7.2e-9 ** 2 / 2) / ((10e-12) ** 2 / 2 + (20e-12) ** 2))
    assert measures["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert measures["noise"] == pytest.approx(20e-12, rel=0.1)
    assert measures["amplitude"] == pytest.approx(7.2e-9, rel=1e-3)


def test_ramp_inl_of_a_bowed_ramp():
    samples = 2 ** 15
    x = np.linspace(-1, 1, samples)
    # c x^2 lies 2/3 c from its best line at the ends, which the filter's 1000 samples a
    # side pull in to +-edge
    bow = 0.0075 * loopmodel.FULL_SCALE * x ** 2
    edge = 1 - 2 * 1000 / (samples - 1)
    straight = loopmodel.ramp_inl(8e-9 * x)
    bowed = loopmodel.ramp_inl(8e-9 * x + bow)
    flipped = loopmodel.ramp_inl(8e-9 * x - bow)

    assert straight < 1e-3
    assert bowed == pytest.approx(0.5 * edge ** 2, rel=0.02)
    assert flipped == pytest.approx(bowed)


def test_spur_of_a_known_tone():
    n = 2 ** 14
    k = np.arange(n)
    tone = 0.08e-9 * np.sin(2 * np.pi * 200e3 * k / loopmodel.FS)

    assert loopmodel.spur_dbfs(tone, 200e3) == pytest.approx(20 * math.log10(0.01), abs=0.1)


@pytest.mark.parametrize("measure", [loopmodel.ramp_inl,
                                     lambda x: loopmodel.sine_measures(x, 2110),
                                     lambda x: loopmodel.spur_dbfs(x, 200e3)])
def test_measures_refuse_bad_output(measure):
    with pytest.raises(ValueError):
        measure(np.zeros(10))
    with pytest.raises(ValueError):
        measure(np.full(2 ** 16, np.nan))


# Figures of the model

def test_ideal_figures(ideal):
    assert loopmodel.inl_pct_fs(ideal, samples=2 ** 15) < 0.15
    assert loopmodel.sine_figures(ideal)["sndr_db"] > 60


def test_seeded_noise_sets_the_in_band_noise(ideal):
    # each ring 9.6 Hz/rtHz: sqrt(2) * 9.6 * sqrt(500 kHz) * Ts / (kv1 * dI = 16 MHz) = 12 ps
    noisy = changed(ideal, cco_p_noise=8.0, cco_n_noise=8.0, dac_noise=math.sqrt(9.6 ** 2 - 64))
    first = loopmodel.sine_figures(noisy, seed=3)
    again = loopmodel.sine_figures(noisy, seed=3)
    other = loopmodel.sine_figures(noisy, seed=4)

    assert first["noise_ps"] == pytest.approx(12.0, rel=0.1)
    assert first["noise_ps"] == again["noise_ps"]
    assert first["noise_ps"] != other["noise_ps"]
    assert loopmodel.sine_figures(ideal)["noise_ps"] < 2


def test_ripple_spur_through_one_ring(ideal):
    # 20 mV at 30 MHz/V on CCO_P alone is 0.6 MHz, 0.75 ns at the input
    alone = loopmodel.ripple_spur_dbfs(changed(ideal, cco_p_supply=30e6))
    matched = loopmodel.ripple_spur_dbfs(changed(ideal, cco_p_supply=30e6, cco_n_supply=30e6))

    assert alone == pytest.approx(20 * math.log10(0.75 / 8), abs=0.5)
    assert matched < alone - 40


# Block figures

def raw_ideal():
    return json.loads(IDEAL.read_text())


def write(tmp_path, raw):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(raw))
    return path


@pytest.mark.parametrize("key", ["cco_p_current_ua", "half_tail_dn_ua", "clk_to_d_ns",
                                 "sro_pulsed_up_gain_mhz", "trim_bit_na",
                                 "half_tail_up_slope_mhz_per_ns", "half_tail_dn_slope_mhz_per_ns",
                                 "half_tail_up_intercept_khz", "half_tail_dn_intercept_khz",
                                 "cco_frequency_error_mhz"])
def test_missing_figure_fails(tmp_path, key):
    raw = raw_ideal()
    del raw[key]

    with pytest.raises(FigureError, match=key):
        loopmodel.load(write(tmp_path, raw))


@pytest.mark.parametrize("key, value, message", [
    ("half_tail_up_ua", "8.0", "half_tail_up_ua"),
    ("half_tail_up_ua", None, "half_tail_up_ua"),
    ("half_tail_up_ua", True, "half_tail_up_ua"),
    ("half_tail_up_ua", -8.0, "half_tail_up_ua"),
    ("cco_n_lag_ns", -1.0, "cco_n_lag_ns"),
    ("half_tail_dn_slope_mhz_per_ns", -0.8, "half_tail_dn_slope_mhz_per_ns"),
    ("half_tail_up_slope_mhz_per_ns", 0.0, "half_tail_up_slope_mhz_per_ns"),
    ("half_tail_up_intercept_khz", "3", "half_tail_up_intercept_khz"),
    ("half_tail_dn_intercept_khz", None, "half_tail_dn_intercept_khz"),
    ("cco_frequency_error_mhz", 0.0, "cco_frequency_error_mhz"),
    ("cco_frequency_error_mhz", [0.01], "cco_frequency_error_mhz"),
    ("dac_unit_ua", [2.0] * 8, "dac_unit_ua"),
    ("dac_unit_ua", 2.0, "dac_unit_ua"),
    ("trim_bit_na", [24.0, 48.0, 96.0, 192.0, "384"], "trim_bit_na"),
    ("cco_p_frequency_mhz", [40.0, 50.0, 45.0, 60.0, 65.0, 70.0, 75.0, 80.0, 85.0, 90.0, 95.0],
     "cco_p_frequency_mhz"),
    ("cco_p_current_ua", [20, 25, 30], "cco_p curve"),
    ("cco_n_current_ua", [70], "cco_n_current_ua"),
    ("sro_up_mhz", 50.0, "SRO held"),
    ("clk_to_d_ns", 25.0, "CLK-to-D"),
])
def test_garbled_figure_fails(tmp_path, key, value, message):
    raw = raw_ideal()
    raw[key] = value

    with pytest.raises(FigureError, match=message):
        loopmodel.load(write(tmp_path, raw))


def test_label_that_is_not_a_string_fails(tmp_path):
    raw = raw_ideal()
    raw["noise_covers"] = 4.05

    with pytest.raises(FigureError, match="noise_covers"):
        loopmodel.load(write(tmp_path, raw))


def test_unknown_figure_fails(tmp_path):
    raw = raw_ideal()
    raw["sro_centre_mhzz"] = 62.5

    with pytest.raises(FigureError, match="sro_centre_mhzz"):
        loopmodel.load(write(tmp_path, raw))


def test_repeated_figure_fails(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(IDEAL.read_text().replace('"clk_to_d_ns": 1.0,',
                                              '"clk_to_d_ns": 1.0, "clk_to_d_ns": 1.5,'))

    with pytest.raises(FigureError, match="clk_to_d_ns"):
        loopmodel.load(path)


@pytest.mark.parametrize("name, message", [("loop_nan.json", "dac_unit_ua"),
                                           ("loop_garbled.json", "not JSON"),
                                           ("loop_absent.json", "cannot read")])
def test_bad_figure_files_fail(name, message):
    with pytest.raises(FigureError, match=message):
        loopmodel.load(CASES / name)


def test_curve_that_misses_the_loop_current_fails(ideal):
    narrow = changed(ideal, cco_p_current=np.array([40e-6, 60e-6]),
                     cco_p_frequency=np.array([60e6, 80e6]))

    with pytest.raises(FigureError, match="cco_p curve"):
        loopmodel.convert(narrow, 0.0)


def test_trim_code_outside_five_bits_fails(ideal):
    for code in (-1, 32, 2.5):
        with pytest.raises(FigureError, match="trim code"):
            loopmodel.trim_currents(ideal, code)


def test_stimulus_outside_its_sample_fails(ideal):
    samples = 8
    starts = np.full(samples, 10e-9)

    with pytest.raises(ValueError, match="STOP"):
        loopmodel.simulate(ideal, starts, starts + 12e-9, np.ones(samples))
    with pytest.raises(ValueError, match="forced"):
        loopmodel.simulate(ideal, starts, starts, np.ones(samples), forced=np.full(samples, 10))


# Command line

spec = importlib.util.spec_from_file_location(
    "model_core", Path(__file__).resolve().parents[1] / "benches" / "model_core.py")
model_core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_core)


def test_model_core_prints_the_figures(capsys):
    model_core.main([str(IDEAL), "--only", "pole,mean", "--tin", "3.6"])
    lines = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())

    assert lines["figures_from"] == "model"
    assert float(lines["pole_radius"]) == pytest.approx(0.641, abs=1e-3)
    assert float(lines["mean_code_at_3.6ns"]) == pytest.approx(5.22, abs=0.05)
    assert lines["sro_slips_at_3.6ns"] == "0"


def printed(capsys):
    return dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())


def test_model_core_names_what_the_noise_covers(tmp_path, capsys):
    model_core.main([str(IDEAL), "--only", "noise"])
    assert "rings' own devices" in printed(capsys)["noise_basis"]

    raw = raw_ideal()
    raw["noise_covers"] = "centre sources, DAC cells and one running ring stage"
    model_core.main([write(tmp_path, raw).as_posix(), "--only", "noise"])
    assert printed(capsys)["noise_basis"] == raw["noise_covers"]


def test_model_core_spread_over_the_curve_draws(tmp_path, capsys):
    model_core.main([str(IDEAL), "--only", "mean", "--tin", "0", "--spread", "2"])
    lines = printed(capsys)

    assert lines["spread_count"] == "2"
    assert float(lines["spread_error_mhz"]) == pytest.approx(0.01)
    assert 0 < float(lines["inl_spread_min_pct_fs"]) <= float(lines["inl_spread_max_pct_fs"]) < 0.15
    assert 60 < float(lines["sndr_spread_min_db"]) <= float(lines["sndr_spread_max_db"])
    assert lines["cco_p_curve_degree"] == "1"
    with pytest.raises(SystemExit):
        model_core.options([str(IDEAL), "--spread", "-1"])


def test_model_core_fails_on_a_curve_draw_that_falls(monkeypatch):
    def falling(figures, generator):
        return changed(figures, cco_n_frequency=figures["cco_n_frequency"][::-1].copy())

    monkeypatch.setattr(loopmodel, "drawn_curves", falling)
    with pytest.raises(SystemExit, match="curve draw 0: cco_n curve's fit"):
        model_core.main([str(IDEAL), "--only", "pole", "--spread", "1"])


def test_model_core_fails_on_garbled_figures():
    with pytest.raises(SystemExit, match="not JSON"):
        model_core.main([str(CASES / "loop_garbled.json"), "--only", "pole"])


def test_model_core_refuses_unknown_figures():
    with pytest.raises(SystemExit):
        model_core.options([str(IDEAL), "--only", "inl,speed"])
