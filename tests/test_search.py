import numpy as np
import pytest

from tdc.search import step_max, trim_search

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
