import json
import math
from pathlib import Path

import numpy as np
import pytest
from fakes import FakeWaves

from tdc import blockfigures as bf
from tdc import loopmodel
from tdc.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "block_netlist.spice").read_text()
VDDD = 1.8
ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "/h/header.spice",
       "SIGNOFF_NETLIST": "/h/cells.spice", "SIGNOFF_VDDD": "1.8", "SIGNOFF_VDD": "1.8"}


# Synthetic rings

def stage_waves(t, phase, supply=VDDD):
    """Nine stages of a ring at the given phase (cycles) for each time.

    The stages are spaced unevenly and sit high longer than low, so rising and falling
    edges are not evenly spaced either.
    """
    stages = []
    for i in range(9):
        angle = 2 * np.pi * phase - np.pi * i * 8 / 9 + 0.07 * (-1) ** i
        stages.append(supply / 2 * (1 + np.tanh(6 * (np.sin(angle) + 0.25))))
    return stages


def lagged_phase(t, f0, steps, tau):
    """Phase (cycles) of a ring at f0 following steps (instant, change) through a lag tau."""
    phase = f0 * t
    for instant, change in steps:
        after = np.clip(t - instant, 0, None)
        phase = phase + change * (after - (tau * (1 - np.exp(-after / tau)) if tau else 0))
    return phase


def ring_trains(t, phase):
    return bf.edge_trains(t, stage_waves(t, phase), VDDD / 2)


T = np.arange(0, 200e-9, 2e-12)


# Netlist

def test_subckt_calls_reads_the_first_definition_with_continuations():
    calls = bf.subckt_calls(NETLIST, "CCO_PAIR")

    assert len(calls) == 16
    assert calls[4] == bf.Call("x4", ("sumn", "vbcc", "csn", "vdda"), "sky130_fd_pr__pfet_01v8_lvt")
    assert all(c.name != "x0" or c.nets[2] == "tb4" for c in calls)


def test_subckt_calls_strips_inline_comments():
    cells = bf.subckt_calls(NETLIST, "dac_cell")

    assert [c.name for c in cells] == ["xms", "xmc", "xmp", "xmn"]
    assert cells[1].model == "sky130_fd_pr__nfet_01v8"


def test_missing_subckt_fails():
    with pytest.raises(MeasureError, match="no subcircuit sro"):
        bf.subckt_calls(NETLIST, "sro")


def test_call_without_a_subcircuit_fails():
    with pytest.raises(MeasureError, match="names no subcircuit"):
        bf.subckt_calls(".subckt a X\nX1 w=2\n.ends\n", "a")


def test_capacitors_mark_an_extracted_cell():
    assert bf.has_capacitors(NETLIST, "cco_pair")
    assert not bf.has_capacitors(NETLIST, "bias")


def test_device_path_names_the_kit_device():
    call = bf.Call("x85", ("sump", "vbcc", "csp", "vdda"), "sky130_fd_pr__pfet_01v8_lvt")

    assert bf.device_path("xf.xcco", call) == "m.xf.xcco.x85.msky130_fd_pr__pfet_01v8_lvt"


def test_centre_cascodes_on_each_node_either_way_round():
    onto_p, onto_n = bf.centre_cascodes(bf.subckt_calls(NETLIST, "cco_pair"))

    assert [c.name for c in onto_p] == ["x2", "x3"]
    assert [c.name for c in onto_n] == ["x4", "x5"]


def test_unequal_centre_cascodes_fail():
    calls = [c for c in bf.subckt_calls(NETLIST, "cco_pair") if c.name != "x5"]

    with pytest.raises(MeasureError, match="2 onto SUMP and 1 onto SUMN"):
        bf.centre_cascodes(calls)


def test_dac_cascodes_in_bit_order():
    cells = bf.dac_cascodes(NETLIST)

    assert [cell.name for cell, _ in cells] == [f"xc{bit}" for bit in range(9)]
    assert all(cascode.name == "xmc" for _, cascode in cells)


def test_dac_with_a_missing_bit_fails():
    text = NETLIST.replace("XC4 D4 DB4", "XC4 D9 DB4")

    with pytest.raises(MeasureError, match="DAC cells for bits"):
        bf.dac_cascodes(text)


def test_dac_cell_with_two_cascodes_fails():
    text = NETLIST.replace("XMS S VBN VSS", "XMS S VBNC VSS")

    with pytest.raises(MeasureError, match="2 devices with VBNC"):
        bf.dac_cascodes(text)


