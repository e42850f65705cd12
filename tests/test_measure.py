import numpy as np
import pytest

from tdc import measure
from tdc.measure import MeasureError
from tdc.waves import WaveError, Waves

VDD = 1.8


# Edges

def test_crossings_rise_fall_both():
    t = [0, 1, 2, 3]
    v = [0, 2, 2, 0]

    assert measure.crossings(t, v, 0.5) == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.75])
    assert measure.crossings(t, v, 0.5, "both") == pytest.approx([0.25, 2.75])


def test_crossings_alternate_when_a_point_sits_on_the_level():
    t = [0, 1, 2, 3, 4]
    v = [0, 1, 0, 1, 0]

    assert measure.crossings(t, v, 1, "rise") == pytest.approx([1, 3])
    assert measure.crossings(t, v, 1, "fall") == pytest.approx([1, 3])


def test_crossings_at_repeated_time():
    t = [0, 1, 1, 2]
    v = [0, 0, 2, 2]

    assert measure.crossings(t, v, 1) == pytest.approx([1])


def test_crossings_none():
    assert len(measure.crossings([0, 1], [0, 0.5], 1)) == 0


@pytest.mark.parametrize("t, v, level, edge", [
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([0, 1, 2], [0, 1, 0], 0.5, "Rise"),
    ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], np.nan, "rise"),
    ([0], [0], 0.5, "rise"),
])
def test_crossings_bad_input(t, v, level, edge):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, level, edge)


def test_clock_edges_at_half_vdd():
    t = [0, 1, 2, 3, 4, 5]
    v = [0, 1.8, 1.8, 0, 0, 1.2]

    assert measure.clock_edges(t, v, VDD) == pytest.approx([0.5, 4.75])


def test_clock_edges_missing():
    with pytest.raises(MeasureError):
        measure.clock_edges([0, 1, 2], [0, 0.8, 0], VDD)


def test_bits_at():
    t = [0, 1, 2, 3]
    low_then_high = [0, 0, 1.8, 1.8]
    high_then_low = [1.8, 1.8, 0, 0]

    matrix = measure.bits_at(t, [low_then_high, high_then_low], [0.5, 1.4, 1.6, 3], 0.9)

    assert matrix.tolist() == [[0, 1], [0, 1], [1, 0], [1, 0]]


@pytest.mark.parametrize("times", [[-0.1], [1, 3.01], [np.nan]])
def test_bits_at_outside_data(times):
    with pytest.raises(MeasureError):
        measure.bits_at([0, 1, 2, 3], [[0, 0, 1.8, 1.8]], times, 0.9)


def test_bits_at_short_bit():
    with pytest.raises(MeasureError):
        measure.bits_at([0, 1, 2, 3], [[0, 0, 1.8]], [1], 0.9)


# Nominal transfer

def test_nominal_transfer():
    assert measure.nominal_code(8e-9) == pytest.approx(6.1)
    assert measure.nominal_code(-8e-9) == pytest.approx(2.9)
    assert measure.nominal_code(0) == pytest.approx(4.5)
    assert measure.time_from_code(6.1) == pytest.approx(8e-9)
    assert measure.time_from_code(3.06) == pytest.approx(-7.2e-9)


def test_code_error_sign_and_scale():
    assert measure.code_error_pct_fs(4.66, 0.8e-9) == pytest.approx(0, abs=1e-9)
    assert measure.code_error_pct_fs(4.66, 0) == pytest.approx(5)
    assert measure.code_error_pct_fs(4.66, -0.8e-9) == pytest.approx(10)
    assert measure.code_error_pct_fs(4.34, 0.8e-9) == pytest.approx(10)


def test_code_error_nan():
    with pytest.raises(MeasureError):
        measure.code_error_pct_fs(np.nan, 0)


# Inner PFD slips

def test_pfd_slips_counts_each_new_lead():
    ckp = [1, 2, 3, 4]

    assert measure.pfd_slips(ckp, [], [0], 0, 10) == 3
    assert measure.pfd_slips([], ckp, [0], 0, 10) == 3


def test_pfd_slips_window():
    ckp = [1, 2, 3, 4]

    assert measure.pfd_slips(ckp, [], [0], 2.5, 10) == 2
    assert measure.pfd_slips(ckp, [], [0], 0, 3) == 1
    assert measure.pfd_slips(ckp, [], [0], 2, 3) == 1
    assert measure.pfd_slips(ckp, [], [0], 4.5, 10) == 0


