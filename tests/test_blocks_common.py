from pathlib import Path

import numpy as np
import pytest

from tdc.blocks import common
from tdc.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "block_netlist.spice").read_text()
VDDD = 1.8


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
    return common.edge_trains(t, stage_waves(t, phase), VDDD / 2)


T = np.arange(0, 200e-9, 2e-12)


# Netlist

def test_subckt_calls_reads_the_first_definition_with_continuations():
    calls = common.subckt_calls(NETLIST, "CCO_PAIR")

    assert len(calls) == 16
    assert calls[4] == common.Call("x4", ("sumn", "vbcc", "csn", "vdda"),
                                   "sky130_fd_pr__pfet_01v8_lvt")
    assert all(c.name != "x0" or c.nets[2] == "tb4" for c in calls)


def test_subckt_calls_strips_inline_comments():
    cells = common.subckt_calls(NETLIST, "dac_cell")

    assert [c.name for c in cells] == ["xms", "xmc", "xmp", "xmn"]
    assert cells[1].model == "sky130_fd_pr__nfet_01v8"


def test_missing_subckt_fails():
    with pytest.raises(MeasureError, match="no subcircuit sro"):
        common.subckt_calls(NETLIST, "sro")


def test_call_without_a_subcircuit_fails():
    with pytest.raises(MeasureError, match="names no subcircuit"):
        common.subckt_calls(".subckt a X\nX1 w=2\n.ends\n", "a")


def test_capacitors_mark_an_extracted_cell():
    assert common.has_capacitors(NETLIST, "cco_pair")
    assert not common.has_capacitors(NETLIST, "bias")


def test_device_path_names_the_kit_device():
    call = common.Call("x85", ("sump", "vbcc", "csp", "vdda"), "sky130_fd_pr__pfet_01v8_lvt")

    assert common.device_path("xf.xcco", call) == "m.xf.xcco.x85.msky130_fd_pr__pfet_01v8_lvt"


# Frequency fits

def test_fit_frequency_known_answer():
    fit = common.fit_frequency(ring_trains(T, 66.5e6 * T), 30e-9, 70e-9)

    assert fit.frequency == pytest.approx(66.5e6, rel=1e-5)
    assert fit.residual < 1e-3


def test_fit_phase_is_each_train_on_its_line():
    fit = common.fit_frequency(ring_trains(T, 66.5e6 * T + 0.3), 30e-9, 70e-9)
    later = fit.phase(100e-9) - fit.phase(80e-9)

    assert later[np.isfinite(later)] == pytest.approx(66.5e6 * 20e-9, rel=1e-5)


def test_fit_without_two_edges_a_train_fails():
    with pytest.raises(MeasureError, match="trains have two edges"):
        common.fit_frequency(ring_trains(T, 40e6 * T), 30e-9, 45e-9)
    with pytest.raises(MeasureError, match="empty window"):
        common.fit_frequency(ring_trains(T, 40e6 * T), 45e-9, 45e-9)


def test_ripple_fit_removes_a_pulsed_ring_s_ripple():
    rate = 65e6
    phase = 62e6 * T + 0.02 * np.sin(2 * np.pi * rate * T + 0.4)
    trains = ring_trains(T, phase)
    window = (30e-9, 30e-9 + 4.5 / rate)

    plain = common.fit_frequency(trains, *window).frequency
    rippled = common.fit_frequency(trains, *window, ripple=rate).frequency

    assert rippled == pytest.approx(62e6, rel=1e-4)
    assert abs(plain - 62e6) > 10 * abs(rippled - 62e6)


# Lags

@pytest.mark.parametrize("change", [-9e6, 18e6])
def test_lag_of_a_step_either_way(change):
    phase = lagged_phase(T, 66e6, [(100e-9, change)], 4e-9)
    trains = ring_trains(T, phase)
    before = common.fit_frequency(trains, 55e-9, 100e-9)
    after = common.fit_frequency(trains, 130e-9, 180e-9)

    excess, step = common.step_excess(before, after, 100e-9, 100e-9, 0.0)

    assert step == pytest.approx(-change, rel=1e-4)
    assert common.lag([(excess, step)]) == pytest.approx(4e-9, rel=0.02)


