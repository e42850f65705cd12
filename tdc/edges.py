"""Event timelines, recovery and stress counts of the edges, inputs and overload benches."""
from dataclasses import dataclass

import numpy as np

from tdc import measure, stimulus

# CLK edge k is at stimulus.clk_edge(k), and sample k runs from edge k to edge k + 1.
# EN first rises between edges, so RUN rises at edge 3.
BASE_TIN = 3.6e-9
EN_RISE = 37e-9
STRAY_AT = 4e-9
EN_LOW_AT = (5e-9, 11e-9)
EARLY_START_AT = 11e-9
EARLY_STOP_AT = 2e-9
SUPPLY_STEP_AT = 5e-9
SUPPLY_RAMP = 1e-9
BROWNOUT_LEVEL = 1.0

WINDOW = 16
TOLERANCE = 0.25
ADVANCE_WINDOW = (18, 27)
DUTY_POINTS = 200

# The code and OVL trail the input by up to two samples, so a segment's counts
# run that far past its last sample.
LAG = 2

SEGMENT_NAMES = ("no_stop", "early_stop", "supply", "brownout")


@dataclass(frozen=True)
class Timeline:
    """Sample numbers of one bench's events. A segment is (first, end); None leaves it out."""

    last_edge: int
    dropped: int = None
    stray: int = None
    en_low: tuple = None
    no_stop: tuple = None
    early_stop: tuple = None
    supply: tuple = None
    brownout: tuple = None

    def segments(self):
        return {name: getattr(self, name) for name in SEGMENT_NAMES
                if getattr(self, name) is not None}

    def events(self):
        """(name, first sample that should be clean again); the enable event waits for RUN."""
        found = []
        if self.dropped is not None:
            found.append(("dropped", self.dropped + 1))
        if self.stray is not None:
            found.append(("stray", self.stray + 1))
        if self.en_low is not None:
            found.append(("enable", None))
        for name in ("no_stop", "early_stop", "supply"):
            segment = getattr(self, name)
            if segment is not None:
                found.append((name, segment[1]))
        return found

    def brownout_event(self):
        """The brown-out's recovery, printed apart and judged by no row."""
        return [("brownout", self.brownout[1])] if self.brownout is not None else []


# events at the pins: a dropped STOP, a stray STOP and EN low between START and STOP
EDGES = Timeline(last_edge=80, dropped=20, stray=38, en_low=(55, 58))

# Both input-PFD flops are cleared at every rising CLK edge, so the largest inputs
# are a missing STOP (UP_IN from START to the next clear, about +10 ns) and START
# at 11 ns with STOP at 2 ns (DN_IN from STOP to START, about -9 ns). The loop
# settles to either within four samples, so 20 samples each are enough.
INPUTS = Timeline(last_edge=106, no_stop=(23, 43), early_stop=(63, 83))

# Supply steps from the corner's level while STOP is missing (VDDA first, VDDD
# halfway through), then VDDA held far below its range: the SRO stops, the inner
# PFD slips and OVL restarts the loop. No input or supply step inside the
# specification does that, so the brown-out is the one event that shows OVL and the
# restart on the whole converter.
OVERLOAD = Timeline(last_edge=110, supply=(23, 43), brownout=(63, 75))

# Three benches instead of one long run, because CI reaches them last.
TIMELINES = {"edges": EDGES, "inputs": INPUTS, "overload": OVERLOAD}


def _inside(k, segment):
    return segment is not None and segment[0] <= k < segment[1]


def start_time(k, timeline=EDGES):
    delay = EARLY_START_AT if _inside(k, timeline.early_stop) else stimulus.START_DELAY
    return stimulus.clk_edge(k) + delay


def stop_times(timeline=EDGES):
    missing = (timeline.no_stop, timeline.supply, timeline.brownout)
    times = []
    for k in range(timeline.last_edge):
        if k == timeline.stray:
            times.append(stimulus.clk_edge(k) + STRAY_AT)
        if k == timeline.dropped or any(_inside(k, segment) for segment in missing):
            continue
        if _inside(k, timeline.early_stop):
            times.append(stimulus.clk_edge(k) + EARLY_STOP_AT)
        else:
            times.append(start_time(k, timeline) + BASE_TIN)
    return sorted(times)


