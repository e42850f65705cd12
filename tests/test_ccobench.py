from pathlib import Path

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


def bench_gains(up_gain, dn_gain, df_zero=-10e3, charge=0.0, charge_dn=None):
    """A bench's gains from fake runs: df = gain * width + charge per pulse in every sample."""
    bench = ccobench.Bench({"SIGNOFF_VDDD": "1.8", "SIGNOFF_DIR": "."}, slopes=True)
    f0 = 66e6
    charge_dn = charge if charge_dn is None else charge_dn
    pulsed = []
    for column, gain, sign, width, extra in (
            ("upin", up_gain, 1, 8e-9, charge), ("dnin", dn_gain, -1, 8e-9, charge_dn),
            ("upin", up_gain, 1, 4e-9, charge), ("dnin", dn_gain, -1, 4e-9, charge_dn)):
        df = df_zero + sign * (gain * width + extra)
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


@pytest.mark.parametrize("up, dn", [(7.5e14, 7.2e14), (7.2e14, 7.5e14)])
def test_pulsed_half_tails_known_answer_both_orders(up, dn):
    lines = bench_gains(up, dn, charge=30e3, charge_dn=-12e3).pulsed_half_tails()
    assert lines["up"][0] == pytest.approx(up, rel=0.01)
    assert lines["dn"][0] == pytest.approx(dn, rel=0.01)
    # a charge that DN_IN adds against its own direction lifts fP - fN
    assert lines["up"][1] == pytest.approx(30e3, abs=1.5e3)
    assert lines["dn"][1] == pytest.approx(12e3, abs=1.5e3)


def test_pulsed_line_known_answer():
    # 6.25e14 Hz/s through 7.9 ns at 5.002 MHz meets zero width at 64.5 kHz
    runs = [(7.9e-9, 5.002e6), (3.9e-9, 2.502e6)]
    slope, intercept = ccobench.pulsed_line(runs, -40e3, "up")
    assert slope == pytest.approx(6.25e14)
    assert intercept == pytest.approx(104.5e3)
    slope, intercept = ccobench.pulsed_line([(w, -df) for w, df in runs], 40e3, "dn")
    assert slope == pytest.approx(6.25e14)
    assert intercept == pytest.approx(-104.5e3)


@pytest.mark.parametrize("runs, side", [
    ([(8e-9, 5e6)], "up"),
    ([(8e-9, 5e6), (8e-9, 4e6)], "up"),
    ([(8e-9, 5e6), (4e-9, float("nan"))], "up"),
    ([(8e-9, 5e6), (4e-9, 2.5e6)], "dn"),
])
def test_pulsed_line_missing_or_garbled_run_fails(runs, side):
    with pytest.raises(measure.MeasureError):
        ccobench.pulsed_line(runs, 0.0, side)


def test_pulsed_half_tails_without_slopes_fails():
    bench = ccobench.Bench({"SIGNOFF_VDDD": "1.8", "SIGNOFF_DIR": "."})
    with pytest.raises(measure.MeasureError):
        bench.pulsed_half_tails()
    bench = bench_gains(7.5e14, 7.2e14)
    bench.pulsed["dn"].pop()
    with pytest.raises(measure.MeasureError):
        bench.pulsed_half_tails()


# Held trim currents

CASES = Path(__file__).parent / "cases"
HELD = [(0, None), (1, None), (2, None), (4, None), (8, None), (16, None), (16, "up"), (16, "dn")]


def test_current_deck_holds_both_sums_and_sets_each_case():
    text = ccobench.current_deck(ENV, HELD[:2] + [(16, "up")], (0.97, 0.96))
    assert "vholdp xf.sump 0 0.97" in text
    assert "vholdn xf.sumn 0 0.96" in text
    assert text.count("\nop\n") == 3
    third = text.split("echo hold_setting 1")[1]
    for line in ("alter vup dc = 0", "alter vdn dc = 1.8", "alter vtrim4 dc = 0",
                 "alter vtrim0 dc = 1.8"):
        assert line in third


def test_current_deck_builds_the_transient_circuit():
    # A mismatch sample draws its devices in the order of the netlist, so both decks
    # must build the same circuit for the held currents to belong to the same die.
    def circuit(text):
        return [line for line in text.splitlines()
                if line.startswith((".include", "x", "vdda", "vddd", "vbench"))]

    assert circuit(ccobench.current_deck(ENV, HELD, (1.0, 1.0))) == \
        circuit(ccobench.deck(ENV, [(16, None)]))