def test_pfd_slips_other_sign_same_magnitude_is_not_new():
    ckp = [1, 2]
    ckn = [3, 4, 5, 6, 7]

    assert measure.pfd_slips(ckp, ckn, [0], 0, 10) == 2
    assert measure.pfd_slips(ckn, ckp, [0], 0, 10) == 2


def test_pfd_slips_restart_clears_the_count():
    ckp = [1, 2, 3, 4, 5]

    assert measure.pfd_slips(ckp, [], [0], 0, 10) == 4
    assert measure.pfd_slips(ckp, [], [0, 3.5], 0, 10) == 3
    assert measure.pfd_slips(ckp, [], [0, 2.5, 4.5], 0, 10) == 2


def test_pfd_slips_ignore_edges_before_release():
    assert measure.pfd_slips([1, 2, 3, 6], [5], [4], 0, 10) == 0
    assert measure.pfd_slips([1, 2, 3, 6, 7, 8], [5], [4], 0, 10) == 1


def test_pfd_slips_coincident_edges_cancel():
    assert measure.pfd_slips([1, 2, 3], [2, 3], [0], 0, 10) == 0


def test_pfd_slips_in_lock():
    ckp = np.arange(1, 100) * 15.0
    ckn = ckp + 7.0

    assert measure.pfd_slips(ckp, ckn, [0], 0, 2000) == 0
    assert measure.pfd_slips(ckn, ckp, [0], 0, 2000) == 0


@pytest.mark.parametrize("ckp, ckn, starts, t0, t1", [
    ([1, 2], [], [], 0, 10),
    ([1, 2], [], [0], 10, 10),
    ([1, 2], [], [0], 10, 0),
    ([2, 1], [], [0], 0, 10),
    ([1, np.nan], [], [0], 0, 10),
    ([1, 2], [], [3, 0], 0, 10),
])
def test_pfd_slips_bad_input(ckp, ckn, starts, t0, t1):
    with pytest.raises(MeasureError):
        measure.pfd_slips(ckp, ckn, starts, t0, t1)


# SRO advance

def test_sro_advances():
    clk = [0, 10, 20, 30]
    phases = [[] for _ in range(9)]
    phases[0] = [0, 5, 10, 15, 25]
    phases[4] = [9.9, 29.9]
    phases[8] = [30, 31]

    assert measure.sro_advances(phases, clk).tolist() == [3, 2, 2]


@pytest.mark.parametrize("phases, clk", [
    ([[1.0]] * 8, [0, 10]),
    ([[1.0]] * 10, [0, 10]),
    ([[1.0]] * 9, [0]),
    ([[1.0]] * 9, [10, 0]),
    ([[np.nan]] * 9, [0, 10]),
])
def test_sro_advances_bad_input(phases, clk):
    with pytest.raises(MeasureError):
        measure.sro_advances(phases, clk)


def test_sro_slips():
    assert measure.sro_slips([17, 18, 22, 27, 28]) == 2
    assert measure.sro_slips([28, 27, 22, 18, 17]) == 2
    assert measure.sro_slips([18, 27]) == 0
    assert measure.sro_slips([20, 21], low=21, high=21) == 1


def test_sro_slips_empty():
    with pytest.raises(MeasureError):
        measure.sro_slips([])


# Power

def test_mean_power_sign_and_units():
    t = [0, 1e-6]

    assert measure.mean_power_mw(t, [(1.8, -1e-4)], 0, 1e-6) == pytest.approx(0.18)
    assert measure.mean_power_mw(t, [(1.8, 1e-4)], 0, 1e-6) == pytest.approx(-0.18)


def test_mean_power_interpolated_ends():
    t = np.array([0, 1, 2, 3]) * 1e-9
    current = np.array([0, -1, -2, -3]) * 1e-3

    assert measure.mean_power_mw(t, [(1.0, current)], 0.5e-9, 2.5e-9) == pytest.approx(1.5)
    assert measure.mean_power_mw(t, [(1.0, current)], 2.5e-9, 3e-9) == pytest.approx(2.75)


def test_mean_power_sums_terms():
    t = np.array([0, 1, 2]) * 1e-9
    terms = [(1.8, np.array([-1, -1, -1]) * 1e-4), (np.array([1.0, 1.0, 1.0]), -2e-4)]

    assert measure.mean_power_mw(t, terms, 0, 2e-9) == pytest.approx(0.38)