def test_switches_of_a_trim_bit_and_a_tail():
    calls = bf.subckt_calls(NETLIST, "cco_pair")

    assert [c.name for c in bf.switch_calls(calls, "tb4")] == ["x0", "x1"]
    assert [c.name for c in bf.switch_calls(calls, "tcb")] == ["x9", "x10"]
    with pytest.raises(MeasureError, match="1 switches join tsa"):
        bf.switch_calls(calls + [bf.Call("x99", ("sump", "g", "tsa", "vss"), "m")], "tsa")


def test_noise_groups():
    group = bf.noise_classes(bf.subckt_calls(NETLIST, "cco_pair"))

    assert group("m.xf.xcco.x12.msky130_fd_pr__nfet_01v8_lvt") == "hold"
    assert group("m.xf.xcco.x13.msky130_fd_pr__nfet_01v8") == "hold"
    assert group("m.xf.xcco.x14.msky130_fd_pr__pfet_01v8_lvt") == "ring"
    assert group("m.xf.xcco.x15.msky130_fd_pr__nfet_01v8_lvt") == "ring"
    assert group("m.xf.xcco.x2.msky130_fd_pr__pfet_01v8_lvt") == "source"
    assert group("m.xf.xdac.xc3.xms.msky130_fd_pr__nfet_01v8") == "dac"
    assert group("m.xf.xbias.xmnr0.msky130_fd_pr__nfet_01v8") == "source"


# Frequency fits

def test_fit_frequency_known_answer():
    fit = bf.fit_frequency(ring_trains(T, 66.5e6 * T), 30e-9, 70e-9)

    assert fit.frequency == pytest.approx(66.5e6, rel=1e-5)
    assert fit.residual < 1e-3


def test_fit_phase_is_each_train_on_its_line():
    fit = bf.fit_frequency(ring_trains(T, 66.5e6 * T + 0.3), 30e-9, 70e-9)
    later = fit.phase(100e-9) - fit.phase(80e-9)

    assert later[np.isfinite(later)] == pytest.approx(66.5e6 * 20e-9, rel=1e-5)


def test_fit_without_two_edges_a_train_fails():
    with pytest.raises(MeasureError, match="trains have two edges"):
        bf.fit_frequency(ring_trains(T, 40e6 * T), 30e-9, 45e-9)
    with pytest.raises(MeasureError, match="empty window"):
        bf.fit_frequency(ring_trains(T, 40e6 * T), 45e-9, 45e-9)


def test_ripple_fit_removes_a_pulsed_ring_s_ripple():
    rate = 65e6
    phase = 62e6 * T + 0.02 * np.sin(2 * np.pi * rate * T + 0.4)
    trains = ring_trains(T, phase)
    window = (30e-9, 30e-9 + 4.5 / rate)

    plain = bf.fit_frequency(trains, *window).frequency
    rippled = bf.fit_frequency(trains, *window, ripple=rate).frequency

    assert rippled == pytest.approx(62e6, rel=1e-4)
    assert abs(plain - 62e6) > 10 * abs(rippled - 62e6)


# Lags

@pytest.mark.parametrize("change", [-9e6, 18e6])
def test_lag_of_a_step_either_way(change):
    phase = lagged_phase(T, 66e6, [(100e-9, change)], 4e-9)
    trains = ring_trains(T, phase)
    before = bf.fit_frequency(trains, 55e-9, 100e-9)
    after = bf.fit_frequency(trains, 130e-9, 180e-9)

    excess, step = bf.step_excess(before, after, 100e-9, 100e-9, 0.0)

    assert step == pytest.approx(-change, rel=1e-4)
    assert bf.lag([(excess, step)]) == pytest.approx(4e-9, rel=0.02)


def test_lag_of_a_pure_delay():
    phase = lagged_phase(T, 66e6, [(101.5e-9, 10e6)], 0.0)
    trains = ring_trains(T, phase)
    steps = [bf.step_excess(bf.fit_frequency(trains, 55e-9, 100e-9),
                            bf.fit_frequency(trains, 110e-9, 180e-9), 100e-9, 100e-9, 0.0)]

    assert bf.lag(steps) == pytest.approx(1.5e-9, rel=0.02)


def test_lag_across_two_steps_with_a_gap():
    up, centre, dn = 82e6, 62e6, 37e6
    phase = lagged_phase(T, centre, [(60e-9, up - centre), (110e-9, centre - up),
                                     (113e-9, dn - centre)], 2e-9)
    trains = ring_trains(T, phase)
    held_up = bf.fit_frequency(trains, 80e-9, 110e-9)
    held_dn = bf.fit_frequency(trains, 135e-9, 190e-9)

    step = bf.step_excess(held_up, held_dn, 110e-9, 113e-9, centre)

    assert bf.lag([step]) == pytest.approx(2e-9, rel=0.03)
    # taking the gap for a step at its end misreads the lag by far more
    wrong = bf.step_excess(held_up, held_dn, 113e-9, 113e-9, 0.0)
    assert abs(bf.lag([wrong]) - 2e-9) > 1e-9


