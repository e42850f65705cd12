import pytest

from tdc import measure
from tdc.blocks import halftail


class FakePair:
    """A CCO-pair bench whose runs are known lines."""

    def __init__(self, lines):
        self.lines = lines
        self.codes = []

    def evaluate(self, codes):
        self.codes += codes
        return {code: 0.0 for code in codes}

    def pulsed_half_tails(self):
        if self.lines is None:
            raise measure.MeasureError("the half-tail gains were not read with slopes")
        return self.lines


def test_units_and_sides():
    # 0.9 MHz/ns is 9e14 Hz/s, and -65 kHz of intercept
    pair = FakePair({"up": (0.9e15, -65e3), "dn": (0.93e15, 58e3)})

    figures, used = halftail.run({}, pair)

    assert used is pair and pair.codes == [16]
    assert figures["half_tail_up_slope_mhz_per_ns"] == pytest.approx(0.9)
    assert figures["half_tail_dn_slope_mhz_per_ns"] == pytest.approx(0.93)
    assert figures["half_tail_up_intercept_khz"] == pytest.approx(-65)
    assert figures["half_tail_dn_intercept_khz"] == pytest.approx(58)


def test_sides_stay_apart_in_both_orders():
    first, _ = halftail.run({}, FakePair({"up": (1e15, 1e3), "dn": (2e15, -2e3)}))
    second, _ = halftail.run({}, FakePair({"up": (2e15, -2e3), "dn": (1e15, 1e3)}))

    assert first["half_tail_up_slope_mhz_per_ns"] == second["half_tail_dn_slope_mhz_per_ns"]
    assert first["half_tail_dn_intercept_khz"] == second["half_tail_up_intercept_khz"]


def test_a_bench_without_pulsed_runs_fails():
    with pytest.raises(measure.MeasureError):
        halftail.run({}, FakePair(None))
