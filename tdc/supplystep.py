"""Supply-step bench: input-referred offset shift after a step on VDDA or on VDDD.

Each shift is the change of fP - fN against a run without the step, read in the
same window, over the input gain that the run without the step shows.
"""
import numpy as np

from tdc import ccobench, measure, stimulus

STEP_AT = 125e-9
GAIN = (45e-9, 125e-9)
AFTER = (165e-9, 245e-9)
RAILS = ("vdda", "vddd")
BIAS_LINES = ["vbp", "vbpc", "vbn", "vbnc", "vbcs", "vbcc", "vtrim"]
PMOS_GATES = {"vbp", "vbpc", "vbcs", "vbcc"}


def net_width(data, vddd, window):
    """UP_IN less DN_IN high time a sample over the window (s), as the CCO pair sees it.

    Both PFD outputs carry the reset pulse, so the pair sees their difference.
    """
    duty = (ccobench.input_duty(data, vddd, window, "upin")
            - ccobench.input_duty(data, vddd, window, "dnin"))
    return duty * stimulus.TS


def input_gain(flat, vddd):
    """d(fP - fN) over the net input width (Hz/s), from the gain pulses before the step
    against the quiet window after it, both in the run without the step."""
    width = net_width(flat, vddd, GAIN) - net_width(flat, vddd, AFTER)
    return measure.input_gain(ccobench.frequency_difference(flat, GAIN),
                              ccobench.frequency_difference(flat, AFTER), width)


def offset_shift(step, flat, gain, window):
    """Input-referred offset shift (s) of the run with the step against the run without."""
    gain = measure._scalar("input gain", gain)
    if gain <= 0:
        raise measure.MeasureError(f"input gain {gain:.4g} Hz/s is not positive")
    moved = ccobench.frequency_difference(step, window) - ccobench.frequency_difference(flat, window)
    return moved / gain


def worst(shifts):
    """(rail, shift) with the largest magnitude, from a mapping of rail to shift (s)."""
    if not shifts:
        raise measure.MeasureError("no supply-step shift to judge")
    values = {rail: measure._scalar(f"{rail} shift", shift) for rail, shift in shifts.items()}
    rail = max(values, key=lambda name: abs(values[name]))
    return rail, values[rail]


def ring_frequencies(data, window):
    """Mean frequency of each ring over the window, in Hz."""
    result = []
    for ring, supply in (("p", "sump"), ("n", "sumn")):
        stages = [data[f"{ring}{i}"] for i in range(1, ccobench.STAGES + 1)]
        phase = ccobench.ring_phase(ccobench.ring_edge_trains(data.time, stages, data[supply]),
                                    list(window))
        result.append((phase[1] - phase[0]) / (window[1] - window[0]))
    return result


def bias_shifts(step, flat, window):
    """Shift of each bias line (V) in the window; PMOS gates against VDDA."""
    vdda = ccobench.window_mean(step, "vdda", window) - ccobench.window_mean(flat, "vdda", window)
    result = {}
    for line in BIAS_LINES:
        moved = ccobench.window_mean(step, line, window) - ccobench.window_mean(flat, line, window)
        result[line] = moved - vdda if line in PMOS_GATES else moved
    return result
