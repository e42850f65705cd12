import numpy as np
import pytest
from fakes import FakeWaves

from tdc import ccobench, measure


def ring(t, freq, supply, phase0=0.0):
    """Nine stages of a ring at freq, each a smooth square wave from 0 to supply."""
    stages = []
    for i in range(ccobench.STAGES):
        angle = 2 * np.pi * (freq * t + phase0) - np.pi * i * 8 / 9
        stages.append(supply / 2 * (1 + np.tanh(6 * np.sin(angle))))
    return stages


def pair(fp, fn, supply_p=0.9, supply_n=0.88):
    t = np.arange(0, 230e-9, 5e-12)
    columns = {"sump": np.full_like(t, supply_p), "sumn": np.full_like(t, supply_n)}
    for i, v in enumerate(ring(t, fp, supply_p), 1):
        columns[f"p{i}"] = v
    for i, v in enumerate(ring(t, fn, supply_n, 0.3), 1):
        columns[f"n{i}"] = v
    return FakeWaves(t, columns)


def test_frequency_difference_known_answer():
    df = ccobench.frequency_difference(pair(67.0e6, 66.8e6))
    assert df == pytest.approx(200e3, rel=0.02)


def test_frequency_difference_sign():
    df = ccobench.frequency_difference(pair(66.8e6, 67.0e6))
    assert df == pytest.approx(-200e3, rel=0.02)


def test_ring_phase_counts_cycles():
    t = np.arange(0, 100e-9, 5e-12)
    trains = ccobench.ring_edge_trains(t, ring(t, 50e6, 1.0), np.full_like(t, 1.0))
    assert len(trains) == 2 * ccobench.STAGES
    phase = ccobench.ring_phase(trains, [25e-9, 75e-9])
    assert phase[1] - phase[0] == pytest.approx(2.5, abs=1e-3)


def test_uneven_transitions_do_not_bias_phase():
    # rises late and falls early in every stage: one merged train would bunch them
    t = np.arange(0, 200e-9, 5e-12)
    stages = ring(t, 66e6, 0.9)
    skewed = [np.clip(v * 1.6 - 0.25, 0, 0.9) for v in stages]
    trains = ccobench.ring_edge_trains(t, skewed, np.full_like(t, 0.9))
    for start in np.arange(20e-9, 60e-9, 3.3e-9):
        phase = ccobench.ring_phase(trains, [start, start + 120e-9])
        assert phase[1] - phase[0] == pytest.approx(66e6 * 120e-9, abs=2e-3)


def test_stopped_ring_fails():
    t = np.arange(0, 100e-9, 5e-12)
    flat = [np.zeros_like(t) for _ in range(ccobench.STAGES)]
    with pytest.raises(measure.MeasureError):
        ccobench.ring_edge_trains(t, flat, np.full_like(t, 1.0))


def test_input_gain_known_answer():
    # 6 MHz more with 8 ns pulses on a -15 kHz zero reading
    gain = measure.input_gain(5.985e6, -15e3, 8e-9)
    assert gain == pytest.approx(7.5e14)


@pytest.mark.parametrize("df_input, df_zero, width", [
    (-5.985e6, -15e3, 8e-9),     # swapped input
    (5.985e6, -15e3, 0.0),
    (5.985e6, float("nan"), 8e-9),
])
def test_input_gain_bad_input_fails(df_input, df_zero, width):
    with pytest.raises(measure.MeasureError):
        measure.input_gain(df_input, df_zero, width)


ENV = {"SIGNOFF_VDDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice",
       "SIGNOFF_NETLIST": "cells.spice"}


def test_deck_sets_each_case():
    text = ccobench.deck(ENV, [(16, "up"), (16, "dn", 4e-9), (3, None)])
    assert ".param tv0=1.8 tv1=1.8 tv2=1.8 tv3=1.8 tv4=0 uplow=0 dnlow=1.8 flat=7.8e-09" in text
    second = text.split("wrdata case0.txt")[1].split("wrdata case1.txt")[0]
    for line in ("alterparam uplow = 1.8", "alterparam dnlow = 0", "alterparam flat = 3.8e-09",
                 "alterparam tv4 = 0", "reset"):
        assert line in second
    third = text.split("wrdata case1.txt")[1]
    for line in ("alterparam tv0 = 0", "alterparam tv1 = 0", "alterparam tv2 = 1.8",
                 "alterparam uplow = 1.8", "alterparam dnlow = 1.8"):
        assert line in third
    assert "wrdata case2.txt" in text


