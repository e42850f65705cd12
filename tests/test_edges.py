import re
from pathlib import Path

import numpy as np
import pytest
from fakes import FakeWaves

from tdc import edges, measure, stimulus, waves

DT = 0.25e-9
VDD = 1.8
CASES = Path(__file__).parent / "cases"


EDGES = edges.EDGES
INPUTS = edges.INPUTS
OVERLOAD = edges.OVERLOAD


def base_codes(timeline):
    # mean 5.25 at +3.6 ns, and 6 or 3 codes in the two input segments
    codes = {k: 6 if k % 4 == 0 else 5 for k in range(timeline.last_edge)}
    for segment, code in ((timeline.no_stop, 6), (timeline.early_stop, 3)):
        for k in range(*(segment or (0, 0))):
            codes[k] = code
    return codes


def build(timeline=EDGES, codes=None, tails=None, ovl_samples=(), advances=None, run_low=None,
          up_duty=None, down_duty=None):
    """Synthetic wave file of a timeline; tails holds {event: samples of code 0}."""
    codes = base_codes(timeline) if codes is None else codes
    if run_low is None:
        run_low = ((56, 60),) if timeline.en_low else ()
    t = np.arange(0, stimulus.clk_edge(timeline.last_edge) + 5e-9, DT)
    clk_phase = ((t - stimulus.CLK0) % stimulus.TS) < stimulus.TS / 2
    clk = np.where((t >= stimulus.CLK0) & clk_phase, VDD, 0.0)

    def span(k0, k1):
        return (t >= stimulus.clk_edge(k0) + 0.5e-9) & (t < stimulus.clk_edge(k1) + 0.5e-9)

    run = np.where(t >= stimulus.clk_edge(3) + 0.5e-9, VDD, 0.0)
    for low in run_low:
        run[span(*low)] = 0.0
    ovl = np.zeros_like(t)
    for k in ovl_samples:
        ovl[span(k, k + 1)] = VDD

    # UP2 high for a tenth of every sample unless told otherwise, DN2 low
    pulses = {}
    for name, duty, default in (("up2", up_duty, 0.1), ("dn2", down_duty, 0.0)):
        wave = np.zeros_like(t)
        for k in range(timeline.last_edge):
            width = (duty or {}).get(k, default) * stimulus.TS
            start = stimulus.clk_edge(k)
            wave[(t >= start) & (t < start + width)] = VDD
        pulses[name] = wave

    # the SRO steps one stage at a time, 22 or 23 states a sample unless told otherwise
    advances = advances or {}
    ph = np.zeros((9, t.size))
    state = 0
    for k in range(-1, timeline.last_edge):
        count = advances.get(k, 22 + k % 2)
        for j in range(count):
            tj = stimulus.clk_edge(k) + (j + 0.5) * stimulus.TS / count
            ph[state % 9, t >= tj] = VDD - ph[state % 9, t >= tj]
            state += 1

    first = dict(timeline.events() + timeline.brownout_event())
    zero = set()
    for name, length in (tails or {}).items():
        zero.update(range(first[name], first[name] + length))
    d = np.zeros((9, t.size))
    for k, code in codes.items():
        d[:0 if k in zero else code, span(k, k + 1)] = VDD

    columns = {"clk": clk, "run": run, "ovl": ovl, **pulses}
    columns.update({f"ph{i}": ph[i] for i in range(9)})
    columns.update({f"d{i}": d[i] for i in range(9)})
    return FakeWaves(t, columns)


def figures(timeline=EDGES, **options):
    record = edges.samples(build(timeline, **options), VDD, timeline)
    return edges.recovery(record, timeline), edges.stress(record, timeline)


def counts(stress):
    return {name: {key: value for key, value in figure.items() if key != "duty"}
            for name, figure in stress.items()}


@pytest.mark.parametrize("timeline", [EDGES, INPUTS, OVERLOAD])
def test_clean_loop_recovers_at_once(timeline):
    recovery, stress = figures(timeline)
    assert recovery == {name: 0 for name, _ in timeline.events()}
    assert counts(stress) == {name: {"ovl": 0, "outside": 0} for name in timeline.segments()}
    for figure in stress.values():
        assert figure["duty"] == pytest.approx(0.1, abs=0.02)


