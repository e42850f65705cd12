import numpy as np
import pytest
from fakes import FakeWaves

from tdc import edges, measure, stimulus

DT = 0.25e-9
VDD = 1.8


def sample_codes():
    codes = {}
    for k in range(edges.LAST_EDGE):
        tin = edges.tin_at(k)
        if tin == edges.OVERLOAD_TIN:
            codes[k] = 0
        elif tin == edges.FINAL_TIN:
            codes[k] = 6
        else:
            codes[k] = 6 if k % 4 == 0 else 5
    return codes


def build(codes, overload_tail=3, ovl_samples=(), run_low=(56, 60)):
    """Synthetic wave file of the edges bench with a clean loop."""
    t = np.arange(0, stimulus.clk_edge(edges.LAST_EDGE) + 5e-9, DT)
    clk_phase = ((t - stimulus.CLK0) % stimulus.TS) < stimulus.TS / 2
    clk = np.where((t >= stimulus.CLK0) & clk_phase, VDD, 0.0)

    def span(k0, k1):
        return (t >= stimulus.clk_edge(k0) + 0.5e-9) & (t < stimulus.clk_edge(k1) + 0.5e-9)

    run = np.where(t >= stimulus.clk_edge(3) + 0.5e-9, VDD, 0.0)
    run[span(*run_low)] = 0.0
    ovl = np.zeros_like(t)
    for k in ovl_samples:
        ovl[span(k, k + 1)] = VDD

    # the SRO advances 22.5 states a sample, one stage at a time
    ph = np.zeros((9, t.size))
    step = stimulus.TS / 22.5
    for j, tj in enumerate(np.arange(stimulus.CLK0 + step / 3, t[-1], step)):
        ph[j % 9, t >= tj] = VDD - ph[j % 9, t >= tj]

    d = np.zeros((9, t.size))
    for k, code in codes.items():
        if k >= edges.OVERLOAD[1] and k < edges.OVERLOAD[1] + overload_tail:
            code = 0
        mask = span(k, k + 1)
        d[:code, mask] = VDD

    columns = {"clk": clk, "run": run, "ovl": ovl}
    columns.update({f"ph{i}": ph[i] for i in range(9)})
    columns.update({f"d{i}": d[i] for i in range(9)})
    return FakeWaves(t, columns)


def test_clean_loop_recovers_at_once_after_edge_faults():
    result = edges.recovery(build(sample_codes()), VDD)
    assert result["dropped"] == 0
    assert result["stray"] == 0
    assert result["enable"] == 0


def test_overload_tail_counts_its_samples():
    result = edges.recovery(build(sample_codes(), overload_tail=3), VDD)
    assert result["overload"] == 3


def test_overload_flag_delays_recovery():
    late = edges.OVERLOAD[1] + 4
    result = edges.recovery(build(sample_codes(), overload_tail=0, ovl_samples=[late]), VDD)
    assert result["overload"] == 5


def test_worst_event_whichever_comes_first():
    first = edges.recovery(build(sample_codes(), overload_tail=1, ovl_samples=[edges.DROPPED + 3]), VDD)
    assert first["dropped"] == 3 and first["overload"] == 1
    second = edges.recovery(build(sample_codes(), overload_tail=4, ovl_samples=[edges.DROPPED + 1]), VDD)
    assert second["dropped"] == 1 and second["overload"] == 4


def test_short_file_fails():
    data = build(sample_codes())
    cut = data.time < stimulus.clk_edge(100)
    short = FakeWaves(data.time[cut], {name: data[name][cut] for name in data._columns})
    with pytest.raises(measure.MeasureError):
        edges.recovery(short, VDD)


def test_stop_timeline():
    stops = edges.stop_times()
    # one STOP dropped and one stray, so the count matches the edges
    assert len(stops) == edges.LAST_EDGE
    assert stimulus.clk_edge(edges.STRAY) + edges.STRAY_AT in stops
    dropped_at = stimulus.clk_edge(edges.DROPPED) + stimulus.START_DELAY + edges.BASE_TIN
    assert all(abs(s - dropped_at) > 1e-12 for s in stops)