def test_hold_currents_reads_every_setting():
    currents = ccobench.hold_currents((CASES / "trim_hold_tt.log").read_text(), len(HELD))
    assert currents[0] == (-7.65310173644e-06, -1.03299546678e-05)
    assert currents[6] == (1.340974260832e-09, -1.79843973785e-05)


@pytest.mark.parametrize("name, count", [("trim_hold_missing.log", 8), ("trim_hold_nan.log", 8),
                                         ("trim_hold_tt.log", 9), ("empty.txt", 1)])
def test_hold_currents_missing_or_garbled_fails(name, count):
    with pytest.raises(measure.MeasureError):
        ccobench.hold_currents((CASES / name).read_text(), count)


def held_tt():
    currents = ccobench.hold_currents((CASES / "trim_hold_tt.log").read_text(), len(HELD))
    table = {code: value for (code, pulse), value in zip(HELD, currents) if pulse is None}
    table["up"] = currents[HELD.index((16, "up"))]
    return table


def test_offsets_from_currents_known_answer():
    # 21.8 nA a trim unit against an 8.0 uA half-tail: 20 ns * 21.8 / 8004 = 54.5 ps a step
    offsets = ccobench.offsets_from_currents(held_tt(), 16, 13e-12)
    assert offsets[16] == pytest.approx(13e-12)
    assert offsets[0] - offsets[1] == pytest.approx(54.52e-12, rel=2e-3)
    assert offsets[0] - offsets[16] == pytest.approx(16 * 54.52e-12, rel=2e-3)


def test_offsets_from_currents_scale():
    plain = ccobench.offsets_from_currents(held_tt(), 16, 0.0)
    scaled = ccobench.offsets_from_currents(held_tt(), 16, 0.0, scale=0.97)
    assert scaled[0] == pytest.approx(0.97 * plain[0])


def test_offsets_from_currents_swapped_tail_fails():
    table = held_tt()
    table["up"] = table["up"][::-1]
    with pytest.raises(measure.MeasureError):
        ccobench.offsets_from_currents(table, 16, 0.0)


def test_offsets_from_currents_nan_anchor_fails():
    with pytest.raises(measure.MeasureError):
        ccobench.offsets_from_currents(held_tt(), 16, float("nan"))


def test_offsets_from_currents_missing_reference_fails():
    table = held_tt()
    del table[16]
    with pytest.raises(measure.MeasureError):
        ccobench.offsets_from_currents(table, 16, 0.0)


