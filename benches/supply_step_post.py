#!/usr/bin/env python3
"""Offset shift of the supply-step deck, from its runs with a step on each rail and without."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc import supplystep, waves  # noqa: E402


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    runs = {rail: waves.load(work / f"case{index}.txt")
            for index, rail in enumerate(supplystep.RAILS, start=1)}
    flat = waves.load(work / f"case{len(supplystep.RAILS) + 1}.txt")

    gain = supplystep.input_gain(flat, vddd)
    print(f"input_gain_mhz_per_ns = {gain * 1e-15:.6g}")

    shifts = {}
    for rail, step in runs.items():
        shift = supplystep.offset_shift(step, flat, gain, supplystep.AFTER)
        shifts[rail] = shift
        print(f"offset_shift_{rail}_ps = {abs(shift) * 1e12:.6g}")
        print(f"offset_shift_{rail}_signed_ps = {shift * 1e12:.6g}")

        # common-mode path: ring frequencies and bias lines
        before = supplystep.ring_frequencies(flat, supplystep.AFTER)
        after = supplystep.ring_frequencies(step, supplystep.AFTER)
        common = (after[0] + after[1] - before[0] - before[1]) / 2
        print(f"cm_shift_{rail}_khz = {common * 1e-3:.6g}")
        for line, moved in supplystep.bias_shifts(step, flat, supplystep.AFTER).items():
            print(f"{line}_shift_{rail}_mv = {moved * 1e3:.6g}")

    # the row judges the worse rail
    _, shift = supplystep.worst(shifts)
    print(f"offset_shift_ps = {abs(shift) * 1e12:.6g}")


if __name__ == "__main__":
    main()