def test_lag_of_a_pure_delay():
    phase = lagged_phase(T, 66e6, [(101.5e-9, 10e6)], 0.0)
    trains = ring_trains(T, phase)
    steps = [common.step_excess(common.fit_frequency(trains, 55e-9, 100e-9),
                            common.fit_frequency(trains, 110e-9, 180e-9), 100e-9, 100e-9, 0.0)]

    assert common.lag(steps) == pytest.approx(1.5e-9, rel=0.02)


def test_lag_across_two_steps_with_a_gap():
    up, centre, dn = 82e6, 62e6, 37e6
    phase = lagged_phase(T, centre, [(60e-9, up - centre), (110e-9, centre - up),
                                     (113e-9, dn - centre)], 2e-9)
    trains = ring_trains(T, phase)
    held_up = common.fit_frequency(trains, 80e-9, 110e-9)
    held_dn = common.fit_frequency(trains, 135e-9, 190e-9)

    step = common.step_excess(held_up, held_dn, 110e-9, 113e-9, centre)

    assert common.lag([step]) == pytest.approx(2e-9, rel=0.03)
    # taking the gap for a step at its end misreads the lag by far more
    wrong = common.step_excess(held_up, held_dn, 113e-9, 113e-9, 0.0)
    assert abs(common.lag([wrong]) - 2e-9) > 1e-9


def test_lag_weights_unequal_steps():
    steps = [(-0.04, -10e6), (0.09, 20e6)]

    assert common.lag(steps) == pytest.approx((0.04 * 10e6 + 0.09 * 20e6) / (1e14 + 4e14))
    assert common.lag(steps[::-1]) == pytest.approx(common.lag(steps))


@pytest.mark.parametrize("steps, message", [
    ([], "no step"),
    ([(0.01, 0.5e6)], "too small"),
    ([(-0.04, 10e6)], "leads its steps"),
    ([(float("nan"), 10e6)], "not finite"),
])
def test_bad_lags_fail(steps, message):
    with pytest.raises(MeasureError, match=message):
        common.lag(steps)


def test_step_that_ends_before_it_begins_fails():
    fit = common.fit_frequency(ring_trains(T, 66e6 * T), 30e-9, 70e-9)

    with pytest.raises(MeasureError, match="cannot end"):
        common.step_excess(fit, fit, 80e-9, 79e-9, 0.0)


# Pulses and supply

def pulses(t, intervals, level=VDDD, ramp=100e-12):
    wave = np.zeros_like(t)
    for rise, fall in intervals:
        wave += np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - fall) / ramp + 0.5, 0, 1)
    return level * wave


def test_pulse_widths_inside_a_window():
    t = np.arange(0, 40e-9, 5e-12)
    wave = pulses(t, [(2e-9, 2.6e-9), (10e-9, 12e-9), (30e-9, 41e-9)])

    widths = common.pulse_widths(t, wave, VDDD / 2, 1e-9, 35e-9)

    assert widths == pytest.approx([0.6e-9, 2e-9], abs=1e-12)


def test_first_crossing_within_reach():
    t = np.arange(0, 40e-9, 5e-12)
    wave = pulses(t, [(10e-9, 12e-9)])

    fall = common.first_crossing(t, wave, VDDD / 2, "fall", 10e-9)

    assert fall == pytest.approx(12e-9, abs=1e-12)
    with pytest.raises(MeasureError, match="no rise edge"):
        common.first_crossing(t, wave, VDDD / 2, "rise", 12e-9)


def test_supply_slope_known_answer_and_sign():
    assert common.supply_slope(66.0e6, 66.2e6, 0.04) == pytest.approx(5e6)
    assert common.supply_slope(66.2e6, 66.0e6, 0.04) == pytest.approx(-5e6)
    with pytest.raises(MeasureError, match="not positive"):
        common.supply_slope(66.0e6, 66.2e6, 0.0)
    with pytest.raises(MeasureError, match="no finite"):
        common.supply_slope(float("nan"), 66.2e6, 0.04)


# CCO pair
