#!/usr/bin/env python3
"""Offset shift of the supply-step deck, from the wave file it wrote."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc import ccobench, measure, waves  # noqa: E402

BEFORE = (45e-9, 125e-9)
GAIN = (125e-9, 205e-9)
AFTER = (245e-9, 325e-9)
LATE = (525e-9, 605e-9)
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
    data = waves.load(work / "waves.txt")
    width = ccobench.input_width(data, vddd, GAIN)
    df_gain = ccobench.frequency_difference(data, GAIN)
    df_before = ccobench.frequency_difference(data, BEFORE)
    offset_before = measure.input_referred_offset(df_before, df_gain, width)
    print(f"offset_before_ps = {offset_before * 1e12:.6g}")

    # offset in the bench's window and after the bias lines have settled
    for label, window in (("", AFTER), ("_late", LATE)):
        df = ccobench.frequency_difference(data, window)
        shift = measure.input_referred_offset(df, df_gain, width) - offset_before
        print(f"offset_shift{label}_ps = {abs(shift) * 1e12:.6g}")
        print(f"offset_shift{label}_signed_ps = {shift * 1e12:.6g}")

    # common-mode path: ring frequencies and bias lines, PMOS gates against VDDA
    before = ring_frequencies(data, BEFORE)
    vdda_before = window_mean(data, "vdda", BEFORE)
    print(f"fp_mhz = {before[0] * 1e-6:.6g}")
    print(f"fn_mhz = {before[1] * 1e-6:.6g}")
    for label, window in (("", AFTER), ("_late", LATE)):
        after = ring_frequencies(data, window)
        common = (after[0] + after[1] - before[0] - before[1]) / 2
        print(f"cm_shift{label}_khz = {common * 1e-3:.6g}")
        print(f"fp_shift{label}_khz = {(after[0] - before[0]) * 1e-3:.6g}")
        print(f"fn_shift{label}_khz = {(after[1] - before[1]) * 1e-3:.6g}")
        vdda_shift = window_mean(data, "vdda", window) - vdda_before
        for line in BIAS_LINES:
            if line not in data:
                continue
            shift = window_mean(data, line, window) - window_mean(data, line, BEFORE)
            if line in PMOS_GATES:
                shift -= vdda_shift
            print(f"{line}_shift{label}_mv = {shift * 1e3:.6g}")


if __name__ == "__main__":
    main()
