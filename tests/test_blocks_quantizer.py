import numpy as np
import pytest
from fakes import FakeWaves
from test_blocks_common import VDDD, pulses

from tdc.blocks import quantizer
from tdc.measure import MeasureError


# Quantizer and input PFD

def quantizer_waves(rise_delay, fall_delay, toggled=(0, 1, 2, 3)):
    t = np.arange(0, 38e-9, 5e-12)
    clocks = [quantizer.QUANT_FIRST + 0.33e-9 + k * quantizer.QUANT_CYCLE for k in range(4)]
    columns = {"clk": pulses(t, [(c, c + 5e-9) for c in clocks])}
    for i in range(9):
        intervals = []
        if i < 5:
            intervals.append((0.0, clocks[1] + fall_delay))
        if i in toggled:
            intervals.append((clocks[2] + rise_delay, clocks[3] + fall_delay))
        columns[f"d{i}"] = pulses(t, intervals)
    return FakeWaves(t, columns)


def test_clk_to_d_is_the_mean_of_rise_and_fall_in_either_order():
    assert quantizer.clk_to_d(quantizer_waves(0.9e-9, 1.1e-9), VDDD) == pytest.approx(
        1.0e-9, abs=5e-12)
    assert quantizer.clk_to_d(quantizer_waves(1.1e-9, 0.9e-9), VDDD) == pytest.approx(
        1.0e-9, abs=5e-12)
    assert quantizer.clk_to_d(quantizer_waves(2.0e-9, 2.0e-9), VDDD) == pytest.approx(
        2.0e-9, abs=5e-12)


def test_clk_to_d_refuses_a_wrong_word():
    with pytest.raises(MeasureError, match="D5 is 1 after CLK edge 2"):
        quantizer.clk_to_d(quantizer_waves(1e-9, 1e-9, toggled=(0, 1, 2, 3, 5)), VDDD)


def test_clk_to_d_needs_its_edges():
    data = quantizer_waves(1e-9, 1e-9)
    short = FakeWaves(data.time[:4000], {name: data[name][:4000] for name in
                                         ["clk"] + [f"d{i}" for i in range(9)]})

    with pytest.raises(MeasureError, match="CLK edges"):
        quantizer.clk_to_d(short, VDDD)
    with pytest.raises(MeasureError, match="both rising and falling"):
        quantizer.clk_to_d(data, VDDD, words=(0,))
