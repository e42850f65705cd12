import numpy as np
import pytest
from fakes import FakeWaves
from test_blocks_common import VDDD, lagged_phase, pulses, stage_waves

from tdc.blocks import cco_curve, common
from tdc.measure import MeasureError

ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "/h/header.spice",
       "SIGNOFF_NETLIST": "/h/cells.spice", "SIGNOFF_VDDD": "1.8", "SIGNOFF_VDD": "1.8"}


def test_held_levels_change_only_where_the_level_does():
    starts = [5e-9, 70e-9, 125e-9, 180e-9]
    source = cco_curve.held_levels("vpa", "pa_src", ["0", "0", "{vddd}"], starts)

    assert source == "vpa pa_src 0 pwl(0 0 1.250000e-07 0 1.252000e-07 {vddd})"
    assert cco_curve.held_levels("vup", "up_src", ["{vddd}"] * 3, starts) == "vup up_src 0 {vddd}"


def test_fixture_sources_are_inverted():
    plateau = cco_curve.Plateau(17, True, False, "AC", 50e-9, 25e-9)
    sources = cco_curve.fixture_sources([plateau], [0.0])
    lines = {line.split()[0]: line.split()[-1] for line in sources}

    assert [lines[f"vtrim{b}"] for b in range(5)] == ["0", "{vddd}", "{vddd}", "{vddd}", "0"]
    assert (lines["vup"], lines["vdn"]) == ("0", "{vddd}")
    assert (lines["vpa"], lines["vpb"], lines["vpc"]) == ("0", "{vddd}", "0")


def test_plateaus_begin_where_the_last_ends():
    for plateaus in cco_curve.CCO_DECKS:
        starts = cco_curve.plateau_starts(plateaus)

        assert starts[0] == cco_curve.CCO_EN
        assert np.diff(starts) == pytest.approx([p.length for p in plateaus])


def test_decks_take_their_timing_and_never_switch_the_trim():
    timing = cco_curve.Timing(50e-12, 1e-4, 45e-9, 30e-9, 70e-9, 400e-9)
    decks = cco_curve.cco_decks(timing, slow=(0, 3))

    assert [len(deck) for deck in decks] == [len(cco_curve.CCO_SETTINGS), 1, 1]
    assert [deck[0].trim for deck in decks] == [16, 31, 0]
    for deck in decks:
        assert {p.trim for p in deck} == {deck[0].trim}
    assert (decks[0][0].settle, decks[0][0].length) == pytest.approx((45e-9, 445e-9))
    assert (decks[0][3].settle, decks[0][3].length) == pytest.approx((30e-9, 430e-9))
    assert (decks[0][1].settle, decks[0][1].length) == pytest.approx((30e-9, 100e-9))
    assert (decks[1][0].settle, decks[1][0].length) == pytest.approx((45e-9, 115e-9))
    assert cco_curve.CCO_PLATEAUS == tuple(p for deck in cco_curve.CCO_DECKS for p in deck)


def test_slow_beats_are_the_settings_one_cell_from_zero_input():
    p, _ = offsets(8.0e-6, 8.4e-6, cco_curve.CCO_DECKS[0])

    assert sorted(np.flatnonzero(np.abs(p) < 2e-6)) == sorted(cco_curve.CCO_SLOW_BEATS)


def test_trim_sinks_set_bits_on_sump():
    bits = np.array([1.0, 2.0, 4.0, 8.0, 16.0])

    assert cco_curve.trim_sinks(bits, 16) == (16.0, 15.0)
    assert cco_curve.trim_sinks(bits, 5) == (5.0, 26.0)
    with pytest.raises(MeasureError, match="outside 0 to 31"):
        cco_curve.trim_sinks(bits, 32)


UNITS = [2.0e-6] * 8 + [2.2e-6]
BITS = [20e-9, 40e-9, 80e-9, 160e-9, 320e-9]