def test_lag_weights_unequal_steps():
    steps = [(-0.04, -10e6), (0.09, 20e6)]

    assert bf.lag(steps) == pytest.approx((0.04 * 10e6 + 0.09 * 20e6) / (1e14 + 4e14))
    assert bf.lag(steps[::-1]) == pytest.approx(bf.lag(steps))


@pytest.mark.parametrize("steps, message", [
    ([], "no step"),
    ([(0.01, 0.5e6)], "too small"),
    ([(-0.04, 10e6)], "leads its steps"),
    ([(float("nan"), 10e6)], "not finite"),
])
def test_bad_lags_fail(steps, message):
    with pytest.raises(MeasureError, match=message):
        bf.lag(steps)


def test_step_that_ends_before_it_begins_fails():
    fit = bf.fit_frequency(ring_trains(T, 66e6 * T), 30e-9, 70e-9)

    with pytest.raises(MeasureError, match="cannot end"):
        bf.step_excess(fit, fit, 80e-9, 79e-9, 0.0)


# Pulses and supply

def pulses(t, intervals, level=VDDD, ramp=100e-12):
    wave = np.zeros_like(t)
    for rise, fall in intervals:
        wave += np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - fall) / ramp + 0.5, 0, 1)
    return level * wave


def test_pulse_widths_inside_a_window():
    t = np.arange(0, 40e-9, 5e-12)
    wave = pulses(t, [(2e-9, 2.6e-9), (10e-9, 12e-9), (30e-9, 41e-9)])

    widths = bf.pulse_widths(t, wave, VDDD / 2, 1e-9, 35e-9)

    assert widths == pytest.approx([0.6e-9, 2e-9], abs=1e-12)


def test_first_crossing_within_reach():
    t = np.arange(0, 40e-9, 5e-12)
    wave = pulses(t, [(10e-9, 12e-9)])

    assert bf.first_crossing(t, wave, VDDD / 2, "fall", 10e-9) == pytest.approx(12e-9, abs=1e-12)
    with pytest.raises(MeasureError, match="no rise edge"):
        bf.first_crossing(t, wave, VDDD / 2, "rise", 12e-9)


def test_supply_slope_known_answer_and_sign():
    assert bf.supply_slope(66.0e6, 66.2e6, 0.04) == pytest.approx(5e6)
    assert bf.supply_slope(66.2e6, 66.0e6, 0.04) == pytest.approx(-5e6)
    with pytest.raises(MeasureError, match="not positive"):
        bf.supply_slope(66.0e6, 66.2e6, 0.0)
    with pytest.raises(MeasureError, match="no finite"):
        bf.supply_slope(float("nan"), 66.2e6, 0.04)


# CCO pair

def test_held_levels_change_only_where_the_level_does():
    starts = [5e-9, 70e-9, 125e-9, 180e-9]
    source = bf.held_levels("vpa", "pa_src", ["0", "0", "{vddd}"], starts)

    assert source == "vpa pa_src 0 pwl(0 0 1.250000e-07 0 1.252000e-07 {vddd})"
    assert bf.held_levels("vup", "up_src", ["{vddd}"] * 3, starts) == "vup up_src 0 {vddd}"


def test_fixture_sources_are_inverted():
    plateau = bf.Plateau(17, True, False, "AC", 50e-9, 25e-9)
    lines = {line.split()[0]: line.split()[-1] for line in bf.fixture_sources([plateau], [0.0])}

    assert [lines[f"vtrim{b}"] for b in range(5)] == ["0", "{vddd}", "{vddd}", "{vddd}", "0"]
    assert (lines["vup"], lines["vdn"]) == ("0", "{vddd}")
    assert (lines["vpa"], lines["vpb"], lines["vpc"]) == ("0", "{vddd}", "0")


def test_plateaus_begin_where_the_last_ends():
    starts = bf.plateau_starts(bf.CCO_PLATEAUS)

    assert starts[0] == bf.CCO_EN
    assert np.diff(starts) == pytest.approx([p.length for p in bf.CCO_PLATEAUS])


