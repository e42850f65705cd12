import numpy as np
import pytest
from fakes import FakeWaves
from test_blocks_common import VDDD, pulses

from tdc.blocks import common, pfd
from tdc.measure import MeasureError

ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "/h/header.spice",
       "SIGNOFF_NETLIST": "/h/cells.spice", "SIGNOFF_VDDD": "1.8", "SIGNOFF_VDD": "1.8"}


def pfd_waves(resets, swap=False):
    t = np.arange(0, 22e-9, 5e-12)
    (start1, stop1), (start2, stop2) = pfd.PFD_EVENTS
    delay = 0.3e-9
    end1 = stop1 + delay + resets[0]
    end2 = start2 + delay + resets[1]
    up = [(start1 + delay, end1), (start2 + delay, end2)]
    dn = [(stop1 + delay, end1), (stop2 + delay, end2)]
    if swap:
        up, dn = dn, up
    return FakeWaves(t, {"up": pulses(t, up), "dn": pulses(t, dn)})


def test_pfd_reset_in_either_order():
    assert pfd.pfd_reset(pfd_waves((0.6e-9, 0.7e-9)), VDDD) == pytest.approx(0.65e-9, abs=2e-12)
    assert pfd.pfd_reset(pfd_waves((0.7e-9, 0.6e-9)), VDDD) == pytest.approx(0.65e-9, abs=2e-12)
    assert pfd.pfd_reset(pfd_waves((1.3e-9, 1.3e-9)), VDDD) == pytest.approx(1.3e-9, abs=2e-12)


def test_pfd_with_swapped_outputs_or_a_missing_pulse_fails():
    with pytest.raises(MeasureError, match="0 DN pulses"):
        pfd.pfd_reset(pfd_waves((0.6e-9, 0.7e-9), swap=True), VDDD)
    data = pfd_waves((0.6e-9, 0.7e-9))
    narrow = FakeWaves(data.time, {"up": pulses(data.time, [(5.35e-9, 5.6e-9), (15.3e-9, 16e-9)]),
                                   "dn": pulses(data.time, [(5.3e-9, 5.9e-9), (13.3e-9, 16e-9)])})
    with pytest.raises(MeasureError, match="UP is not the wider pulse"):
        pfd.pfd_reset(narrow, VDDD)
    silent = FakeWaves(data.time, {"up": data["up"], "dn": np.zeros_like(data.time)})
    with pytest.raises(MeasureError, match="0 DN pulses"):
        pfd.pfd_reset(silent, VDDD)


def test_pfd_deck_clears_both_flops_before_the_first_event():
    deck = pfd.pfd_deck(ENV)

    assert "xiclr clrs 0 0 vddd vddd clr" in deck
    assert pfd.PFD_CLEAR + common.EDGE < min(min(event) for event in pfd.PFD_EVENTS)
