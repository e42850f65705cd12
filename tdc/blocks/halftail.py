"""Half-tails as the loop sees them: each input's pulsed line on the CCO pair."""

from tdc import ccobench, loopmodel


def run(env, pair=None):
    """The JSON figures of both half-tails' pulsed lines at the reset trim code.

    pair is a CCO-pair bench built with slopes set, which a caller may share; its first
    batch runs the pulsed cases beside the zero-input run.
    """
    if pair is None:
        pair = ccobench.Bench(env, slopes=True)
    pair.evaluate([loopmodel.RESET_TRIM])
    lines = pair.pulsed_half_tails()
    figures = {}
    for side in ("up", "dn"):
        slope, intercept = lines[side]
        figures[f"half_tail_{side}_slope_mhz_per_ns"] = slope / 1e15
        figures[f"half_tail_{side}_intercept_khz"] = intercept / 1e3
    return figures, pair