def test_trim_sinks_set_bits_on_sump():
    bits = np.array([1.0, 2.0, 4.0, 8.0, 16.0])

    assert bf.trim_sinks(bits, 16) == (16.0, 15.0)
    assert bf.trim_sinks(bits, 5) == (5.0, 26.0)
    with pytest.raises(MeasureError, match="outside 0 to 31"):
        bf.trim_sinks(bits, 32)


UNITS = [2.0e-6] * 8 + [2.2e-6]
BITS = [20e-9, 40e-9, 80e-9, 160e-9, 320e-9]


@pytest.mark.parametrize("tails", [(8.0e-6, 8.4e-6), (8.4e-6, 8.0e-6)])
def test_node_sinks_follow_the_steering(tails):
    up, dn = tails
    mid = bf.node_sinks(bf.Plateau(16, False, False, "A", 0, 0), up, dn, UNITS, BITS)
    with_up = bf.node_sinks(bf.Plateau(16, True, False, "A", 0, 0), up, dn, UNITS, BITS)
    with_dn = bf.node_sinks(bf.Plateau(16, False, True, "A", 0, 0), up, dn, UNITS, BITS)
    cell_c = bf.node_sinks(bf.Plateau(16, False, False, "AC", 0, 0), up, dn, UNITS, BITS)

    assert mid == pytest.approx((320e-9 + up + 8e-6, 300e-9 + dn + 10.2e-6))
    assert with_up[0] == pytest.approx(mid[0] - up)
    assert with_up[1] == pytest.approx(mid[1] + up)
    assert with_dn[0] == pytest.approx(mid[0] + dn)
    assert with_dn[1] == pytest.approx(mid[1] - dn)
    assert cell_c[0] - mid[0] == pytest.approx(2.2e-6)
    for sinks in (mid, with_up, with_dn, cell_c):
        assert sum(sinks) == pytest.approx(up + dn + sum(UNITS) + sum(BITS))


def test_ring_curve_sorts_and_checks():
    currents, frequencies = bf.ring_curve(56e-6, [16e-6, 34e-6, 0.0], [66e6, 42e6, 84e6])

    assert currents == pytest.approx([22e-6, 40e-6, 56e-6])
    assert frequencies == pytest.approx([42e6, 66e6, 84e6])
    with pytest.raises(MeasureError, match="does not rise"):
        bf.ring_curve(56e-6, [16e-6, 34e-6, 0.0], [66e6, 70e6, 84e6])
    with pytest.raises(MeasureError, match="same node current"):
        bf.ring_curve(56e-6, [16e-6, 16e-6, 0.0], [66e6, 67e6, 84e6])
    with pytest.raises(MeasureError, match="one frequency"):
        bf.ring_curve(56e-6, [16e-6, 0.0], [66e6, 67e6, 84e6])


def test_curve_slope_of_a_straight_curve():
    currents = np.array([20e-6, 40e-6, 60e-6])

    assert bf.curve_slope(currents, 1.2e12 * currents, 40e-6, 2e-6) == pytest.approx(1.2e12)


PLATEAUS = (bf.Plateau(16, False, False, "A", 60e-9, 25e-9),
            bf.Plateau(16, False, False, "AB", 55e-9, 25e-9),
            bf.Plateau(16, False, False, "", 55e-9, 25e-9))


def pair_waves(tau, p_frequencies, n_frequencies, switch_delay=0.3e-9):
    t = np.arange(0, bf.plateau_starts(PLATEAUS)[-1] + 1e-9, 5e-12)
    starts = bf.plateau_starts(PLATEAUS)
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
    data = pair_waves(4.5e-9, [66e6, 57e6, 75e6], [64e6, 73e6, 54e6])

    runs = bf.ring_runs(data, PLATEAUS)
    steps = bf.cco_steps(data, runs, VDDD, PLATEAUS, (1, 2))

    assert [f.frequency for f in runs["p"].fits] == pytest.approx([66e6, 57e6, 75e6], rel=1e-3)
    assert [f.frequency for f in runs["n"].fits] == pytest.approx([64e6, 73e6, 54e6], rel=1e-3)
    assert runs["n"].voltages[0] == pytest.approx(0.84)
    assert bf.lag(steps["p"] + steps["n"]) == pytest.approx(4.5e-9, rel=0.03)


def test_a_step_that_moves_more_than_the_dac_is_refused():
    data = pair_waves(4.5e-9, [66e6, 57e6, 75e6], [64e6, 73e6, 54e6])
    runs = bf.ring_runs(data, PLATEAUS)
    moved = (PLATEAUS[0], PLATEAUS[1]._replace(trim=17), PLATEAUS[2])

    with pytest.raises(MeasureError, match="more than the DAC"):
        bf.cco_steps(data, runs, VDDD, moved, (1,))


