import numpy as np
import pytest

from tdc import ccobench, measure


class FakeWaves:
    def __init__(self, time, columns):
        self.time = time
        self._columns = columns

    def __getitem__(self, name):
        return self._columns[name]


def ring(t, freq, supply, phase0=0.0):
    """Nine stages of a ring at freq, each a smooth square wave from 0 to supply."""
    stages = []
    for i in range(ccobench.STAGES):
        angle = 2 * np.pi * (freq * t + phase0) - np.pi * i * 8 / 9
        stages.append(supply / 2 * (1 + np.tanh(6 * np.sin(angle))))
    return stages


def pair(fp, fn, supply_p=0.9, supply_n=0.88):
    t = np.arange(0, 230e-9, 5e-12)
    columns = {"sump": np.full_like(t, supply_p), "sumn": np.full_like(t, supply_n)}
    for i, v in enumerate(ring(t, fp, supply_p), 1):
        columns[f"p{i}"] = v
    for i, v in enumerate(ring(t, fn, supply_n, 0.3), 1):
        columns[f"n{i}"] = v
    return FakeWaves(t, columns)


def test_frequency_difference_known_answer():
    df = ccobench.frequency_difference(pair(67.0e6, 66.8e6), 1.8)
    assert df == pytest.approx(200e3, rel=0.02)


def test_frequency_difference_sign():
    df = ccobench.frequency_difference(pair(66.8e6, 67.0e6), 1.8)
    assert df == pytest.approx(-200e3, rel=0.02)


def test_ring_counts_every_stage_transition():
    t = np.arange(0, 100e-9, 5e-12)
    points = ccobench.ring_phase_points(t, ring(t, 50e6, 1.0), np.full_like(t, 1.0))
    # five cycles of 18 transitions each, give or take the ends
    assert abs(points.size - 90) <= 9


def test_stopped_ring_fails():
    t = np.arange(0, 100e-9, 5e-12)
    flat = [np.zeros_like(t) for _ in range(ccobench.STAGES)]
    with pytest.raises(measure.MeasureError):
        ccobench.ring_phase_points(t, flat, np.full_like(t, 1.0))