def test_mean_power_trapezoid_not_mean_of_points():
    t = np.array([0, 1, 1.5, 2]) * 1e-9
    current = np.array([0, 0, -2e-3, -2e-3])

    assert measure.mean_power_mw(t, [(1.0, current)], 0, 2e-9) == pytest.approx(0.75)


@pytest.mark.parametrize("terms, t0, t1", [
    ([(1.8, -1e-4)], -1e-9, 1e-9),
    ([(1.8, -1e-4)], 0, 3e-9),
    ([(1.8, -1e-4)], 1e-9, 1e-9),
    ([(1.8, -1e-4)], 2e-9, 1e-9),
    ([], 0, 1e-9),
    ([(1.8, [-1e-4, -1e-4])], 0, 1e-9),
    ([(1.8, [-1e-4, np.nan, -1e-4])], 0, 1e-9),
])
def test_mean_power_bad_input(terms, t0, t1):
    with pytest.raises(MeasureError):
        measure.mean_power_mw(np.array([0, 1, 2]) * 1e-9, terms, t0, t1)


# Frequency and offset

def test_cycle_phase():
    rises = [0, 10, 20, 40]

    assert measure.cycle_phase(rises, [0, 5, 30, 40]) == pytest.approx([0, 0.5, 2.5, 3])


@pytest.mark.parametrize("rises, times", [
    ([0, 10, 20], [-1]),
    ([0, 10, 20], [21]),
    ([0], [0]),
    ([0, 10, 10], [5]),
    ([0, 10, 20], [np.nan]),
])
def test_cycle_phase_bad_input(rises, times):
    with pytest.raises(MeasureError):
        measure.cycle_phase(rises, times)


def test_frequency_difference():
    p_rises = np.arange(0, 60) * 10e-9
    n_rises = np.arange(0, 50) * 12.5e-9

    assert measure.frequency_difference(p_rises, n_rises, 5e-9, 505e-9) == pytest.approx(20e6)
    assert measure.frequency_difference(n_rises, p_rises, 5e-9, 505e-9) == pytest.approx(-20e6)


@pytest.mark.parametrize("t_a, t_b", [(5e-9, 5e-9), (505e-9, 5e-9), (5e-9, 700e-9)])
def test_frequency_difference_bad_window(t_a, t_b):
    p_rises = np.arange(0, 60) * 10e-9

    with pytest.raises(MeasureError):
        measure.frequency_difference(p_rises, p_rises, t_a, t_b)


def test_input_referred_offset():
    assert measure.input_referred_offset(1e5, 1.1e6, 1e-9) == pytest.approx(100e-12)
    assert measure.input_referred_offset(-1e5, 0.9e6, 1e-9) == pytest.approx(-100e-12)
    assert measure.input_referred_offset(2e5, 1.2e6, 2e-9) == pytest.approx(400e-12)


@pytest.mark.parametrize("df_zero, df_input, t_input", [
    (1e5, -0.9e6, 1e-9),
    (1e5, 1e5, 1e-9),
    (1e5, 1.1e6, 0),
    (1e5, 1.1e6, -1e-9),
    (np.nan, 1.1e6, 1e-9),
])
def test_input_referred_offset_bad_input(df_zero, df_input, t_input):
    with pytest.raises(MeasureError):
        measure.input_referred_offset(df_zero, df_input, t_input)


# Convert testbench

PERIOD = 20e-9
RAMP = 0.1e-9


def digital(grid, toggles, high):
    corners_t = [grid[0]]
    corners_v = [0.0]
    level = 0.0
    for toggle in toggles:
        corners_t += [toggle - RAMP / 2, toggle + RAMP / 2]
        corners_v += [level, high - level]
        level = high - level
    corners_t.append(grid[-1])
    corners_v.append(level)
    return np.interp(grid, corners_t, corners_v)


