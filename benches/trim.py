#!/usr/bin/env python3
"""Trim bench: the engine's search on the CCO pair, one mismatch sample."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc import ccobench, search, sim  # noqa: E402

RESET_CODE = 16
BIT_CODES = [0] + [1 << bit for bit in range(search.TRIM_BITS)]


def main():
    bench = ccobench.Bench(sim.signoff_env(), slopes=True)

    # reset code and input gains in one batch, bit weights from the held trim currents
    untrimmed = bench.evaluate([RESET_CODE])[RESET_CODE]
    offsets = bench.current_offsets(BIT_CODES, RESET_CODE)
    step, _ = search.step_max(offsets)

    # The bit decisions run on the offsets that the weights predict, and one more
    # deck reads the two codes of the last comparison.
    predicted = search.predicted_offsets(offsets)
    code = search.sign_search(lambda c: predicted[c])
    final = bench.evaluate(search.final_candidates(code))
    code = search.closer_code(code, final)
    predicted_error = final[code] - predicted[code]

    print(f"offset_untrimmed_ns = {untrimmed * 1e9:.6g}")
    print(f"offset_trimmed_ps = {final[code] * 1e12:.6g}")
    print(f"step_max_ps = {step * 1e12:.6g}")
    print(f"trim_code = {code}")
    print(f"prediction_error_ps = {predicted_error * 1e12:.6g}")
    print(f"input_gain_mhz_per_ns = {bench.gain * 1e-15:.6g}")
    slopes, through_zero = bench.half_tail_mismatch()
    print(f"half_tail_mismatch_pct = {abs(slopes):.6g}")
    print(f"half_tail_through_zero_pct = {through_zero:.6g}")
    lines = bench.pulsed_half_tails()
    for side in ("up", "dn"):
        slope, intercept = lines[side]
        print(f"half_tail_{side}_slope_mhz_per_ns = {slope * 1e-15:.6g}")
        print(f"half_tail_{side}_intercept_khz = {intercept * 1e-3:.6g}")
    print(f"half_tail_static_pct = {bench.static_tail_mismatch(RESET_CODE):.6g}")
    print(f"offset_uncertainty_ps = {bench.uncertainty(code) * 1e12:.6g}")
    print(f"untrimmed_uncertainty_ps = {bench.uncertainty(RESET_CODE) * 1e12:.6g}")
    for bit, weight in enumerate(search.bit_weights(offsets)):
        print(f"bit{bit}_weight_ps = {abs(weight) * 1e12:.6g}")


if __name__ == "__main__":
    main()