def test_switching_instant_needs_the_group_to_switch():
    data = pair_waves(4.5e-9, [66e6, 57e6, 75e6], [64e6, 73e6, 54e6])
    start = bf.plateau_starts(PLATEAUS)[1]

    assert bf.switching_instant(data, PLATEAUS[0], PLATEAUS[1], start, VDDD) == pytest.approx(
        start + 0.3e-9, abs=2e-12)
    with pytest.raises(MeasureError, match="moves no DAC group"):
        bf.switching_instant(data, PLATEAUS[0], PLATEAUS[0], start, VDDD)
    with pytest.raises(MeasureError, match="no both edge"):
        bf.switching_instant(data, PLATEAUS[0], PLATEAUS[0]._replace(groups="AC"), start, VDDD)


def test_cco_deck_puts_the_fixture_after_every_source():
    deck = bf.cco_deck(ENV)

    # the mismatch sample draws its devices in netlist order, as in the trim bench
    assert deck.index("xf vdda") > deck.index("ven en_src") > deck.index("vpc pc_src")


# Held operating point and noise

HELD = (CASES / "block_held.log").read_text()
GARBLED = (CASES / "block_held_garbled.log").read_text()


def test_device_currents_known_answers():
    paths = ["m.xf.xcco.x2.msky130_fd_pr__pfet_01v8_lvt",
             "m.xf.xcco.x3.msky130_fd_pr__pfet_01v8_lvt",
             "m.xf.xdac.xc8.xmc.msky130_fd_pr__nfet_01v8"]
    currents = bf.device_currents(HELD, paths)

    assert currents[paths[1]] == pytest.approx(28e-6)
    assert bf.summed(currents, paths[:2], "centre") == pytest.approx(56e-6)
    assert currents[paths[2]] == pytest.approx(1.99e-6)


def test_device_currents_missing_or_garbled_fail():
    with pytest.raises(MeasureError, match="no drain current printed"):
        bf.device_currents(HELD, ["m.xf.xdac.xc5.xmc.msky130_fd_pr__nfet_01v8"])
    with pytest.raises(MeasureError, match="is nan"):
        bf.device_currents(GARBLED, ["m.xf.xdac.xc8.xmc.msky130_fd_pr__nfet_01v8"])
    with pytest.raises(MeasureError, match="carries no current"):
        bf.summed({"a": 0.0}, ["a"], "trim bit 0")


def test_noise_contributions_read_devices_only():
    total, devices = bf.noise_contributions(HELD)

    assert total == pytest.approx(1e-8)
    assert devices["m.xf.xcco.x12.msky130_fd_pr__nfet_01v8_lvt"] == pytest.approx(8e-9)
    assert len(devices) == 5


def test_noise_densities_leave_out_the_hold_load():
    _, devices = bf.noise_contributions(HELD)
    densities = bf.noise_densities(devices, bf.noise_classes(bf.subckt_calls(NETLIST, "cco_pair")),
                                   band=(1e3, 101e3))

    assert densities["source"] == pytest.approx(3e-9 / math.sqrt(1e5))
    assert densities["dac"] == pytest.approx(4e-9 / math.sqrt(1e5))
    assert densities["hold"] == pytest.approx(8e-9 / math.sqrt(1e5))
    assert densities["ring"] == pytest.approx(1e-12 / math.sqrt(1e5))


def test_noise_garbled_or_missing_fails():
    with pytest.raises(MeasureError, match="not a number"):
        bf.noise_contributions(GARBLED)
    with pytest.raises(MeasureError, match="no integrated noise"):
        bf.noise_contributions(HELD.replace("onoise_total =", "onoise_sum ="))
    with pytest.raises(MeasureError, match="negative"):
        bf.noise_contributions(HELD.replace("= 3.000000000000e-09", "= -3.0e-09"))
    with pytest.raises(MeasureError, match="no noise group"):
        bf.noise_densities({"m.a.mb": 1e-9}, lambda path: "restorer")


SUMS = {"A": (0.84, 0.83), "AC": (0.835, 0.839)}


def test_held_deck_prints_each_probe_and_runs_noise_without_klu():
    deck = bf.held_deck(ENV, SUMS, ["m.a.x1.mb", "m.a.x2.mb"])

    assert "print @m.a.x1.mb[id]" in deck and "print @m.a.x2.mb[id]" in deck
    assert "vholdp xf.sump 0 dc 0.84 ac 1" in deck
    assert "klu" not in deck
    order = [deck.index(text) for text in ("print @m.a.x2.mb[id]", "hold_setting 0", "noise v(")]
    assert order == sorted(order)


