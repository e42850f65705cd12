"""Event timeline of the edges bench and its recovery figure.

CLK edge k is at stimulus.clk_edge(k); EN first rises between edges, so RUN
rises at edge 3. The events are a dropped STOP, a stray STOP, EN rising
between START and STOP, and 40 samples at +12 ns followed by +7.2 ns.
"""
import numpy as np

from tdc import measure, stimulus

BASE_TIN = 3.6e-9
EN_RISE = 37e-9
DROPPED = 20
STRAY = 38
STRAY_AT = 4e-9
EN_LOW = (55, 58)
EN_LOW_AT = (5e-9, 11e-9)
OVERLOAD = (78, 118)
OVERLOAD_TIN = 12e-9
FINAL_TIN = 7.2e-9
LAST_EDGE = 138
WINDOW = 16
TOLERANCE = 0.25

# (name, first sample that should be clean again, input from then on)
EVENTS = [
    ("dropped", DROPPED + 1, BASE_TIN),
    ("stray", STRAY + 1, BASE_TIN),
    ("enable", None, BASE_TIN),
    ("overload", OVERLOAD[1], FINAL_TIN),
]


def tin_at(k):
    if OVERLOAD[0] <= k < OVERLOAD[1]:
        return OVERLOAD_TIN
    return FINAL_TIN if k >= OVERLOAD[1] else BASE_TIN


def stop_times():
    times = []
    for k in range(LAST_EDGE):
        t_start = stimulus.clk_edge(k) + stimulus.START_DELAY
        if k == STRAY:
            times.append(stimulus.clk_edge(k) + STRAY_AT)
        if k != DROPPED:
            times.append(t_start + tin_at(k))
    return times


def sources():
    start = [stimulus.clk_edge(k) + stimulus.START_DELAY for k in range(LAST_EDGE)]
    en = stimulus.enable_cycle(EN_RISE, stimulus.clk_edge(EN_LOW[0]) + EN_LOW_AT[0],
                               stimulus.clk_edge(EN_LOW[1]) + EN_LOW_AT[1])
    return "\n".join([
        stimulus.clock(),
        stimulus.inverted_pwl("vstart", "start_src", start, stimulus.PULSE),
        stimulus.stop_edges(stop_times()),
        en,
    ])


def recovery(data, vddd):
    """Samples each event needs to be clean again: {event name: samples}."""
    half = vddd / 2
    clk = measure.clock_edges(data.time, data["clk"], vddd)
    if clk.size < LAST_EDGE - 1:
        raise measure.MeasureError(f"only {clk.size} CLK edges, expected {LAST_EDGE - 1}")
    mid = clk[:-1] + stimulus.TS / 2
    bits = measure.bits_at(data.time, [data[f"d{i}"] for i in range(9)], mid, half)
    codes = bits.sum(axis=1)
    flags = measure.bits_at(data.time, [data["ovl"], data["run"]], mid, half)
    ovl, run = flags[:, 0], flags[:, 1]
    ph = [measure.crossings(data.time, data[f"ph{i}"], half, "both") for i in range(9)]
    advance = measure.sro_advances(ph, clk)

    def edge_index(t):
        return int(np.searchsorted(clk, t))

    result = {}
    for name, first, tin in EVENTS:
        if first is None:
            run_rises = measure.crossings(data.time, data["run"], half, "rise")
            after = run_rises[run_rises > stimulus.clk_edge(EN_LOW[0])]
            if after.size == 0:
                raise measure.MeasureError("RUN never rose again after EN was cycled")
            first = edge_index(after[0])
        target = measure.nominal_code(tin)
        last_start = len(codes) - WINDOW
        samples = None
        for r in range(0, last_start - first + 1):
            span = slice(first + r, first + r + WINDOW)
            clean = (not ovl[span].any() and run[span].all()
                     and ((advance[span] >= 18) & (advance[span] <= 27)).all()
                     and abs(codes[span].mean() - target) <= TOLERANCE)
            if clean:
                samples = r
                break
        result[name] = samples if samples is not None else last_start - first + 1
    return result
