import numpy as np
import pytest

from tdc import ccobench, measure, supplystep, waves

T = np.arange(0, 350e-9, 20e-12)
GAIN = 0.9e15  # Hz of fP - fN per second of net input width in every sample


def stages(phase, supply):
    """Nine ring stages following phase (cycles), each a smooth square wave up to supply."""
    return [supply / 2 * (1 + np.tanh(6 * np.sin(2 * np.pi * phase - np.pi * i * 8 / 9)))
            for i in range(ccobench.STAGES)]


def run(df_after=0.0, net_width=4e-9, f0=66e6, df0=50e3, reset=0.4e-9):
    """A supply-step run: fP - fN is df0, raised by GAIN times the net width a sample on average
    over the GAIN window, plus df_after from the step on."""
    df = np.full_like(T, df0)
    # the raise stays clear of the window's ends, where the edges are interpolated
    raised = (T >= 55e-9) & (T < 115e-9)
    df[raised] += GAIN * net_width * 80 / 60
    df[T >= supplystep.STEP_AT] += df_after
    fp = f0 + df / 2
    fn = f0 - df / 2
    step = np.diff(T, prepend=0.0)
    phase_p = np.cumsum(fp * step)
    phase_n = np.cumsum(fn * step) + 0.3

    # reset pulses on both PFD outputs every sample, UP_IN wider by 2 net_width in two of four
    up = np.zeros_like(T)
    dn = np.zeros_like(T)
    for k in range(17):
        start = 15e-9 + 20e-9 * k
        width = reset + (2 * net_width if k in (3, 4) else 0.0)
        up[(T >= start) & (T < start + width)] = 1.8
        dn[(T >= start) & (T < start + reset)] = 1.8
    names = ["time", "vdda", "upin", "dnin", "sump", "sumn"]
    columns = [T, np.full_like(T, 1.8), up, dn, np.full_like(T, 0.9), np.full_like(T, 0.88)]
    for ring, phase, supply in (("p", phase_p, 0.9), ("n", phase_n, 0.88)):
        for i, v in enumerate(stages(phase, supply), 1):
            names.append(f"{ring}{i}")
            columns.append(v)
    for line in supplystep.BIAS_LINES:
        names.append(line)
        columns.append(np.full_like(T, 0.5))
    return waves.Waves(names, np.column_stack(columns))


def test_net_width_known_answer():
    # two 8.4 ns UP_IN pulses and four 0.4 ns resets on each output in 80 ns
    assert supplystep.net_width(run(), 1.8, supplystep.GAIN) == pytest.approx(4e-9, rel=2e-3)
    assert supplystep.net_width(run(), 1.8, supplystep.AFTER) == pytest.approx(0.0, abs=2e-12)


def test_input_gain_known_answer():
    assert supplystep.input_gain(run(), 1.8) == pytest.approx(GAIN, rel=0.01)


@pytest.mark.parametrize("df_after", [20e3, -20e3])
def test_offset_shift_known_answer_and_sign(df_after):
    flat = run()
    step = run(df_after=df_after)
    shift = supplystep.offset_shift(step, flat, GAIN, supplystep.AFTER)
    assert shift == pytest.approx(df_after / GAIN, rel=0.02)


def test_offset_shift_swapped_runs_change_sign():
    flat = run()
    step = run(df_after=20e3)
    assert supplystep.offset_shift(flat, step, GAIN, supplystep.AFTER) < 0


@pytest.mark.parametrize("gain", [0.0, -GAIN, float("nan")])
def test_offset_shift_bad_gain_fails(gain):
    with pytest.raises(measure.MeasureError):
        supplystep.offset_shift(run(), run(), gain, supplystep.AFTER)


@pytest.mark.parametrize("shifts, rail", [
    ({"vdda": 5e-12, "vddd": -30e-12}, "vddd"),
    ({"vdda": -30e-12, "vddd": 5e-12}, "vdda"),
    ({"vdda": 12e-12, "vddd": 8e-12}, "vdda"),
    ({"vdda": 8e-12, "vddd": 12e-12}, "vddd"),
])
def test_worst_rail_both_orders(shifts, rail):
    assert supplystep.worst(shifts) == (rail, shifts[rail])


@pytest.mark.parametrize("shifts", [{}, {"vdda": float("nan"), "vddd": 1e-12},
                                    {"vdda": "garbled", "vddd": 1e-12}])
def test_worst_missing_or_garbled_fails(shifts):
    with pytest.raises(measure.MeasureError):
        supplystep.worst(shifts)


def test_input_gain_without_dn_column_fails():
    data = run()
    names = [name for name in data.names if name != "dnin"]
    stripped = waves.Waves(names, np.column_stack([data[name] for name in names]))
    with pytest.raises(waves.WaveError):
        supplystep.input_gain(stripped, 1.8)


def test_input_gain_without_gain_pulses_fails():
    with pytest.raises(measure.MeasureError):
        supplystep.input_gain(run(net_width=0.0), 1.8)


def test_ring_frequencies_known_answer():
    fp, fn = supplystep.ring_frequencies(run(df0=200e3), supplystep.AFTER)
    assert fp == pytest.approx(66.1e6, abs=5e3)
    assert fn == pytest.approx(65.9e6, abs=5e3)


def with_column(data, name, values):
    names = list(data.names)
    columns = [values if n == name else data[n] for n in names]
    return waves.Waves(names, np.column_stack(columns))


def test_bias_shifts_pmos_gates_against_vdda():
    flat = run()
    step = with_column(run(), "vdda", np.where(T >= supplystep.STEP_AT, 1.9, 1.8))
    step = with_column(step, "vbp", np.where(T >= supplystep.STEP_AT, 0.59, 0.5))
    step = with_column(step, "vbn", np.where(T >= supplystep.STEP_AT, 0.51, 0.5))
    moved = supplystep.bias_shifts(step, flat, supplystep.AFTER)
    # VBP follows VDDA within 10 mV, VBN rises by 10 mV on its own
    assert moved["vbp"] == pytest.approx(-0.01, abs=1e-4)
    assert moved["vbn"] == pytest.approx(0.01, abs=1e-4)
    assert moved["vbcs"] == pytest.approx(-0.1, abs=1e-4)