def supply_wave(name, node, level, changes):
    """A supply at level that moves to each (edge, value) of changes in turn."""
    if not changes:
        return f"{name} {node} 0 {level}"
    points = [f"0 {level}"]
    held = level
    for edge, value in changes:
        at = stimulus.clk_edge(edge) + SUPPLY_STEP_AT
        points += [f"{at:.6e} {held}", f"{at + SUPPLY_RAMP:.6e} {value}"]
        held = value
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def supply_changes(timeline=EDGES):
    """(VDDA changes, VDDD changes) of the timeline, each a list of (edge, value)."""
    vdda, vddd = [], []
    if timeline.supply is not None:
        first, end = timeline.supply
        vdda += [(first, "{vdd + vstep}"), (end, "{vdd}")]
        vddd += [((first + end) // 2, "{vddd + vstep}"), (end, "{vddd}")]
    if timeline.brownout is not None:
        first, end = timeline.brownout
        vdda += [(first, f"{{{BROWNOUT_LEVEL}}}"), (end, "{vdd}")]
    return vdda, vddd


def sources(timeline=EDGES):
    start = [start_time(k, timeline) for k in range(timeline.last_edge)]
    if timeline.en_low is None:
        en = stimulus.enable(EN_RISE)
    else:
        low, high = timeline.en_low
        en = stimulus.enable_cycle(EN_RISE, stimulus.clk_edge(low) + EN_LOW_AT[0],
                                   stimulus.clk_edge(high) + EN_LOW_AT[1])
    vdda, vddd = supply_changes(timeline)
    return "\n".join([
        stimulus.clock(),
        stimulus.inverted_pwl("vstart", "start_src", start, stimulus.PULSE),
        stimulus.stop_edges(stop_times(timeline)),
        en,
        supply_wave("vdda", "vdda", "{vdd}", vdda),
        supply_wave("vddd", "vddd", "{vddd}", vddd),
    ])


def _duty(t, wave, clk, level):
    # fraction of each sample for which the wave is above the level
    fraction = (np.arange(DUTY_POINTS) + 0.5) / DUTY_POINTS
    grid = clk[:-1, None] + np.diff(clk)[:, None] * fraction
    return (np.interp(grid.ravel(), t, wave) > level).reshape(grid.shape).mean(axis=1)


def samples(data, vddd, timeline=EDGES):
    """Code, OVL, RUN, SRO advance and inner-PFD duty of every sample."""
    half = vddd / 2
    names = (["clk", "ovl", "run", "up2", "dn2"] + [f"d{i}" for i in range(9)]
             + [f"ph{i}" for i in range(9)])
    wave = {name: data[name] for name in names}

    clk = measure.clock_edges(data.time, wave["clk"], vddd)
    if clk.size < timeline.last_edge - 1:
        raise measure.MeasureError(
            f"only {clk.size} CLK edges, expected {timeline.last_edge - 1}")
    mid = clk[:-1] + stimulus.TS / 2
    bits = measure.bits_at(data.time, [wave[f"d{i}"] for i in range(9)], mid, half)
    flags = measure.bits_at(data.time, [wave["ovl"], wave["run"]], mid, half)
    ph = [measure.crossings(data.time, wave[f"ph{i}"], half, "both") for i in range(9)]
    duty = np.maximum(_duty(data.time, wave["up2"], clk, half),
                      _duty(data.time, wave["dn2"], clk, half))
    return {
        "clk": clk,
        "code": bits.sum(axis=1),
        "ovl": flags[:, 0].astype(bool),
        "run": flags[:, 1].astype(bool),
        "advance": measure.sro_advances(ph, clk),
        "duty": duty,
        "run_rises": measure.crossings(data.time, wave["run"], half, "rise"),
    }


def _outside(advance):
    low, high = ADVANCE_WINDOW
    return (advance < low) | (advance > high)


def recovery(record, timeline=EDGES, events=None):
    """Samples each event needs to be clean again: {event name: samples}."""
    clk, codes, ovl, run = record["clk"], record["code"], record["ovl"], record["run"]
    outside = _outside(record["advance"])
    target = measure.nominal_code(BASE_TIN)
    last_start = len(codes) - WINDOW

    result = {}
    for name, first in timeline.events() if events is None else events:
        if first is None:
            rises = record["run_rises"]
            after = rises[rises > stimulus.clk_edge(timeline.en_low[0])]
            if after.size == 0:
                raise measure.MeasureError("RUN never rose again after EN was cycled")
            first = int(np.searchsorted(clk, after[0]))
        count = last_start - first + 1
        for r in range(max(count, 0)):
            span = slice(first + r, first + r + WINDOW)
            if (not ovl[span].any() and run[span].all() and not outside[span].any()
                    and abs(codes[span].mean() - target) <= TOLERANCE):
                count = r
                break
        result[name] = count
    return result


def stress(record, timeline=EDGES):
    """OVL samples, samples outside the SRO window and peak inner-PFD duty of each segment."""
    result = {}
    for name, (first, end) in timeline.segments().items():
        span = slice(first, end + LAG)
        result[name] = {
            "ovl": int(np.count_nonzero(record["ovl"][span])),
            "outside": int(np.count_nonzero(_outside(record["advance"][span]))),
            "duty": float(record["duty"][span].max()),
        }
    return result


def restarts(record, timeline=EDGES):
    """OVL samples and loop restarts over the whole run, the EN cycle's restart left out."""
    run = record["run"]
    started = int(np.argmax(run))
    falls = np.flatnonzero(run[started:-1] & ~run[started + 1:]) + started + 1
    cycled = np.zeros(falls.shape, bool)
    if timeline.en_low is not None:
        cycled = (falls >= timeline.en_low[0]) & (falls <= timeline.en_low[1] + 1)
    return {"ovl": int(np.count_nonzero(record["ovl"])),
            "restarts": int(np.count_nonzero(~cycled))}