@pytest.mark.parametrize("tails", [(8.0e-6, 8.4e-6), (8.4e-6, 8.0e-6)])
def test_node_sinks_follow_the_steering(tails):
    up, dn = tails
    def sinks(up_in, dn_in, groups):
        plateau = cco_curve.Plateau(16, up_in, dn_in, groups, 0, 0)
        return cco_curve.node_sinks(plateau, up, dn, UNITS, BITS)

    mid = sinks(False, False, "A")
    with_up = sinks(True, False, "A")
    with_dn = sinks(False, True, "A")
    cell_c = sinks(False, False, "AC")

    assert mid == pytest.approx((320e-9 + up + 8e-6, 300e-9 + dn + 10.2e-6))
    assert with_up[0] == pytest.approx(mid[0] - up)
    assert with_up[1] == pytest.approx(mid[1] + up)
    assert with_dn[0] == pytest.approx(mid[0] + dn)
    assert with_dn[1] == pytest.approx(mid[1] - dn)
    assert cell_c[0] - mid[0] == pytest.approx(2.2e-6)
    for sinks in (mid, with_up, with_dn, cell_c):
        assert sum(sinks) == pytest.approx(up + dn + sum(UNITS) + sum(BITS))


def test_ring_curve_sorts_and_checks():
    currents, frequencies = cco_curve.ring_curve(56e-6, [16e-6, 34e-6, 0.0], [66e6, 42e6, 84e6])

    assert currents == pytest.approx([22e-6, 40e-6, 56e-6])
    assert frequencies == pytest.approx([42e6, 66e6, 84e6])
    with pytest.raises(MeasureError, match="does not rise"):
        cco_curve.ring_curve(56e-6, [16e-6, 34e-6, 0.0], [66e6, 70e6, 84e6])
    with pytest.raises(MeasureError, match="same node current"):
        cco_curve.ring_curve(56e-6, [16e-6, 16e-6, 0.0], [66e6, 67e6, 84e6])
    with pytest.raises(MeasureError, match="one frequency"):
        cco_curve.ring_curve(56e-6, [16e-6, 0.0], [66e6, 67e6, 84e6])


def test_curve_slope_of_a_straight_curve():
    currents = np.array([20e-6, 40e-6, 60e-6])

    assert cco_curve.curve_slope(currents, 1.2e12 * currents, 40e-6, 2e-6) == pytest.approx(1.2e12)


PLATEAUS = (cco_curve.Plateau(16, False, False, "A", 105e-9, 25e-9),
            cco_curve.Plateau(16, False, False, "AB", 105e-9, 25e-9),
            cco_curve.Plateau(16, False, False, "", 105e-9, 25e-9))
P_RUN, N_RUN = [66e6, 57e6, 75e6], [46e6, 73e6, 54e6]


def pair_waves(tau, p_frequencies, n_frequencies, switch_delay=0.3e-9):
    t = np.arange(0, cco_curve.plateau_starts(PLATEAUS)[-1] + 1e-9, 5e-12)
    starts = cco_curve.plateau_starts(PLATEAUS)
    instants = [starts[k] + switch_delay for k in (1, 2)]
    columns = {"sump": np.full_like(t, 0.85), "sumn": np.full_like(t, 0.84),
               "ad": pulses(t, [(0, instants[1])]), "bd": pulses(t, [(instants[0], instants[1])]),
               "cd": np.zeros_like(t)}
    for ring, frequencies, supply in (("p", p_frequencies, 0.85), ("n", n_frequencies, 0.84)):
        steps = [(instant, b - a) for instant, a, b in zip(instants, frequencies, frequencies[1:])]
        phase = lagged_phase(t, frequencies[0], steps, tau)
        for i, wave in enumerate(stage_waves(t, phase, supply), 1):
            columns[f"{ring}{i}"] = wave
    return FakeWaves(t, columns)