def test_timelines_split_the_events():
    assert [name for name, _ in EDGES.events()] == ["dropped", "stray", "enable"]
    assert [name for name, _ in INPUTS.events()] == ["no_stop", "early_stop"]
    assert [name for name, _ in OVERLOAD.events()] == ["supply"]
    assert EDGES.segments() == {}
    assert EDGES.brownout_event() == []
    assert list(OVERLOAD.segments()) == ["supply", "brownout"]


def test_tail_after_a_segment_counts_its_samples():
    recovery, _ = figures(INPUTS, tails={"no_stop": 3})
    assert recovery["no_stop"] == 3
    assert recovery["early_stop"] == 0


def test_late_overload_flag_delays_recovery():
    recovery, stress = figures(INPUTS, ovl_samples=[INPUTS.early_stop[1] + 4])
    assert recovery["early_stop"] == 5
    assert stress["early_stop"]["ovl"] == 0


def test_worst_event_in_both_orders():
    first, _ = figures(INPUTS, tails={"no_stop": 3, "early_stop": 1})
    assert first == {"no_stop": 3, "early_stop": 1}
    second, _ = figures(INPUTS, tails={"no_stop": 1, "early_stop": 4})
    assert second == {"no_stop": 1, "early_stop": 4}
    third, _ = figures(tails={"dropped": 3})
    assert third == {"dropped": 3, "stray": 0, "enable": 0}


def test_segment_counts_go_to_their_own_segment():
    no_stop, early_stop = INPUTS.no_stop, INPUTS.early_stop
    _, stress = figures(INPUTS, ovl_samples=[no_stop[0], no_stop[1] + 1, early_stop[0] + 5],
                        advances={no_stop[0] + 3: 28, early_stop[1] - 1: 17,
                                  early_stop[1] + edges.LAG: 29})
    assert counts(stress)["no_stop"] == {"ovl": 2, "outside": 1}
    assert counts(stress)["early_stop"] == {"ovl": 1, "outside": 1}


def test_peak_duty_of_either_side_in_both_orders():
    no_stop, early_stop = INPUTS.no_stop[0] + 2, INPUTS.early_stop[0] + 2
    _, stress = figures(INPUTS, up_duty={no_stop: 0.6, early_stop: 0.3},
                        down_duty={no_stop: 0.4, early_stop: 0.8})
    assert stress["no_stop"]["duty"] == pytest.approx(0.6, abs=0.02)
    assert stress["early_stop"]["duty"] == pytest.approx(0.8, abs=0.02)


def test_slip_restart_counted_apart_from_the_enable_cycle():
    assert edges.restarts(edges.samples(build(), VDD)) == {"ovl": 0, "restarts": 0}
    slip = INPUTS.early_stop[0] + 4
    record = edges.samples(build(INPUTS, ovl_samples=[slip], run_low=((slip + 1, slip + 2),)),
                           VDD, INPUTS)
    assert edges.restarts(record, INPUTS) == {"ovl": 1, "restarts": 1}
    assert edges.recovery(record, INPUTS)["early_stop"] == 0
    assert edges.stress(record, INPUTS)["early_stop"]["ovl"] == 1


def test_window_edges_are_inside():
    segment = INPUTS.no_stop
    _, stress = figures(INPUTS, advances={segment[0]: 18, segment[0] + 1: 27})
    assert stress["no_stop"]["outside"] == 0


def test_short_file_fails():
    data = build()
    cut = data.time < stimulus.clk_edge(EDGES.last_edge - 20)
    short = FakeWaves(data.time[cut], {name: data[name][cut] for name in data._columns})
    with pytest.raises(measure.MeasureError):
        edges.samples(short, VDD)


def test_missing_ovl_column_fails():
    data = waves.load(CASES / "edges_no_ovl.txt")
    with pytest.raises(waves.WaveError, match="ovl"):
        edges.samples(data, VDD)


def test_restart_without_run_fails():
    with pytest.raises(measure.MeasureError, match="RUN"):
        edges.recovery(edges.samples(build(run_low=((56, EDGES.last_edge + 1),)), VDD))