def convert_case(codes, advances, extra_ckp, discard=4, count=8, ckp_period=15e-9,
                 ckn_period=15e-9):
    """Synthetic convert waves, with CLK rising at 10 ns + k * 20 ns and RUN at 52 ns."""
    samples = len(codes)
    clk_rises = 10e-9 + PERIOD * np.arange(samples + 4)
    first_clk = 3
    end = clk_rises[-1] + 15e-9
    run_toggles = [52e-9]
    clk_toggles = np.sort(np.concatenate([clk_rises, clk_rises + PERIOD / 2]))

    # CCOs in lock at 15 ns with CKN 5 ns behind, plus the chosen extra CKP pulses
    ckp_rises = 55e-9 + ckp_period * np.arange(int((end - 60e-9) / ckp_period))
    ckn_rises = 60e-9 + ckn_period * np.arange(int((end - 65e-9) / ckn_period))
    ckp_rises = np.sort(np.concatenate([ckp_rises, extra_ckp]))
    ckp_toggles = np.sort(np.concatenate([ckp_rises, ckp_rises + 0.5e-9]))
    ckn_toggles = np.sort(np.concatenate([ckn_rises, ckn_rises + 0.5e-9]))

    # SRO transitions spread evenly over each sample, stage by stage
    ph_toggles = [[] for _ in range(9)]
    stage = 0
    for sample, advance in enumerate(advances):
        start = clk_rises[first_clk + sample]
        for instant in start + 0.3e-9 + np.arange(advance) * (PERIOD - 0.6e-9) / advance:
            ph_toggles[stage].append(instant)
            stage = (stage + 1) % 9

    # D settles 2 ns after each rising CLK edge
    d_toggles = [[] for _ in range(9)]
    state = np.zeros(9, bool)
    for sample, code in enumerate(codes):
        wanted = np.arange(9) < code
        for bit in np.flatnonzero(wanted != state):
            d_toggles[bit].append(clk_rises[first_clk + sample] + 2e-9)
        state = wanted

    breakpoints = np.concatenate(
        [clk_toggles, run_toggles, ckp_toggles, ckn_toggles]
        + [np.array(toggles) for toggles in ph_toggles + d_toggles])
    grid = np.concatenate([[0.0, end], np.arange(0, end, 1e-9),
                           breakpoints - RAMP / 2, breakpoints + RAMP / 2])
    grid = np.unique(grid[(grid >= 0) & (grid <= end)])

    columns = {
        "clk": digital(grid, clk_toggles, VDD),
        "run": digital(grid, run_toggles, VDD),
        "ckp": digital(grid, ckp_toggles, VDD),
        "ckn": digital(grid, ckn_toggles, VDD),
    }
    for number in range(9):
        columns[f"ph{number}"] = digital(grid, ph_toggles[number], VDD)
        columns[f"d{number}"] = digital(grid, d_toggles[number], VDD)

    # VDDA draws more outside the counted window, VDDD ramps linearly inside it
    t0 = clk_rises[first_clk + discard]
    t1 = clk_rises[first_clk + discard + count]
    inside = (grid >= t0) & (grid <= t1)
    columns["ivdda"] = np.where(inside, -100e-6, -1e-3)
    columns["ivddd"] = -np.interp(grid, [t0, t1], [0, 40e-6]) - np.where(inside, 0, 1e-3)

    names = ["time"] + list(columns)
    return Waves(names, np.column_stack([grid] + list(columns.values())))


DISCARD = 4
COUNT = 8
# the discarded and trailing samples are far off, to catch a shifted window
CODES = [9, 9, 9, 9] + [4, 5, 4, 5, 6, 4, 5, 5] + [0]
ADVANCES = [40, 40, 40, 40] + [22, 23, 22, 30, 24, 22, 17, 23] + [40]


def test_convert_figures():
    waves = convert_case(CODES, ADVANCES, extra_ckp=[200e-9])

    figures = measure.convert_figures(waves, 1e-9, VDD, VDD, discard=DISCARD, count=COUNT)

    assert figures["mean_code"] == pytest.approx(38 / 8)
    assert figures["code_error_pct_fs"] == pytest.approx(1.5625)
    assert figures["pfd_slips"] == 1
    assert figures["sro_slips"] == 2
    assert figures["power_mw"] == pytest.approx(0.18 + 0.036 + 0.018)


def test_convert_figures_rings_and_code_sum():
    waves = convert_case(CODES, ADVANCES, extra_ckp=[], ckp_period=15e-9, ckn_period=19.5e-9)

    figures = measure.convert_figures(waves, 1e-9, VDD, VDD, discard=DISCARD, count=COUNT)

    assert figures["code_sum"] == 38
    assert figures["ts"] == pytest.approx(20e-9)
    assert figures["ring_p_mhz"] == pytest.approx(1e3 / 15)
    assert figures["ring_n_mhz"] == pytest.approx(1e3 / 19.5)
    assert figures["ring_fs_distance_mhz"] == pytest.approx(1e3 / 19.5 - 50)
    assert list(figures["codes"]) == CODES[DISCARD:DISCARD + COUNT]
    assert len(figures["theta1"]) == COUNT + 1


