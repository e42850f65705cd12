import numpy as np
import pytest
from fakes import FakeWaves
from test_blocks_common import VDDD, lagged_phase, pulses, stage_waves

from tdc.blocks import common, sro
from tdc.measure import MeasureError


def test_sro_schedule_windows():
    schedule = sro.sro_schedule(65e6)
    cycle = 1 / 65e6

    assert [p for p, _, _ in schedule.pulsed] == [p for p, _ in sro.PULSE_SEGMENTS]
    for _, start, end in schedule.pulsed:
        assert end - start == pytest.approx(sro.PULSE_CYCLES * cycle)
    for edges in (schedule.ckp, schedule.ckn):
        rises = [rise for rise, _ in edges]
        assert np.all(np.diff(rises) > 0)
        assert all(rise + 2 * common.EDGE + high < later
                   for (rise, high), later in zip(edges, rises[1:]))
    assert schedule.centre[1] <= schedule.up_at < schedule.up[0] < schedule.reset_at
    assert schedule.reset_at < schedule.dn_at < schedule.dn[0] < schedule.dn[1]
    assert schedule.dn[1] <= schedule.pulsed[0][1]
    with pytest.raises(MeasureError, match="outside 20 to 200 MHz"):
        sro.sro_schedule(10e6)


def sro_waves(schedule, centre, up, dn, tau, pulsed, reset):
    """PH, UP and DN of an SRO with held segments and pulsed frequencies {phase: Hz}."""
    t = np.arange(0, schedule.stop, 5e-12)
    up_rise = schedule.up_at + 0.4e-9
    up_fall = schedule.reset_at + 0.6e-9
    dn_rise = schedule.dn_at + 0.4e-9
    intervals_up = [(up_rise, up_fall)]
    cycle = 1 / schedule.rate
    intervals_dn = [(schedule.reset_at + 0.3e-9, up_fall),
                    (dn_rise, schedule.pulsed[0][1] - sro.PULSE_SETTLE * cycle)]
    steps = [(up_rise, up - centre), (up_fall, centre - up), (dn_rise, dn - centre)]
    level = dn
    seen = {}
    for phase, start, end in schedule.pulsed:
        first = start - sro.PULSE_SETTLE * cycle
        frequency = pulsed[phase]
        if isinstance(frequency, list):
            frequency = frequency[seen.get(phase, 0)]
            seen[phase] = seen.get(phase, 0) + 1
        steps.append((first, frequency - level))
        level = frequency
        for k in range(sro.PULSE_CYCLES + 2):
            edge = first + k * cycle
            p_edge, n_edge = edge + max(0, -phase) * cycle, edge + max(0, phase) * cycle
            late = max(p_edge, n_edge) + reset
            intervals_up.append((p_edge, late))
            intervals_dn.append((n_edge, late))
    columns = {"up": pulses(t, intervals_up), "dn": pulses(t, intervals_dn)}
    phase = lagged_phase(t, centre, steps, tau)
    for i, wave in enumerate(stage_waves(t, phase)):
        columns[f"ph{i}"] = wave
    return FakeWaves(t, columns)


@pytest.fixture(scope="module")
def sro_run():
    schedule = sro.sro_schedule(65.4e6)
    pulsed = {0.0: 62.1e6, 0.1: 64.1e6, -0.1: 60.0e6}
    return schedule, sro_waves(schedule, 61.9e6, 82.7e6, 37.5e6, 1.9e-9, pulsed, 0.65e-9)


def test_sro_held_frequencies_and_lag(sro_run):
    schedule, data = sro_run

    centre, up, dn, tau = sro.sro_held(data, schedule, VDDD)

    assert (centre, up, dn) == pytest.approx((61.9e6, 82.7e6, 37.5e6), rel=2e-4)
    assert tau == pytest.approx(1.9e-9, rel=0.05)


def test_sro_pulsed_frequencies_duties_and_reset(sro_run):
    schedule, data = sro_run

    results, reset = sro.sro_pulsed(data, schedule, VDDD)

    assert results[0.0][0] == pytest.approx(62.1e6, rel=2e-4)
    assert results[0.1] == pytest.approx((64.1e6, 0.1), rel=5e-3)
    assert results[-0.1] == pytest.approx((60.0e6, -0.1), rel=5e-3)
    assert reset == pytest.approx(0.65e-9, rel=0.01)


def test_sro_pulsed_averages_the_windows_of_a_phase():
    schedule = sro.sro_schedule(65.4e6)
    pulsed = {0.0: 62.1e6, 0.1: [63.9e6, 64.3e6], -0.1: [60.1e6, 59.9e6]}
    data = sro_waves(schedule, 61.9e6, 82.7e6, 37.5e6, 1.9e-9, pulsed, 0.65e-9)

    results, _ = sro.sro_pulsed(data, schedule, VDDD)

    assert results[0.1][0] == pytest.approx(64.1e6, rel=2e-4)
    assert results[-0.1][0] == pytest.approx(60.0e6, rel=2e-4)


def test_pulsed_gains_keep_their_sides():
    centre, up, dn = sro.pulsed_gains({0.0: (62e6, 0.0), 0.1: (64e6, 0.1),
                                       -0.1: (59.9e6, -0.1)})
    swapped = sro.pulsed_gains({0.0: (62e6, 0.0), 0.1: (64.1e6, 0.1), -0.1: (60e6, -0.1)})

    assert (centre, up, dn) == pytest.approx((62e6, 20e6, 21e6))
    assert swapped == pytest.approx((62e6, 21e6, 20e6))


@pytest.mark.parametrize("results, message", [
    ({0.1: (64e6, 0.1), -0.1: (60e6, -0.1)}, "lack zero"),
    ({0.0: (62e6, 0.0), 0.1: (64e6, 0.1)}, "lack zero or a sign"),
    ({0.0: (62e6, 0.0), 0.1: (64e6, -0.1), -0.1: (60e6, 0.1)}, "wrong signs"),
    ({0.0: (62e6, 0.0), 0.1: (61e6, 0.1), -0.1: (60e6, -0.1)}, "not both positive"),
])
def test_bad_pulsed_results_fail(results, message):
    with pytest.raises(MeasureError, match=message):
        sro.pulsed_gains(results)