def test_stop_timeline():
    stops = edges.stop_times()
    # one STOP dropped and one stray
    assert len(stops) == EDGES.last_edge
    assert stimulus.clk_edge(EDGES.stray) + edges.STRAY_AT in stops
    dropped_at = stimulus.clk_edge(EDGES.dropped) + stimulus.START_DELAY + edges.BASE_TIN
    assert all(abs(s - dropped_at) > 1e-12 for s in stops)
    inputs = edges.stop_times(INPUTS)
    first, end = INPUTS.no_stop
    assert len(inputs) == INPUTS.last_edge - (end - first)
    assert not any(stimulus.clk_edge(first) <= s < stimulus.clk_edge(end) for s in inputs)
    overload = edges.stop_times(OVERLOAD)
    gaps = sum(end - first for first, end in (OVERLOAD.supply, OVERLOAD.brownout))
    assert len(overload) == OVERLOAD.last_edge - gaps


def test_early_stop_comes_nine_ns_before_start():
    k = INPUTS.early_stop[0]
    stop = [s for s in edges.stop_times(INPUTS)
            if stimulus.clk_edge(k) <= s < stimulus.clk_edge(k + 1)]
    assert len(stop) == 1
    assert edges.start_time(k, INPUTS) - stop[0] == pytest.approx(9e-9)
    assert edges.start_time(k - 1, INPUTS) - stimulus.clk_edge(k - 1) == pytest.approx(10e-9)


def test_supply_steps_inside_their_segment():
    lines = {line.split()[0]: line for line in edges.sources(OVERLOAD).splitlines()
             if "pwl(0" in line}
    first, end = OVERLOAD.supply
    for name, level, edge in (("vdda", "vdd", first), ("vddd", "vddd", (first + end) // 2)):
        points = re.findall(r"([0-9.e+-]+) (\{[^}]*\})", lines[name])
        steady, stepped = f"{{{level}}}", f"{{{level} + vstep}}"
        assert [value for _, value in points][:5] == [steady, steady, stepped, stepped, steady]
        times = [float(time) for time, _ in points]
        assert times[1] == pytest.approx(stimulus.clk_edge(edge) + edges.SUPPLY_STEP_AT)
        assert stimulus.clk_edge(first) < times[1]
        assert times[4] < stimulus.clk_edge(end + 1)


def test_edges_bench_keeps_its_supplies_steady():
    lines = {line.split()[0]: line for line in edges.sources(EDGES).splitlines()}
    assert lines["vdda"] == "vdda vdda 0 {vdd}"
    assert lines["vddd"] == "vddd vddd 0 {vddd}"


def test_brownout_holds_vdda_low_inside_its_segment():
    line = next(line for line in edges.sources(OVERLOAD).splitlines() if line.startswith("vdda "))
    points = re.findall(r"([0-9.e+-]+) (\{[^}]*\})", line)
    low = [float(time) for time, value in points if value == "{1.0}"]
    assert len(low) == 2
    assert low[0] == pytest.approx(stimulus.clk_edge(OVERLOAD.brownout[0]) + edges.SUPPLY_STEP_AT
                                   + edges.SUPPLY_RAMP)
    assert low[1] == pytest.approx(stimulus.clk_edge(OVERLOAD.brownout[1]) + edges.SUPPLY_STEP_AT)
    assert points[-1][1] == "{vdd}"
    vddd = next(line for line in edges.sources(OVERLOAD).splitlines()
                if line.startswith("vddd "))
    assert "{1.0}" not in vddd


def test_brownout_counted_apart_from_the_legal_events():
    slip = OVERLOAD.brownout[0] + 9
    record = edges.samples(build(OVERLOAD, ovl_samples=[slip], run_low=((slip + 1, slip + 2),),
                                 advances={slip - 1: 4, OVERLOAD.brownout[1] + 1: 31}),
                           VDD, OVERLOAD)
    assert edges.restarts(record, OVERLOAD) == {"ovl": 1, "restarts": 1}
    assert edges.stress(record, OVERLOAD)["brownout"] == {
        "ovl": 1, "outside": 2, "duty": pytest.approx(0.1, abs=0.02)}
    assert edges.recovery(record, OVERLOAD) == {"supply": 0}
    assert edges.recovery(record, OVERLOAD, OVERLOAD.brownout_event()) == {"brownout": 2}