def test_held_deck_moves_vdda_with_the_norton_current():
    lines = bf.held_deck(ENV, SUMS, []).splitlines()
    marks = [lines.index(f"echo hold_setting {k}") for k in range(4)]
    before = [lines[:mark] for mark in marks]

    def last(lines, name):
        return [line for line in lines if line.startswith(f"alter {name} dc")][-1].split()[-1]

    assert [last(b, "vdda") for b in before] == ["1.78", "1.82", "1.78", "1.82"]
    assert [last(b, "inorton") for b in before] == ["-2e-08", "2e-08", "-2e-08", "2e-08"]
    assert [last(b, "vpc") for b in before] == ["1.8", "1.8", "0", "0"]
    assert [last(b, "vholdn") for b in before] == ["0.83", "0.83", "0.839", "0.839"]
    # back at the first setting and the nominal supply for .noise
    after = lines[marks[-1]:]
    assert (last(after, "vdda"), last(after, "inorton"), last(after, "vpc")) == ("1.8", "0", "1.8")


def test_held_voltages_take_the_reset_code_plateaus():
    fit = bf.Fit(65e6, 0.0, np.zeros(18), 0.0)
    runs = {ring: bf.RingRun([fit] * 6, [0.80 + 0.01 * k + (0.001 if ring == "n" else 0)
                                         for k in range(6)]) for ring in "pn"}

    found = bf.held_voltages(runs)

    assert found["A"] == pytest.approx((0.80, 0.801))
    assert found["AC"] == pytest.approx((0.83, 0.831))
    with pytest.raises(MeasureError, match="groups \\['B'\\]"):
        bf.held_voltages(runs, groups=("A", "B"))


@pytest.mark.parametrize("sign", [1, -1])
def test_node_supply_known_answer_either_sign(sign):
    held = [(1e-6, 2e-6), (1e-6 + sign * 0.16e-6, 2e-6 + sign * 0.2e-6),
            (3e-6, 4e-6), (3e-6 + sign * 0.16e-6, 4e-6 + sign * 0.12e-6)]

    p, n = bf.node_supply(held)

    assert p == pytest.approx(sign * 4e-6)
    assert n == pytest.approx(sign * 4e-6)


def test_node_supply_needs_every_reading():
    with pytest.raises(MeasureError, match="3 held readings, 4 expected"):
        bf.node_supply([(1e-6, 2e-6)] * 3)
    with pytest.raises(MeasureError, match="not finite"):
        bf.node_supply([(1e-6, 2e-6), (float("nan"), 2e-6), (1e-6, 2e-6), (1e-6, 2e-6)])


# SRO

def test_sro_schedule_windows():
    schedule = bf.sro_schedule(65e6)
    cycle = 1 / 65e6

    assert [p for p, _, _ in schedule.pulsed] == [p for p, _ in bf.PULSE_SEGMENTS]
    for _, start, end in schedule.pulsed:
        assert end - start == pytest.approx(bf.PULSE_CYCLES * cycle)
    for edges in (schedule.ckp, schedule.ckn):
        rises = [rise for rise, _ in edges]
        assert np.all(np.diff(rises) > 0)
        assert all(rise + 2 * bf.EDGE + high < later
                   for (rise, high), later in zip(edges, rises[1:]))
    assert schedule.centre[1] <= schedule.up_at < schedule.up[0] < schedule.reset_at
    assert schedule.reset_at < schedule.dn_at < schedule.dn[0] < schedule.dn[1]
    assert schedule.dn[1] <= schedule.pulsed[0][1]
    with pytest.raises(MeasureError, match="outside 20 to 200 MHz"):
        bf.sro_schedule(10e6)


def sro_waves(schedule, centre, up, dn, tau, pulsed, reset):
    """PH, UP and DN of an SRO with held segments and pulsed frequencies {phase: Hz}."""
    t = np.arange(0, schedule.stop, 5e-12)
    up_rise = schedule.up_at + 0.4e-9
    up_fall = schedule.reset_at + 0.6e-9
    dn_rise = schedule.dn_at + 0.4e-9
    intervals_up = [(up_rise, up_fall)]
    cycle = 1 / schedule.rate
    intervals_dn = [(schedule.reset_at + 0.3e-9, up_fall),
                    (dn_rise, schedule.pulsed[0][1] - bf.PULSE_SETTLE * cycle)]
    steps = [(up_rise, up - centre), (up_fall, centre - up), (dn_rise, dn - centre)]
    level = dn
    seen = {}
    for phase, start, end in schedule.pulsed:
        first = start - bf.PULSE_SETTLE * cycle
        frequency = pulsed[phase]
        if isinstance(frequency, list):
            frequency = frequency[seen.get(phase, 0)]
            seen[phase] = seen.get(phase, 0) + 1
        steps.append((first, frequency - level))
        level = frequency
        for k in range(bf.PULSE_CYCLES + 2):
            edge = first + k * cycle
            p_edge, n_edge = edge + max(0, -phase) * cycle, edge + max(0, phase) * cycle
            late = max(p_edge, n_edge) + reset
            intervals_up.append((p_edge, late))
            intervals_dn.append((n_edge, late))
    columns = {"up": pulses(t, intervals_up), "dn": pulses(t, intervals_dn)}
    phase = lagged_phase(t, centre, steps, tau)
    for i, wave in enumerate(stage_waves(t, phase)):
        columns[f"ph{i}"] = wave
    return FakeWaves(t, columns)


