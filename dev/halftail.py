#!/usr/bin/env python3
"""Development bench: the half-tail gains and the zero-input offset at code 16 alone.

CCO_TSTEP (s) sets another step ceiling for the CCO-pair deck, to check its convergence.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc import ccobench, sim  # noqa: E402


def main():
    bench = ccobench.Bench(sim.signoff_env(), slopes=True)
    offsets = bench.evaluate([16])
    print(f"offset_ps = {offsets[16] * 1e12:.6g}")
    print(f"gain_up = {bench.gain * 1e-15:.6g}")
    print(f"gain_dn = {bench.gain_dn * 1e-15:.6g}")
    print(f"slope_up = {bench.slope_up * 1e-15:.6g}")
    print(f"slope_dn = {bench.slope_dn * 1e-15:.6g}")
    slopes, through_zero = bench.half_tail_mismatch()
    print(f"slope_mismatch_pct = {slopes:.6g}")
    print(f"through_zero_pct = {through_zero:.6g}")


if __name__ == "__main__":
    main()
