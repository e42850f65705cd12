import numpy as np
import pytest
from fakes import FakeWaves

from tdc import ccobench, measure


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
    df = ccobench.frequency_difference(pair(67.0e6, 66.8e6))
    assert df == pytest.approx(200e3, rel=0.02)


def test_frequency_difference_sign():
    df = ccobench.frequency_difference(pair(66.8e6, 67.0e6))
    assert df == pytest.approx(-200e3, rel=0.02)


def test_ring_phase_counts_cycles():
    t = np.arange(0, 100e-9, 5e-12)
    trains = ccobench.ring_edge_trains(t, ring(t, 50e6, 1.0), np.full_like(t, 1.0))
    assert len(trains) == 2 * ccobench.STAGES
    phase = ccobench.ring_phase(trains, [25e-9, 75e-9])
    assert phase[1] - phase[0] == pytest.approx(2.5, abs=1e-3)


def test_uneven_transitions_do_not_bias_phase():
    # rises late and falls early in every stage: one merged train would bunch them
    t = np.arange(0, 200e-9, 5e-12)
    stages = ring(t, 66e6, 0.9)
    skewed = [np.clip(v * 1.6 - 0.25, 0, 0.9) for v in stages]
    trains = ccobench.ring_edge_trains(t, skewed, np.full_like(t, 0.9))
    for start in np.arange(20e-9, 60e-9, 3.3e-9):
        phase = ccobench.ring_phase(trains, [start, start + 120e-9])
        assert phase[1] - phase[0] == pytest.approx(66e6 * 120e-9, abs=2e-3)


def test_stopped_ring_fails():
    t = np.arange(0, 100e-9, 5e-12)
    flat = [np.zeros_like(t) for _ in range(ccobench.STAGES)]
    with pytest.raises(measure.MeasureError):
        ccobench.ring_edge_trains(t, flat, np.full_like(t, 1.0))