@pytest.fixture(scope="module")
def sro():
    schedule = bf.sro_schedule(65.4e6)
    pulsed = {0.0: 62.1e6, 0.1: 64.1e6, -0.1: 60.0e6}
    return schedule, sro_waves(schedule, 61.9e6, 82.7e6, 37.5e6, 1.9e-9, pulsed, 0.65e-9)


def test_sro_held_frequencies_and_lag(sro):
    schedule, data = sro

    centre, up, dn, tau = bf.sro_held(data, schedule, VDDD)

    assert (centre, up, dn) == pytest.approx((61.9e6, 82.7e6, 37.5e6), rel=2e-4)
    assert tau == pytest.approx(1.9e-9, rel=0.05)


def test_sro_pulsed_frequencies_duties_and_reset(sro):
    schedule, data = sro

    results, reset = bf.sro_pulsed(data, schedule, VDDD)

    assert results[0.0][0] == pytest.approx(62.1e6, rel=2e-4)
    assert results[0.1] == pytest.approx((64.1e6, 0.1), rel=5e-3)
    assert results[-0.1] == pytest.approx((60.0e6, -0.1), rel=5e-3)
    assert reset == pytest.approx(0.65e-9, rel=0.01)


def test_sro_pulsed_averages_the_windows_of_a_phase():
    schedule = bf.sro_schedule(65.4e6)
    pulsed = {0.0: 62.1e6, 0.1: [63.9e6, 64.3e6], -0.1: [60.1e6, 59.9e6]}
    data = sro_waves(schedule, 61.9e6, 82.7e6, 37.5e6, 1.9e-9, pulsed, 0.65e-9)

    results, _ = bf.sro_pulsed(data, schedule, VDDD)

    assert results[0.1][0] == pytest.approx(64.1e6, rel=2e-4)
    assert results[-0.1][0] == pytest.approx(60.0e6, rel=2e-4)


def test_pulsed_gains_keep_their_sides():
    centre, up, dn = bf.pulsed_gains({0.0: (62e6, 0.0), 0.1: (64e6, 0.1), -0.1: (59.9e6, -0.1)})
    swapped = bf.pulsed_gains({0.0: (62e6, 0.0), 0.1: (64.1e6, 0.1), -0.1: (60e6, -0.1)})

    assert (centre, up, dn) == pytest.approx((62e6, 20e6, 21e6))
    assert swapped == pytest.approx((62e6, 21e6, 20e6))


@pytest.mark.parametrize("results, message", [
    ({0.1: (64e6, 0.1), -0.1: (60e6, -0.1)}, "lack zero"),
    ({0.0: (62e6, 0.0), 0.1: (64e6, 0.1)}, "lack zero or a sign"),
    ({0.0: (62e6, 0.0), 0.1: (64e6, -0.1), -0.1: (60e6, 0.1)}, "wrong signs"),
    ({0.0: (62e6, 0.0), 0.1: (61e6, 0.1), -0.1: (60e6, -0.1)}, "not both positive"),
])
def test_bad_pulsed_results_fail(results, message):
    with pytest.raises(MeasureError, match=message):
        bf.pulsed_gains(results)


# Quantizer and input PFD

def quantizer_waves(rise_delay, fall_delay, toggled=(0, 1, 2, 3)):
    t = np.arange(0, 38e-9, 5e-12)
    clocks = [bf.QUANT_FIRST + 0.33e-9 + k * bf.QUANT_CYCLE for k in range(4)]
    columns = {"clk": pulses(t, [(c, c + 5e-9) for c in clocks])}
    for i in range(9):
        intervals = []
        if i < 5:
            intervals.append((0.0, clocks[1] + fall_delay))
        if i in toggled:
            intervals.append((clocks[2] + rise_delay, clocks[3] + fall_delay))
        columns[f"d{i}"] = pulses(t, intervals)
    return FakeWaves(t, columns)