def test_ring_runs_and_the_pair_lag():
    data = pair_waves(4.5e-9, P_RUN, N_RUN)

    runs = cco_curve.ring_runs(data, PLATEAUS)
    steps = cco_curve.cco_steps(data, runs, VDDD, PLATEAUS, (1, 2))

    assert [f.frequency for f in runs["p"].fits] == pytest.approx(P_RUN, rel=1e-3)
    assert [f.frequency for f in runs["n"].fits] == pytest.approx(N_RUN, rel=1e-3)
    assert runs["n"].voltages[0] == pytest.approx(0.84)
    assert common.lag(steps["p"] + steps["n"]) == pytest.approx(4.5e-9, rel=0.03)


def test_a_step_that_moves_more_than_the_dac_is_refused():
    data = pair_waves(4.5e-9, P_RUN, N_RUN)
    runs = cco_curve.ring_runs(data, PLATEAUS)
    moved = (PLATEAUS[0], PLATEAUS[1]._replace(trim=17), PLATEAUS[2])

    with pytest.raises(MeasureError, match="more than the DAC"):
        cco_curve.cco_steps(data, runs, VDDD, moved, (1,))


def test_switching_instant_needs_the_group_to_switch():
    data = pair_waves(4.5e-9, P_RUN, N_RUN)
    start = cco_curve.plateau_starts(PLATEAUS)[1]

    instant = cco_curve.switching_instant(data, PLATEAUS[0], PLATEAUS[1], start, VDDD)

    assert instant == pytest.approx(start + 0.3e-9, abs=2e-12)
    with pytest.raises(MeasureError, match="moves no DAC group"):
        cco_curve.switching_instant(data, PLATEAUS[0], PLATEAUS[0], start, VDDD)
    with pytest.raises(MeasureError, match="no both edge"):
        cco_curve.switching_instant(data, PLATEAUS[0], PLATEAUS[0]._replace(groups="AC"), start,
                                    VDDD)


def test_cco_deck_takes_the_step_ceiling_and_reltol():
    timing = cco_curve.Timing(50e-12, 1e-4, 40e-9, 30e-9, 60e-9, 400e-9)
    plateaus = cco_curve.cco_decks(timing)[0]
    deck = cco_curve.cco_deck(ENV, plateaus, timing)
    stop = cco_curve.plateau_starts(plateaus)[-1] + 1e-9

    assert ".option klu reltol=0.0001" in deck
    assert f"tran 5e-11 {stop:.6e}" in deck


def test_cco_deck_puts_the_fixture_after_every_source():
    deck = cco_curve.cco_deck(ENV)

    # the mismatch sample draws its devices in netlist order, as in the trim bench
    assert deck.index("xf vdda") > deck.index("ven en_src") > deck.index("vpc pc_src")


# Held operating point and noise


# Settings and read error

ZERO_TAILS = [(8.0e-6, 8.4e-6), (8.4e-6, 8.0e-6)]


def offsets(tail_up, tail_dn, plateaus=cco_curve.CCO_PLATEAUS):
    """Each ring's node current (A) on each plateau less its zero-input current."""
    sinks = [cco_curve.node_sinks(p, tail_up, tail_dn, UNITS, BITS) for p in plateaus]
    trim_p, trim_n = cco_curve.trim_sinks(np.array(BITS), 16)
    half = sum(UNITS) / 2
    zero = (trim_p + tail_up + half, trim_n + tail_dn + half)
    return [np.array([zero[side] - s[side] for s in sinks]) for side in range(2)]


@pytest.mark.parametrize("tails", ZERO_TAILS)
def test_settings_put_four_points_near_each_zero_input_current(tails):
    for ring in offsets(*tails):
        assert np.sum(np.abs(ring) <= 10e-6) >= 4
        assert np.sum((ring > 0) & (ring <= 10e-6)) >= 2
        assert np.sum((ring < 0) & (ring >= -10e-6)) >= 2


