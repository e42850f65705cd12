"""Event timeline, recovery and stress counts of the edges bench."""
import numpy as np

from tdc import measure, stimulus

# CLK edge k is at stimulus.clk_edge(k), and sample k runs from edge k to edge k + 1.
# EN first rises between edges, so RUN rises at edge 3.
BASE_TIN = 3.6e-9
EN_RISE = 37e-9
DROPPED = 20
STRAY = 38
STRAY_AT = 4e-9
EN_LOW = (55, 58)
EN_LOW_AT = (5e-9, 11e-9)

# Both input-PFD flops are cleared at every rising CLK edge, so the largest inputs
# are a missing STOP (UP_IN from START to the next clear, about +10 ns) and START
# at 11 ns with STOP at 2 ns (DN_IN from STOP to START, about -9 ns). The loop
# settles to either within four samples, so 30 and 20 samples are enough.
NO_STOP = (78, 108)
EARLY_STOP = (128, 148)
EARLY_START_AT = 11e-9
EARLY_STOP_AT = 2e-9

# supply steps from the corner's level, made while STOP is missing
SUPPLY = (168, 188)
VDDA_STEP_EDGE = 168
VDDD_STEP_EDGE = 178
SUPPLY_BACK_EDGE = 188
SUPPLY_STEP_AT = 5e-9
SUPPLY_RAMP = 1e-9

# VDDA held far below its range while STOP is missing: the SRO stops, the inner PFD
# slips and OVL restarts the loop. No input or supply step inside the specification
# does that (a 180 mV step leaves the inner PFD high for at most 0.6 of a sample),
# so this is the one event that shows OVL and the restart on the whole converter.
BROWNOUT = (208, 220)
BROWNOUT_LEVEL = 1.0

LAST_EDGE = 256
WINDOW = 16
TOLERANCE = 0.25
ADVANCE_WINDOW = (18, 27)
DUTY_POINTS = 200

# The code and OVL trail the input by up to two samples, so a segment's counts
# run that far past its last sample.
LAG = 2

SEGMENTS = {"no_stop": NO_STOP, "early_stop": EARLY_STOP, "supply": SUPPLY,
            "brownout": BROWNOUT}

# (name, first sample that should be clean again); the enable event waits for RUN
EVENTS = [
    ("dropped", DROPPED + 1),
    ("stray", STRAY + 1),
    ("enable", None),
    ("no_stop", NO_STOP[1]),
    ("early_stop", EARLY_STOP[1]),
    ("supply", SUPPLY[1]),
]

# the brown-out's recovery is printed apart and judged by no row
BROWNOUT_EVENT = [("brownout", BROWNOUT[1])]


def _inside(k, segment):
    return segment[0] <= k < segment[1]


def start_time(k):
    delay = EARLY_START_AT if _inside(k, EARLY_STOP) else stimulus.START_DELAY
    return stimulus.clk_edge(k) + delay


def stop_times():
    times = []
    for k in range(LAST_EDGE):
        if k == STRAY:
            times.append(stimulus.clk_edge(k) + STRAY_AT)
        if k == DROPPED or any(_inside(k, s) for s in (NO_STOP, SUPPLY, BROWNOUT)):
            continue
        if _inside(k, EARLY_STOP):
            times.append(stimulus.clk_edge(k) + EARLY_STOP_AT)
        else:
            times.append(start_time(k) + BASE_TIN)
    return sorted(times)


def supply_wave(name, node, level, changes):
    """A supply at level that moves to each (edge, value) of changes in turn."""
    points = [f"0 {level}"]
    held = level
    for edge, value in changes:
        at = stimulus.clk_edge(edge) + SUPPLY_STEP_AT
        points += [f"{at:.6e} {held}", f"{at + SUPPLY_RAMP:.6e} {value}"]
        held = value
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def supply_step(name, node, level, step_edge, extra=()):
    """A supply that steps by {vstep} at step_edge and comes back at SUPPLY_BACK_EDGE."""
    stepped = f"{{{level[1:-1]} + vstep}}"
    return supply_wave(name, node, level,
                       [(step_edge, stepped), (SUPPLY_BACK_EDGE, level), *extra])


def sources():
    start = [start_time(k) for k in range(LAST_EDGE)]
    en = stimulus.enable_cycle(EN_RISE, stimulus.clk_edge(EN_LOW[0]) + EN_LOW_AT[0],
                               stimulus.clk_edge(EN_LOW[1]) + EN_LOW_AT[1])
    return "\n".join([
        stimulus.clock(),
        stimulus.inverted_pwl("vstart", "start_src", start, stimulus.PULSE),
        stimulus.stop_edges(stop_times()),
        en,
        supply_step("vdda", "vdda", "{vdd}", VDDA_STEP_EDGE,
                    [(BROWNOUT[0], f"{{{BROWNOUT_LEVEL}}}"), (BROWNOUT[1], "{vdd}")]),
        supply_step("vddd", "vddd", "{vddd}", VDDD_STEP_EDGE),
    ])


def _duty(t, wave, clk, level):
    # fraction of each sample for which the wave is above the level
    fraction = (np.arange(DUTY_POINTS) + 0.5) / DUTY_POINTS
    grid = clk[:-1, None] + np.diff(clk)[:, None] * fraction
    return (np.interp(grid.ravel(), t, wave) > level).reshape(grid.shape).mean(axis=1)


def samples(data, vddd):
    """Code, OVL, RUN, SRO advance and inner-PFD duty of every sample."""
    half = vddd / 2
    names = (["clk", "ovl", "run", "up2", "dn2"] + [f"d{i}" for i in range(9)]
             + [f"ph{i}" for i in range(9)])
    wave = {name: data[name] for name in names}

    clk = measure.clock_edges(data.time, wave["clk"], vddd)
    if clk.size < LAST_EDGE - 1:
        raise measure.MeasureError(f"only {clk.size} CLK edges, expected {LAST_EDGE - 1}")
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


def recovery(record, events=EVENTS):
    """Samples each event needs to be clean again: {event name: samples}."""
    clk, codes, ovl, run = record["clk"], record["code"], record["ovl"], record["run"]
    outside = _outside(record["advance"])
    target = measure.nominal_code(BASE_TIN)
    last_start = len(codes) - WINDOW

    result = {}
    for name, first in events:
        if first is None:
            rises = record["run_rises"]
            after = rises[rises > stimulus.clk_edge(EN_LOW[0])]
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


def stress(record):
    """OVL samples, samples outside the SRO window and peak inner-PFD duty of each segment."""
    result = {}
    for name, (first, end) in SEGMENTS.items():
        span = slice(first, end + LAG)
        result[name] = {
            "ovl": int(np.count_nonzero(record["ovl"][span])),
            "outside": int(np.count_nonzero(_outside(record["advance"][span]))),
            "duty": float(record["duty"][span].max()),
        }
    return result


def restarts(record):
    """OVL samples and loop restarts over the whole run, the EN cycle's restart left out."""
    run = record["run"]
    started = int(np.argmax(run))
    falls = np.flatnonzero(run[started:-1] & ~run[started + 1:]) + started + 1
    cycled = (falls >= EN_LOW[0]) & (falls <= EN_LOW[1] + 1)
    return {"ovl": int(np.count_nonzero(record["ovl"])),
            "restarts": int(np.count_nonzero(~cycled))}
