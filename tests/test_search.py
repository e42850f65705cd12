import numpy as np
import pytest

from tdc.search import (closer_code, final_candidates, predicted_offsets, sign_search,
                        step_max, trim_search)

STEP = 60e-12


class Bench:
    """Offset as read at each trim code, counting the simulations asked for."""

    def __init__(self, offset):
        self.offset = offset
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.offset(code)


# Trim search

def test_search_keeps_code_when_it_is_closer():
    bench = Bench(lambda code: 0.5e-9 - code * STEP)

    code, offset, measured = trim_search(bench)

    assert code == 8
    assert offset == pytest.approx(20e-12)
    assert bench.calls[0] == 16
    assert sorted(measured) == [8, 9, 10, 12, 16]


def test_search_moves_up_when_next_code_is_closer():
    bench = Bench(lambda code: 0.5e-9 - code * 57e-12)

    code, offset, measured = trim_search(bench)

    assert code == 9
    assert offset == pytest.approx(-13e-12)
    assert sorted(measured) == [8, 9, 10, 12, 16]


def test_search_tie_keeps_code():
    bench = Bench(lambda code: (8.5 - code) * STEP)

    code, offset, _ = trim_search(bench)

    assert code == 8
    assert offset == pytest.approx(30e-12)


def test_search_evaluates_each_code_once():
    bench = Bench(lambda code: 0.5e-9 - code * 57e-12)

    trim_search(bench)

    assert len(bench.calls) == len(set(bench.calls)) == 5


def test_search_top_code():
    bench = Bench(lambda code: 3e-9 - code * STEP)

    code, offset, measured = trim_search(bench)

    assert code == 31
    assert offset == pytest.approx(3e-9 - 31 * STEP)
    assert bench.calls == [16, 24, 28, 30, 31]


def test_search_bottom_code():
    bench = Bench(lambda code: -0.1e-9 - code * STEP)

    code, offset, measured = trim_search(bench)

    assert code == 0
    assert offset == pytest.approx(-0.1e-9)
    assert bench.calls == [16, 8, 4, 2, 1, 0]


def test_search_reversed_trim_runs_to_the_top():
    reversed_trim = Bench(lambda code: -0.5e-9 + code * STEP)

    code, offset, _ = trim_search(reversed_trim)

    assert code == 31
    assert offset == pytest.approx(-0.5e-9 + 31 * STEP)


def test_search_fewer_bits():
    bench = Bench(lambda code: 0.5e-9 - code * 0.15e-9)

    code, offset, _ = trim_search(bench, bits=3)

    assert code == 3
    assert bench.calls == [4, 2, 3]
    assert offset == pytest.approx(0.05e-9)


def test_search_nan_fails():
    with pytest.raises(ValueError):
        trim_search(lambda code: np.nan if code == 8 else 0.5e-9 - code * STEP)


# Largest step

def ideal_offsets(step=STEP, base=0.9e-9):
    return {code: base - code * step for code in (0, 1, 2, 4, 8, 16)}


def test_step_max_ideal():
    largest, weights = step_max(ideal_offsets())

    assert largest == pytest.approx(STEP)
    assert weights == pytest.approx([-STEP * 2 ** bit for bit in range(5)])


def test_step_max_msb_too_large():
    offsets = ideal_offsets()
    offsets[16] = offsets[0] - 1000e-12

    largest, _ = step_max(offsets)

    assert largest == pytest.approx(100e-12)


def test_step_max_msb_too_small():
    offsets = ideal_offsets()
    offsets[16] = offsets[0] - 800e-12

    largest, _ = step_max(offsets)

    assert largest == pytest.approx(100e-12)


def test_step_max_lsb_largest():
    offsets = ideal_offsets()
    offsets[1] = offsets[0] - 110e-12

    largest, weights = step_max(offsets)

    assert weights[0] == pytest.approx(-110e-12)
    assert largest == pytest.approx(110e-12)


def test_step_max_missing_code():
    offsets = ideal_offsets()
    del offsets[4]

    with pytest.raises(ValueError, match="4"):
        step_max(offsets)


def test_step_max_nan():
    offsets = ideal_offsets()
    offsets[2] = np.nan

    with pytest.raises(ValueError):
        step_max(offsets)


# Search on predicted offsets

def test_predicted_offsets_follow_the_bit_weights():
    offsets = ideal_offsets()
    offsets[16] = offsets[0] - 1000e-12

    predicted = predicted_offsets(offsets)

    assert sorted(predicted) == list(range(32))
    assert predicted[17] == pytest.approx(0.9e-9 - 1000e-12 - STEP)
    assert predicted[15] == pytest.approx(0.9e-9 - 15 * STEP)
    assert predicted[31] - predicted[15] == pytest.approx(-1000e-12)


def test_predicted_offsets_need_every_bit():
    offsets = ideal_offsets()
    del offsets[16]

    with pytest.raises(ValueError, match="16"):
        predicted_offsets(offsets)


def test_sign_search_matches_the_full_search():
    offset = lambda code: 0.5e-9 - code * 57e-12  # noqa: E731

    assert sign_search(offset) == 8
    assert trim_search(offset)[0] == 9


def test_closer_code_picks_the_smaller_magnitude_in_both_orders():
    assert closer_code(8, {8: 40e-12, 9: -20e-12}) == 9
    assert closer_code(8, {8: -20e-12, 9: 40e-12}) == 8
    assert closer_code(8, {8: 30e-12, 9: -30e-12}) == 8


def test_closer_code_at_the_top_reads_one_code():
    assert final_candidates(31) == [31]
    assert closer_code(31, {31: 0.2e-9}) == 31
    assert final_candidates(30) == [30, 31]


def test_closer_code_needs_both_readings():
    with pytest.raises(KeyError):
        closer_code(8, {8: 40e-12})
    with pytest.raises(ValueError):
        closer_code(8, {8: 40e-12, 9: np.nan})
