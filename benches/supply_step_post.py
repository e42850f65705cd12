#!/usr/bin/env python3
"""Offset shift of the supply-step deck, from the wave file it wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc import ccobench, measure, waves  # noqa: E402

BEFORE = (45e-9, 125e-9)
GAIN = (125e-9, 205e-9)
AFTER = (245e-9, 325e-9)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    data = waves.load(work / "waves.txt")
    df_before = ccobench.frequency_difference(data, BEFORE)
    df_gain = ccobench.frequency_difference(data, GAIN)
    df_after = ccobench.frequency_difference(data, AFTER)
    width = ccobench.input_width(data, vddd, GAIN)
    offset_before = measure.input_referred_offset(df_before, df_gain, width)
    offset_after = measure.input_referred_offset(df_after, df_gain, width)
    shift = offset_after - offset_before
    print(f"offset_shift_ps = {abs(shift) * 1e12:.6g}")
    print(f"offset_before_ps = {offset_before * 1e12:.6g}")


if __name__ == "__main__":
    main()