def test_window_mean_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    data = FakeWaves(t, {"sump": np.where(t < 60e-9, 1.0, 0.9)})
    assert ccobench.window_mean(data, "sump", (20e-9, 100e-9)) == pytest.approx(0.95, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        ccobench.window_mean(data, "sump", (120e-9, 140e-9))


def test_step_ceiling_from_the_environment(monkeypatch):
    monkeypatch.delenv("CCO_TSTEP", raising=False)
    assert ccobench.step_ceiling() == ccobench.TSTEP
    assert ccobench.step_ceiling(pulsed=True) == ccobench.GAIN_TSTEP
    text = ccobench.deck(ENV, [(16, "up"), (16, None)])
    assert f"\ntran {ccobench.GAIN_TSTEP:.3g} " in text.split("wrdata case0.txt")[0]
    assert f"\ntran {ccobench.TSTEP:.3g} " in text.split("wrdata case0.txt")[1]
    monkeypatch.setenv("CCO_TSTEP", "20e-12")
    assert ccobench.step_ceiling() == 20e-12
    text = ccobench.deck(ENV, [(16, "up"), (16, None)])
    stop = ccobench.WINDOW[1] + ccobench.TAIL
    assert text.count(f"\ntran 2e-11 {stop:.6e}\n") == 2


def test_reltol_of_each_kind_of_case(monkeypatch):
    monkeypatch.delenv("CCO_RELTOL", raising=False)
    assert ccobench.RELTOL < ccobench.GAIN_RELTOL
    text = ccobench.deck(ENV, [(16, "up"), (16, None)])
    pulsed, zero = text.split("wrdata case0.txt")
    assert f"\noption reltol={ccobench.GAIN_RELTOL:g}\ntran " in pulsed
    assert f"\noption reltol={ccobench.RELTOL:g}\ntran " in zero
    monkeypatch.setenv("CCO_RELTOL", "3e-5")
    text = ccobench.deck(ENV, [(16, "up"), (16, None)])
    assert text.count("\noption reltol=3e-05\ntran ") == 2


@pytest.mark.parametrize("text", ["1", "0", "tight"])
def test_reltol_bad_value_fails(monkeypatch, text):
    monkeypatch.setenv("CCO_RELTOL", text)
    with pytest.raises(ValueError):
        ccobench.solver_reltol()


@pytest.mark.parametrize("text", ["20", "0", "fast"])
def test_step_ceiling_bad_value_fails(monkeypatch, text):
    monkeypatch.setenv("CCO_TSTEP", text)
    with pytest.raises(ValueError):
        ccobench.step_ceiling()


def ramping_pair(df, ramp, f0=66e6):
    """A pair df apart, CCO_P's frequency rising by ramp (Hz/s) from time zero."""
    t = np.arange(0, 230e-9, 5e-12)
    columns = {"sump": np.full_like(t, 0.9), "sumn": np.full_like(t, 0.9)}
    for ring, phase in (("p", (f0 + df / 2) * t + ramp / 2 * t ** 2), ("n", (f0 - df / 2) * t)):
        for i in range(ccobench.STAGES):
            angle = 2 * np.pi * phase - np.pi * i * 8 / 9
            columns[f"{ring}{i + 1}"] = 0.45 * (1 + np.tanh(6 * np.sin(angle)))
    return FakeWaves(t, columns)


def test_offset_spread_over_shifted_windows():
    # 1 MHz/us: the windows 10 ns apart read 10 kHz apart
    bench = bench_gains(7.5e14, 7.5e14)
    bench._read_offset(16, ramping_pair(30e3, 1e12))
    middle = sum(ccobench.WINDOW) / 2
    assert bench.offsets[16] == pytest.approx((30e3 + 1e12 * middle) / bench.gain, rel=0.01)
    assert bench.spreads[16] == pytest.approx(5e3 / bench.gain, rel=0.05)
    assert bench.uncertainty(16) == pytest.approx(ccobench.CEILING_ERROR + bench.spreads[16])


def test_offset_spread_of_a_steady_pair_is_small():
    bench = bench_gains(7.5e14, 7.5e14)
    bench._read_offset(16, ramping_pair(-30e3, 0.0))
    assert bench.offsets[16] == pytest.approx(-30e3 / bench.gain, rel=0.01)
    assert bench.spreads[16] < 0.05e-12


def test_uncertainty_without_a_reading_fails():
    with pytest.raises(measure.MeasureError):
        bench_gains(7.5e14, 7.5e14).uncertainty(16)


def test_current_offsets_wiring(monkeypatch):
    bench = bench_gains(7.5e14, 7.5e14)
    bench.offsets[16] = 13e-12
    held = ccobench.hold_currents((CASES / "trim_hold_tt.log").read_text(), len(HELD))
    by_setting = dict(zip(HELD, held))
    monkeypatch.setattr(bench, "held_currents",
                        lambda settings: [by_setting[setting] for setting in settings])
    offsets = bench.current_offsets([0, 1, 2, 4, 8], 16)
    scale = bench.slope_up / bench.gain
    assert offsets[16] == pytest.approx(13e-12)
    assert offsets[0] - offsets[1] == pytest.approx(scale * 54.52e-12, rel=2e-3)
    assert bench.static_tail_mismatch(16) == pytest.approx(0.0, abs=1e-6)


def test_reading_window_in_whole_dac_periods(monkeypatch):
    monkeypatch.delenv("CCO_PERIODS", raising=False)
    assert ccobench.reading_window() == ccobench.WINDOW
    monkeypatch.setenv("CCO_PERIODS", "8")
    start, end = ccobench.reading_window()
    assert (start, end) == (ccobench.WINDOW[0], pytest.approx(ccobench.WINDOW[0] + 960e-9))
    assert f" {end + ccobench.TAIL:.6e}\n" in ccobench.deck(ENV, [(16, None)])


def test_default_window_is_one_whole_pattern():
    assert ccobench.WINDOW[1] - ccobench.WINDOW[0] == pytest.approx(ccobench.DAC_PERIOD)
    assert ccobench.DAC_PERIOD == pytest.approx(120e-9)


def test_cell_eight_on_for_three_samples_of_six():
    deck = ccobench.deck(ENV, [(16, None)])
    line = next(text for text in deck.splitlines() if text.startswith("vpc pc_src"))
    fields = line.rstrip(")").split("(")[1].split()
    assert float(fields[5]) + float(fields[3]) == pytest.approx(60e-9)
    assert float(fields[6]) == pytest.approx(120e-9)


@pytest.mark.parametrize("text", ["0", "2.5", "many"])
def test_reading_window_bad_value_fails(monkeypatch, text):
    monkeypatch.setenv("CCO_PERIODS", text)
    with pytest.raises(ValueError):
        ccobench.reading_window()