def test_convert_figures_ring_distance_either_ring():
    waves = convert_case(CODES, ADVANCES, extra_ckp=[], ckp_period=19.8e-9, ckn_period=15e-9)

    figures = measure.convert_figures(waves, 1e-9, VDD, VDD, discard=DISCARD, count=COUNT)

    assert figures["ring_fs_distance_mhz"] == pytest.approx(1e3 / 19.8 - 50)


def test_convert_figures_theta1():
    waves = convert_case(CODES, ADVANCES, extra_ckp=[200e-9])

    figures = measure.convert_figures(waves, 1e-9, VDD, VDD, discard=DISCARD, count=COUNT)

    # CKP gains a whole cycle at 200 ns, between the fourth and fifth counted edges
    assert figures["theta1_change"] == pytest.approx(1.0)
    assert figures["theta1_drift"] == pytest.approx(0.75)


def test_convert_figures_theta1_still():
    waves = convert_case(CODES, ADVANCES, extra_ckp=[])

    figures = measure.convert_figures(waves, 1e-9, VDD, VDD, discard=DISCARD, count=COUNT)

    assert figures["theta1_change"] == pytest.approx(0.0, abs=1e-9)
    assert figures["theta1_drift"] == pytest.approx(0.0, abs=1e-9)


def test_convert_figures_sign_of_tin():
    waves = convert_case(CODES, ADVANCES, extra_ckp=[])

    figures = measure.convert_figures(waves, -1e-9, VDD, VDD, discard=DISCARD, count=COUNT)

    assert figures["code_error_pct_fs"] == pytest.approx(14.0625)
    assert figures["pfd_slips"] == 0


def test_convert_figures_two_slips():
    waves = convert_case(CODES, ADVANCES, extra_ckp=[200e-9, 201e-9])

    figures = measure.convert_figures(waves, 1e-9, VDD, VDD, discard=DISCARD, count=COUNT)

    assert figures["pfd_slips"] == 2


def test_convert_figures_slip_outside_window():
    waves = convert_case(CODES, ADVANCES, extra_ckp=[80e-9])

    figures = measure.convert_figures(waves, 1e-9, VDD, VDD, discard=DISCARD, count=COUNT)

    assert figures["pfd_slips"] == 0


def test_convert_figures_too_short():
    waves = convert_case(CODES, ADVANCES, extra_ckp=[])

    with pytest.raises(MeasureError, match="CLK edges"):
        measure.convert_figures(waves, 1e-9, VDD, VDD, discard=DISCARD, count=COUNT + 4)


def test_convert_figures_missing_column():
    waves = convert_case(CODES, ADVANCES, extra_ckp=[])
    names = [name for name in waves.names if name != "d8"]
    data = np.column_stack([waves[name] for name in names])

    with pytest.raises(WaveError, match="d8"):
        measure.convert_figures(Waves(names, data), 1e-9, VDD, VDD, discard=DISCARD, count=COUNT)


def test_convert_figures_run_never_rises():
    waves = convert_case(CODES, ADVANCES, extra_ckp=[])
    data = np.column_stack([np.zeros(len(waves.time)) if name == "run" else waves[name]
                            for name in waves.names])

    with pytest.raises(MeasureError, match="RUN"):
        measure.convert_figures(Waves(waves.names, data), 1e-9, VDD, VDD,
                                discard=DISCARD, count=COUNT)


# First integrator and the corrected reading

def test_theta1_lead_and_lag():
    ckp = np.arange(0, 200e-9, 15e-9)
    ckn = ckp + 5e-9

    assert measure.theta1(ckp, ckn, [20e-9, 100e-9]) == pytest.approx([1 / 3, 1 / 3])
    assert measure.theta1(ckn, ckp, [20e-9, 100e-9]) == pytest.approx([-1 / 3, -1 / 3])


def test_theta1_outside_the_edges():
    ckp = np.arange(0, 200e-9, 15e-9)

    with pytest.raises(MeasureError):
        measure.theta1(ckp, ckp + 5e-9, [2e-9])