@pytest.mark.parametrize("case", [(16, "up", 20e-9), (16, "up", 0.0), (16, "both")])
def test_deck_bad_case_fails(case):
    with pytest.raises(ValueError):
        ccobench.deck(ENV, [case])


def with_inputs(waves, width=None, column="upin", samples=None, vddd=1.8):
    """Adds UP_IN and DN_IN columns, pulses of width on one of them from 15 ns every 20 ns."""
    t = waves.time
    high = np.zeros_like(t, dtype=bool)
    if width is not None:
        starts = 15e-9 + 20e-9 * np.arange(12) if samples is None else np.asarray(samples)
        for start in starts:
            high |= (t >= start) & (t < start + width)
    columns = dict(waves._columns)
    columns["upin"] = np.zeros_like(t)
    columns["dnin"] = np.zeros_like(t)
    columns[column] = np.where(high, vddd, 0.0)
    return FakeWaves(t, columns)


def test_input_duty_known_answer():
    data = with_inputs(pair(67e6, 67e6), 8e-9, samples=[45e-9, 65e-9])
    duty = ccobench.input_duty(data, 1.8, (25e-9, 105e-9))
    assert duty == pytest.approx(16e-9 / 80e-9, rel=1e-3)


@pytest.mark.parametrize("window", [(25e-9, 70e-9), (110e-9, 150e-9)])
def test_input_duty_cut_or_missing_pulse_fails(window):
    data = with_inputs(pair(67e6, 67e6), 8e-9, samples=[45e-9, 65e-9])
    with pytest.raises(measure.MeasureError):
        ccobench.input_duty(data, 1.8, window)


def bench_gains(up_gain, dn_gain, df_zero=-10e3, charge=0.0):
    """A bench's gains from fake runs: df = gain * width + charge per pulse in every sample."""
    bench = ccobench.Bench({"SIGNOFF_VDDD": "1.8", "SIGNOFF_DIR": "."}, slopes=True)
    f0 = 66e6
    pulsed = []
    for column, gain, sign, width in (("upin", up_gain, 1, 8e-9), ("dnin", dn_gain, -1, 8e-9),
                                      ("upin", up_gain, 1, 4e-9), ("dnin", dn_gain, -1, 4e-9)):
        df = df_zero + sign * (gain * width + charge)
        pulsed.append(with_inputs(pair(f0 + df / 2, f0 - df / 2), width, column))
    zero = with_inputs(pair(f0 + df_zero / 2, f0 - df_zero / 2))
    bench._read_gains(pulsed, zero)
    return bench


def test_half_tail_slopes_known_answer():
    # a fixed charge per pulse moves the gains through zero but not the slopes
    bench = bench_gains(7.5e14, 7.2e14, charge=30e3)
    assert bench.slope_up == pytest.approx(7.5e14, rel=0.01)
    assert bench.slope_dn == pytest.approx(7.2e14, rel=0.01)
    assert bench.gain == pytest.approx(7.5e14 + 30e3 / 8e-9, rel=0.01)
    assert bench.gain_dn == pytest.approx(7.2e14 + 30e3 / 8e-9, rel=0.01)


@pytest.mark.parametrize("up, dn, sign", [(7.5e14, 7.2e14, 1), (7.2e14, 7.5e14, -1)])
def test_half_tail_mismatch_known_answer_both_orders(up, dn, sign):
    slopes, through_zero = bench_gains(up, dn, charge=30e3).half_tail_mismatch()
    assert slopes == pytest.approx(sign * 0.3 / 7.35 * 100, rel=0.02)
    # the fixed charge adds the same gain to both sides, so through zero reads a little less
    assert through_zero == pytest.approx(sign * 0.3 / (7.35 + 0.0375) * 100, rel=0.02)


def test_half_tail_mismatch_without_slopes_fails():
    bench = ccobench.Bench({"SIGNOFF_VDDD": "1.8", "SIGNOFF_DIR": "."})
    with pytest.raises(measure.MeasureError):
        bench.half_tail_mismatch()


def test_half_tail_slopes_swapped_input_fails():
    with pytest.raises(measure.MeasureError):
        bench_gains(7.5e14, -7.2e14)