def test_clk_to_d_is_the_mean_of_rise_and_fall_in_either_order():
    assert bf.clk_to_d(quantizer_waves(0.9e-9, 1.1e-9), VDDD) == pytest.approx(1.0e-9, abs=5e-12)
    assert bf.clk_to_d(quantizer_waves(1.1e-9, 0.9e-9), VDDD) == pytest.approx(1.0e-9, abs=5e-12)
    assert bf.clk_to_d(quantizer_waves(2.0e-9, 2.0e-9), VDDD) == pytest.approx(2.0e-9, abs=5e-12)


def test_clk_to_d_refuses_a_wrong_word():
    with pytest.raises(MeasureError, match="D5 is 1 after CLK edge 2"):
        bf.clk_to_d(quantizer_waves(1e-9, 1e-9, toggled=(0, 1, 2, 3, 5)), VDDD)


def test_clk_to_d_needs_its_edges():
    data = quantizer_waves(1e-9, 1e-9)
    short = FakeWaves(data.time[:4000], {name: data[name][:4000] for name in
                                         ["clk"] + [f"d{i}" for i in range(9)]})

    with pytest.raises(MeasureError, match="CLK edges"):
        bf.clk_to_d(short, VDDD)
    with pytest.raises(MeasureError, match="both rising and falling"):
        bf.clk_to_d(data, VDDD, words=(0,))


def pfd_waves(resets, swap=False):
    t = np.arange(0, 22e-9, 5e-12)
    (start1, stop1), (start2, stop2) = bf.PFD_EVENTS
    delay = 0.3e-9
    end1 = stop1 + delay + resets[0]
    end2 = start2 + delay + resets[1]
    up = [(start1 + delay, end1), (start2 + delay, end2)]
    dn = [(stop1 + delay, end1), (stop2 + delay, end2)]
    if swap:
        up, dn = dn, up
    return FakeWaves(t, {"up": pulses(t, up), "dn": pulses(t, dn)})


def test_pfd_reset_in_either_order():
    assert bf.pfd_reset(pfd_waves((0.6e-9, 0.7e-9)), VDDD) == pytest.approx(0.65e-9, abs=2e-12)
    assert bf.pfd_reset(pfd_waves((0.7e-9, 0.6e-9)), VDDD) == pytest.approx(0.65e-9, abs=2e-12)
    assert bf.pfd_reset(pfd_waves((1.3e-9, 1.3e-9)), VDDD) == pytest.approx(1.3e-9, abs=2e-12)


def test_pfd_with_swapped_outputs_or_a_missing_pulse_fails():
    with pytest.raises(MeasureError, match="0 DN pulses"):
        bf.pfd_reset(pfd_waves((0.6e-9, 0.7e-9), swap=True), VDDD)
    data = pfd_waves((0.6e-9, 0.7e-9))
    narrow = FakeWaves(data.time, {"up": pulses(data.time, [(5.35e-9, 5.6e-9), (15.3e-9, 16e-9)]),
                                   "dn": pulses(data.time, [(5.3e-9, 5.9e-9), (13.3e-9, 16e-9)])})
    with pytest.raises(MeasureError, match="UP is not the wider pulse"):
        bf.pfd_reset(narrow, VDDD)
    silent = FakeWaves(data.time, {"up": data["up"], "dn": np.zeros_like(data.time)})
    with pytest.raises(MeasureError, match="0 DN pulses"):
        bf.pfd_reset(silent, VDDD)


def test_pfd_deck_clears_both_flops_before_the_first_event():
    deck = bf.pfd_deck(ENV)

    assert "xiclr clrs 0 0 vddd vddd clr" in deck
    assert bf.PFD_CLEAR + bf.EDGE < min(min(event) for event in bf.PFD_EVENTS)


# Figures file

def test_written_figures_load_in_the_model(tmp_path):
    figures = json.loads((CASES / "loop_ideal.json").read_text())
    path = tmp_path / "figures.json"

    bf.write(path, figures)

    assert loopmodel.load(path)["clk_to_d"] == pytest.approx(1e-9)


def test_incomplete_figures_are_not_written(tmp_path):
    figures = json.loads((CASES / "loop_ideal.json").read_text())
    del figures["sro_lag_ns"]
    path = tmp_path / "figures.json"

    with pytest.raises(loopmodel.FigureError, match="sro_lag_ns"):
        bf.write(path, figures)
    assert not path.exists()