def test_corrected_reading():
    gain = 14.4e6 / 8e-9
    # 0.1 cycle over 128 samples of 20 ns at this gain is 21.7 ps of input
    assert measure.corrected_reading(4.5, 0.1, gain, 128) == pytest.approx(21.70e-12, rel=1e-3)
    assert measure.corrected_reading(4.5, -0.1, gain, 128) == pytest.approx(-21.70e-12, rel=1e-3)
    assert measure.corrected_reading(4.6, 0.0, gain, 128) == pytest.approx(0.5e-9)
    assert measure.corrected_reading(4.6, 0.1, gain, 64) == pytest.approx(0.5e-9 + 43.40e-12,
                                                                          rel=1e-4)


@pytest.mark.parametrize("args", [
    (4.5, 0.1, 0.0, 128),
    (4.5, 0.1, -1.8e15, 128),
    (4.5, np.nan, 1.8e15, 128),
    (np.inf, 0.1, 1.8e15, 128),
    (4.5, 0.1, 1.8e15, 0),
])
def test_corrected_reading_bad_input(args):
    with pytest.raises(MeasureError):
        measure.corrected_reading(*args)


def test_corrected_reading_uses_its_ts():
    gain = 14.4e6 / 8e-9
    assert measure.corrected_reading(4.5, 0.1, gain, 128, 40e-9) == pytest.approx(10.85e-12,
                                                                                   rel=1e-3)


# Ring frequency

def test_ring_frequency_fits_the_window():
    rises = np.concatenate([np.arange(0, 100e-9, 10e-9), 100e-9 + np.arange(60) / 49.2e6])
    wobble = 0.2e-9 * np.sin(np.arange(len(rises)))

    assert measure.ring_frequency(rises, 120e-9, 1.2e-6) == pytest.approx(49.2e6, abs=5e3)
    assert measure.ring_frequency(rises + wobble, 120e-9, 1.2e-6) == pytest.approx(49.2e6,
                                                                                 rel=2e-3)
    assert measure.ring_frequency(rises, 0, 90e-9) == pytest.approx(100e6)


@pytest.mark.parametrize("rises, t0, t1", [
    (np.arange(10) * 20e-9, 0, 30e-9),
    (np.arange(10) * 20e-9, 100e-9, 100e-9),
    (np.arange(10)[::-1] * 20e-9, 0, 200e-9),
    ([0, 20e-9, np.nan, 60e-9], 0, 200e-9),
    (np.arange(10) * 20e-9, 0, np.nan),
])
def test_ring_frequency_bad_input(rises, t0, t1):
    with pytest.raises(MeasureError):
        measure.ring_frequency(rises, t0, t1)


@pytest.mark.parametrize("frequencies, distance", [
    ([49.2e6, 52e6], 0.8e6),
    ([52e6, 49.2e6], 0.8e6),
    ([65e6, 64.8e6], 14.8e6),
    ([64.8e6, 65e6], 14.8e6),
    ([101e6], 1e6),
    ([74e6], 24e6),
    ([76e6], 24e6),
])
def test_sample_rate_distance(frequencies, distance):
    assert measure.sample_rate_distance(frequencies, 50e6) == pytest.approx(distance)


@pytest.mark.parametrize("frequencies, fs", [
    ([], 50e6), ([49e6], 0.0), ([49e6, np.nan], 50e6), ([-49e6], 50e6),
])
def test_sample_rate_distance_bad_input(frequencies, fs):
    with pytest.raises(MeasureError):
        measure.sample_rate_distance(frequencies, fs)


# The loop's own input gain

def loop_window(weight, lags=(1.0, 0.0), input_code=5.3, count=128, seed=3):
    """theta1 at count + 1 edges and the codes, for a DAC of the given pull.

    The step between edges k and k + 1 takes lags[0] of code k and lags[1] of code k - 1.
    """
    codes = np.random.default_rng(seed).integers(3, 8, count + 1).astype(float)
    acting = lags[0] * codes[1:] + lags[1] * codes[:-1]
    steps = weight * (input_code - acting)
    return np.concatenate([[0.25], 0.25 + np.cumsum(steps)]), codes[1:]


@pytest.mark.parametrize("weight", [0.02, 0.04, 0.18])
@pytest.mark.parametrize("lags", [(1.0, 0.0), (0.8, 0.2), (0.6, 0.4)])
def test_dac_weight(weight, lags):
    theta, codes = loop_window(weight, lags)

    assert measure.dac_weight(theta, codes) == pytest.approx(weight, rel=1e-9)


