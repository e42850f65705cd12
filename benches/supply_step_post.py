#!/usr/bin/env python3
"""Offset shift of the supply-step deck, from its runs with and without the step."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc import ccobench, measure, stimulus, waves  # noqa: E402

GAIN = (45e-9, 125e-9)
AFTER = (165e-9, 245e-9)
LATE = (245e-9, 325e-9)
BIAS_LINES = ["vbp", "vbpc", "vbn", "vbnc", "vbcs", "vbcc", "vtrim"]
PMOS_GATES = {"vbp", "vbpc", "vbcs", "vbcc"}


def ring_frequencies(data, window):
    """Mean frequency of each ring over the window, in Hz."""
    times = [window[0], window[1]]
    result = []
    for ring, supply in (("p", "sump"), ("n", "sumn")):
        stages = [data[f"{ring}{i}"] for i in range(1, ccobench.STAGES + 1)]
        phase = ccobench.ring_phase(ccobench.ring_edge_trains(data.time, stages, data[supply]),
                                    times)
        result.append((phase[1] - phase[0]) / (window[1] - window[0]))
    return result


def window_mean(data, column, window):
    inside = (data.time >= window[0]) & (data.time <= window[1])
    if not np.any(inside):
        raise measure.MeasureError(f"no {column} points in the window")
    return float(np.mean(data[column][inside]))


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    step = waves.load(work / "waves.txt")
    flat = waves.load(work / "flat.txt")

    # input gain from the pulses before the step, against the quiet window of the flat run
    # Pulses sit in two samples of four, so their width counts at the duty they make.
    width = ccobench.input_duty(step, vddd, GAIN) * stimulus.TS
    df_flat = ccobench.frequency_difference(flat, AFTER)
    gain = measure.input_gain(ccobench.frequency_difference(step, GAIN), df_flat, width)
    print(f"input_gain_mhz_per_ns = {gain * 1e-15:.6g}")
    print(f"offset_flat_ps = {df_flat / gain * 1e12:.6g}")

    # shift in the bench's window and later, each against the same window without the step
    for label, window in (("", AFTER), ("_late", LATE)):
        df_step = ccobench.frequency_difference(step, window)
        shift = (df_step - ccobench.frequency_difference(flat, window)) / gain
        print(f"offset_shift{label}_ps = {abs(shift) * 1e12:.6g}")
        print(f"offset_shift{label}_signed_ps = {shift * 1e12:.6g}")

    # common-mode path: ring frequencies and bias lines, PMOS gates against VDDA
    for label, window in (("", AFTER), ("_late", LATE)):
        before = ring_frequencies(flat, window)
        after = ring_frequencies(step, window)
        if not label:
            print(f"fp_mhz = {before[0] * 1e-6:.6g}")
            print(f"fn_mhz = {before[1] * 1e-6:.6g}")
        common = (after[0] + after[1] - before[0] - before[1]) / 2
        print(f"cm_shift{label}_khz = {common * 1e-3:.6g}")
        print(f"fp_shift{label}_khz = {(after[0] - before[0]) * 1e-3:.6g}")
        print(f"fn_shift{label}_khz = {(after[1] - before[1]) * 1e-3:.6g}")
        vdda_shift = window_mean(step, "vdda", window) - window_mean(flat, "vdda", window)
        for line in BIAS_LINES:
            moved = window_mean(step, line, window) - window_mean(flat, line, window)
            if line in PMOS_GATES:
                moved -= vdda_shift
            print(f"{line}_shift{label}_mv = {moved * 1e3:.6g}")


if __name__ == "__main__":
    main()