@pytest.mark.parametrize("tails", ZERO_TAILS)
def test_ends_reach_the_loop_at_trim_codes_0_and_31(tails):
    up, dn = tails
    p, n = offsets(up, dn)
    trim_p, trim_n = cco_curve.trim_sinks(np.array(BITS), 16)
    reach = sum(UNITS) / 2 + sum(BITS)

    assert np.argmin(p) == len(p) - 2 and np.argmax(p) == len(p) - 1
    assert np.argmax(n) == len(n) - 2 and np.argmin(n) == len(n) - 1
    assert np.min(p) == pytest.approx(-(dn + reach - trim_p), abs=1e-12)
    assert np.max(p) == pytest.approx(up + reach - trim_n, abs=1e-12)
    assert np.min(n) == pytest.approx(-(up + reach - trim_n), abs=1e-12)
    assert np.max(n) == pytest.approx(dn + reach - trim_p, abs=1e-12)


def run_of(p, n):
    fits = {ring: [common.Fit(f, 0.0, np.zeros(18), 0.0) for f in values]
            for ring, values in (("p", p), ("n", n))}
    return {ring: cco_curve.RingRun(fits[ring], [0.8] * len(fits[ring])) for ring in fits}


def test_read_errors_keep_their_sign_and_ring():
    errors = cco_curve.read_errors(run_of([66e6, 57e6], [64e6, 73e6]),
                                   run_of([66.001e6, 56.995e6], [64e6, 73.002e6]))

    assert errors["p"] == pytest.approx([-1e3, 5e3], abs=1e-3)
    assert errors["n"] == pytest.approx([0.0, -2e3], abs=1e-3)


def test_read_errors_need_every_plateau_and_a_number():
    with pytest.raises(MeasureError, match="1 plateaus against 2"):
        cco_curve.read_errors(run_of([66e6], [64e6]), run_of([66e6, 57e6], [64e6, 73e6]))
    with pytest.raises(MeasureError, match="no finite"):
        cco_curve.read_errors(run_of([66e6, float("nan")], [64e6, 73e6]),
                              run_of([66e6, 57e6], [64e6, 73e6]))


def test_ring_beat_needs_most_of_a_period_in_the_window():
    assert cco_curve.ring_beat(66e6, 64e6, 100e-9, 480e-9) == pytest.approx(2e6)
    assert cco_curve.ring_beat(64e6, 66e6, 100e-9, 480e-9) == pytest.approx(2e6)
    with pytest.raises(MeasureError, match="too slow for the 360 ns window"):
        cco_curve.ring_beat(66e6, 64e6, 100e-9, 460e-9)


def test_the_fit_removes_the_pull_between_the_rings():
    plateau = (cco_curve.Plateau(16, False, False, "A", 360e-9, 20e-9),)
    t = np.arange(0, cco_curve.plateau_starts(plateau)[-1] + 1e-9, 10e-12)
    columns = {"sump": np.full_like(t, 0.85), "sumn": np.full_like(t, 0.84)}
    for ring, frequency, sign in (("p", 66e6, 1), ("n", 63.6e6, -1)):
        # each ring swings by 10 kHz with the phase between them
        phase = frequency * t + sign * 10e3 / (2 * np.pi * 2.4e6) * np.sin(2 * np.pi * 2.4e6 * t)
        for i, wave in enumerate(stage_waves(t, phase), 1):
            columns[f"{ring}{i}"] = wave
    data = FakeWaves(t, columns)

    runs = cco_curve.ring_runs(data, plateau)
    start = cco_curve.CCO_EN + 20e-9
    partial = common.fit_frequency(common.edge_trains(
        t, [data[f"p{i}"] for i in range(1, 10)], 0.85 / 2), start, start + 300e-9)

    assert runs["p"].frequencies()[0] == pytest.approx(66e6, abs=1e3)
    assert runs["n"].frequencies()[0] == pytest.approx(63.6e6, abs=1e3)
    assert abs(partial.frequency - 66e6) > 3e3