def test_dac_weight_through_ring_interpolation():
    # each edge reads a little of the next code, as theta1 is interpolated between ring edges
    theta, codes = loop_window(0.05)
    theta[1:-1] -= 0.004 * (codes[1:] - 5)

    assert measure.dac_weight(theta, codes) == pytest.approx(0.05, rel=1e-9)


def test_loop_input_gain():
    theta, codes = loop_window(0.18)

    # 0.18 cycle per 5 ns code in a 20 ns sample is 1.8e15 Hz/s
    assert measure.loop_input_gain(theta, codes, 20e-9) == pytest.approx(1.8e15)
    assert measure.loop_input_gain(theta, codes, 40e-9) == pytest.approx(0.9e15)


def test_dac_weight_wrong_way():
    theta, codes = loop_window(0.05)

    with pytest.raises(MeasureError, match="wrong way"):
        measure.dac_weight(-theta, codes)


@pytest.mark.parametrize("codes", [
    np.full(128, 5.0),
    np.tile([4.0, 5.0], 64),
])
def test_dac_weight_codes_too_still(codes):
    theta = np.linspace(0, 0.1, 129)

    with pytest.raises(MeasureError, match="vary"):
        measure.dac_weight(theta, codes)


def test_dac_weight_bad_input():
    theta, codes = loop_window(0.05)
    garbled = theta.copy()
    garbled[40] = np.nan

    for args in [(theta[:-1], codes), (garbled, codes), (theta[:6], codes[:5]),
                 (theta, codes[:, None])]:
        with pytest.raises(MeasureError):
            measure.dac_weight(*args)
    with pytest.raises(MeasureError):
        measure.loop_input_gain(theta, codes, 0.0)


def window_figures(weight, input_code, seed=3):
    theta, codes = loop_window(weight, (1.0, 0.0), input_code, seed=seed)
    return {"theta1": theta, "codes": codes, "ts": 20e-9, "mean_code": float(np.mean(codes)),
            "theta1_change": float(theta[-1] - theta[0])}


def test_corrected_figures():
    # theta1 holds exactly what the codes missed of a 5.3 code input, that is +4 ns
    figures = window_figures(0.18, 5.3)
    raw = measure.code_error_pct_fs(figures["mean_code"], 4e-9)

    corrected = measure.corrected_figures(figures, 4e-9)

    assert raw > 0.5
    assert corrected["code_error_corrected_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    assert corrected["input_gain_mhz_per_ns"] == pytest.approx(1.8)
    assert corrected["code_sum_corrected"] == pytest.approx(5.3 * len(figures["codes"]))
    assert figures["mean_code"] * len(figures["codes"]) < corrected["code_sum_corrected"] - 2
    assert measure.corrected_figures(figures, 3.5e-9)["code_error_corrected_pct_fs"] == \
        pytest.approx(3.125)
    assert measure.corrected_figures(figures, 4.5e-9)["code_error_corrected_pct_fs"] == \
        pytest.approx(3.125)


def test_corrected_figures_negative_input():
    figures = window_figures(0.05, 3.1)

    corrected = measure.corrected_figures(figures, -7.0e-9)

    assert corrected["code_error_corrected_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    assert corrected["input_gain_mhz_per_ns"] == pytest.approx(0.5)
    assert corrected["code_sum_corrected"] == pytest.approx(3.1 * len(figures["codes"]))


def test_corrected_figures_bad_input():
    figures = window_figures(0.05, 5.3)
    figures["theta1"] = -figures["theta1"]

    with pytest.raises(MeasureError):
        measure.corrected_figures(figures, 4e-9)
    with pytest.raises(MeasureError):
        measure.corrected_figures(window_figures(0.05, 5.3), np.nan)
    with pytest.raises(KeyError):
        measure.corrected_figures({"codes": [5] * 10}, 0.0)


def test_code_distance_both_orders():
    # 0.064 code is 320 ps, 2% of the 16 ns span
    assert measure.code_distance_pct_fs(4.564, 4.5) == pytest.approx(2.0)
    assert measure.code_distance_pct_fs(4.5, 4.564) == pytest.approx(2.0)
    assert measure.code_distance_pct_fs(3.06, 3.028) == pytest.approx(1.0)


def test_code_distance_refuses_a_missing_code():
    with pytest.raises(measure.MeasureError):
        measure.code_distance_pct_fs(np.nan, 4.5)
    with pytest.raises(measure.MeasureError):
        measure.code_distance_pct_fs(4.5, None)
