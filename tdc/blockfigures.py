"""Block figures of the loop model, from short transistor benches at one corner and sample."""

import json
import math
import re
import resource
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tdc import ccobench, loopmodel, measure, sim, stimulus, waves

ROOT = Path(__file__).resolve().parents[1]
EDGE = stimulus.EDGE
MeasureError = measure.MeasureError


# Netlist

class Call(NamedTuple):
    name: str
    nets: tuple
    model: str


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_calls(text, subckt):
    """Subcircuit calls (X lines) of the first definition of subckt, names in lower case."""
    calls = []
    inside = found = False
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = not found and len(words) > 1 and words[1].lower() == subckt.lower()
            found = found or inside
        elif head == ".ends":
            if inside:
                break
        elif inside and head.startswith("x"):
            positional = [w.lower() for w in words[1:] if "=" not in w and w.lower() != "params:"]
            if len(positional) < 2:
                raise MeasureError(f"call {words[0]} in {subckt} names no subcircuit")
            calls.append(Call(head, tuple(positional[:-1]), positional[-1]))
    if not found:
        raise MeasureError(f"no subcircuit {subckt} in the netlist")
    return calls


def has_capacitors(text, subckt):
    """Whether the definition of subckt holds capacitors, as an extracted layout does."""
    inside = False
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            return True
    return False


def device_path(prefix, call):
    """ngspice's name of the MOSFET inside a kit device call, as @ and .noise print it."""
    return f"m.{prefix}.{call.name}.m{call.model}"


def centre_cascodes(calls):
    """The centre cascodes onto SUMP and onto SUMN: PMOS with VBCC on the gate."""
    sides = {"sump": [], "sumn": []}
    for call in calls:
        if "pfet" not in call.model or len(call.nets) != 4 or call.nets[1] != "vbcc":
            continue
        for node, found in sides.items():
            if node in (call.nets[0], call.nets[2]):
                found.append(call)
    if not sides["sump"] or len(sides["sump"]) != len(sides["sumn"]):
        raise MeasureError(f"centre cascodes: {len(sides['sump'])} onto SUMP and "
                           f"{len(sides['sumn'])} onto SUMN")
    return sides["sump"], sides["sumn"]


def dac_cascodes(text):
    """(cell call, cascode call) of each DAC cell, D0 first."""
    cascodes = [c for c in subckt_calls(text, "dac_cell")
                if len(c.nets) == 4 and c.nets[1] == "vbnc"]
    if len(cascodes) != 1:
        raise MeasureError(f"dac_cell has {len(cascodes)} devices with VBNC on the gate, "
                           "1 expected")
    cells = {}
    for call in subckt_calls(text, "dac"):
        if call.model == "dac_cell":
            match = re.fullmatch(r"d(\d+)", call.nets[0])
            if not match:
                raise MeasureError(f"DAC cell {call.name} is driven by {call.nets[0]}, not a D bit")
            cells[int(match.group(1))] = call
    if sorted(cells) != list(range(loopmodel.PHASES)):
        raise MeasureError(f"DAC cells for bits {sorted(cells)}, 0 to 8 expected")
    return [(cells[bit], cascodes[0]) for bit in range(loopmodel.PHASES)]


# The hold loads draw the centre current while EN is low and are off while the rings
# run, and a held ring's own devices carry no current, so neither belongs in the estimate.
HOLD_NETS = {"xrp_h2", "xrn_h2", "xrp_enb", "xrn_enb"}
RING_NET = re.compile(r"xr[pn]_(n\d+|e1|ra|rb)$")


def noise_classes(pair_calls, pair_prefix="xf.xcco", dac_prefix="xf.xdac"):
    """A function from a device path to its noise group: hold, ring, dac or source."""
    pair = {}
    for call in pair_calls:
        nets = set(call.nets)
        if nets & HOLD_NETS:
            group = "hold"
        elif any(RING_NET.match(net) for net in nets):
            group = "ring"
        else:
            group = "source"
        pair[device_path(pair_prefix, call)] = group

    def group(path):
        if path.startswith(f"m.{dac_prefix}."):
            return "dac"
        return pair.get(path, "source")
    return group


# Edge trains and frequency fits

class Fit(NamedTuple):
    frequency: float
    origin: float
    intercepts: np.ndarray
    residual: float

    def phase(self, time):
        """Each train's phase (cycles) at time on the fitted line, NaN for an unused train."""
        return self.intercepts + self.frequency * (time - self.origin)


def edge_trains(t, stages, level):
    """Rising and falling crossings of each stage, one train each; level is a number or a wave."""
    trains = []
    for stage in stages:
        shifted = np.asarray(stage, dtype=float) - level
        for edge in ("rise", "fall"):
            trains.append(measure.crossings(t, shifted, 0.0, edge))
    return trains


def fit_frequency(trains, start, end, ripple=None, harmonics=3):
    """Frequency common to every train over [start, end), by least squares on the edge times.

    Edge k of a train counts k cycles and each train has its own intercept, so uneven
    stage delays cancel and no edge is interpolated across a change outside the window.
    ripple (Hz) adds harmonics of a periodic disturbance to the fit, for a ring that
    is pulsed at that rate.
    """
    if not end > start:
        raise MeasureError(f"empty window {start:.4g} to {end:.4g} s")
    rows, counts, used = [], [], []
    pairs = 0
    for j, train in enumerate(trains):
        inside = np.flatnonzero((train >= start) & (train < end))
        if inside.size == 0:
            continue
        pairs += inside.size >= 2
        used.append(j)
        for k in inside:
            rows.append((train[k], len(used) - 1))
            counts.append(float(k))
    if pairs < max(2, len(trains) // 3):
        raise MeasureError(f"only {pairs} of {len(trains)} trains have two edges from "
                           f"{start:.4g} to {end:.4g} s")

    times = np.array([row[0] for row in rows])
    columns = [(times - start) * 1e9]
    owner = np.array([row[1] for row in rows])
    columns += [(owner == index).astype(float) for index in range(len(used))]
    if ripple:
        for h in range(1, harmonics + 1):
            angle = 2 * np.pi * h * ripple * times
            columns += [np.cos(angle), np.sin(angle)]
    design = np.column_stack(columns)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError(f"edges from {start:.4g} to {end:.4g} s do not fix a frequency")
    solution = np.linalg.lstsq(design, np.array(counts), rcond=None)[0]
    frequency = solution[0] * 1e9
    if not frequency > 0:
        raise MeasureError(f"ring runs backwards from {start:.4g} to {end:.4g} s")
    intercepts = np.full(len(trains), np.nan)
    intercepts[used] = solution[1:1 + len(used)]
    residual = float(np.std(np.array(counts) - design @ solution))
    return Fit(float(frequency), float(start), intercepts, residual)


def step_excess(before, after, first, last, between):
    """Phase (cycles) that the ring gains on an instant change, and the change (Hz).

    The frequency leaves before's at first and reaches after's at last, running at
    between in the gap; for one step first and last are the same instant.
    """
    if last < first:
        raise MeasureError("a step cannot end before it begins")
    ideal = before.phase(first) + between * (last - first)
    actual = after.phase(last)
    both = np.isfinite(ideal) & np.isfinite(actual)
    if not np.any(both):
        raise MeasureError("no train is fitted on both sides of the step")
    return float(np.mean(actual[both] - ideal[both])), before.frequency - after.frequency


# smallest step whose excess phase stands above the fits' residual
SMALLEST_STEP = 1e6


def lag(steps):
    """First-order time constant (s) that fits the (excess, change) pairs of several steps.

    A ring whose frequency follows a step through a lag tau ends (f_before - f_after) tau
    cycles ahead of an instant step.
    """
    if not steps:
        raise MeasureError("no step to read a lag from")
    excess = np.array([step[0] for step in steps], dtype=float)
    change = np.array([step[1] for step in steps], dtype=float)
    if not np.all(np.isfinite(excess)) or not np.all(np.isfinite(change)):
        raise MeasureError("a step's excess phase or change is not finite")
    if np.any(np.abs(change) < SMALLEST_STEP):
        raise MeasureError(f"a step of {np.min(np.abs(change)) / 1e6:.3g} MHz is too small "
                           "for a lag")
    tau = float(np.sum(excess * change) / np.sum(change ** 2))
    if tau < 0:
        raise MeasureError(f"the ring leads its steps by {-tau * 1e9:.3g} ns")
    return tau


def pulse_widths(t, wave, level, start, end):
    """Width (s) of each pulse that rises and falls inside [start, end]."""
    rises = measure.crossings(t, wave, level, "rise")
    falls = measure.crossings(t, wave, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises <= end)]:
        later = falls[falls > rise]
        if later.size and later[0] <= end:
            widths.append(later[0] - rise)
    return np.array(widths)


def first_crossing(t, wave, level, edge, after, within=5e-9):
    found = measure.crossings(t, wave, level, edge)
    found = found[(found >= after) & (found <= after + within)]
    if found.size == 0:
        raise MeasureError(f"no {edge} edge within {within * 1e9:.3g} ns of {after * 1e9:.4g} ns")
    return float(found[0])


def supply_slope(lower, upper, span):
    """Frequency change (Hz/V) from a run at one VDDA to a run span (V) higher."""
    if not span > 0:
        raise MeasureError(f"supply span {span} V is not positive")
    lower, upper = float(lower), float(upper)
    if not (math.isfinite(lower) and math.isfinite(upper)):
        raise MeasureError("a supply run gave no finite frequency")
    return (upper - lower) / span


# CCO pair

class Plateau(NamedTuple):
    trim: int
    up: bool
    dn: bool
    groups: str
    length: float
    settle: float


# DAC groups of the CCO-pair fixture, each switched by one source
GROUP_SOURCE = {"A": "pa", "B": "pb", "C": "pc"}
GROUP_PROBE = {"A": "d0", "B": "d4", "C": "d8"}
GROUP_CELLS = {"A": (0, 1, 2, 3), "B": (4, 5, 6, 7), "C": (8,)}

# Each setting puts one point on each ring's curve, from every sink on SUMP to every
# sink on SUMN, with trim codes 31 and 0 at the ends so that both curves cover the
# loop's range at any code. The first is the mid-code setting (16 uA of sinks on SUMP,
# 18 on SUMN), and the next three move DAC groups alone, so their steps show the lag
# that the loop's DAC sees. A step settles within 25 ns (five lags of the drawn pair), and
# the start from EN within 40 ns at ss_cold.
CCO_PLATEAUS = (
    Plateau(16, False, False, "A", 75e-9, 40e-9),
    Plateau(16, False, False, "AB", 55e-9, 25e-9),
    Plateau(16, False, False, "", 55e-9, 25e-9),
    Plateau(16, False, False, "AC", 50e-9, 25e-9),
    Plateau(31, False, True, "ABC", 80e-9, 25e-9),
    Plateau(0, True, False, "", 80e-9, 25e-9),
)
CCO_LAG_STEPS = (1, 2, 3)
CCO_EN = stimulus.CLK0
# 200 ps reads the plateaus within 0.06% and the lag within 2% of a 50 ps run at tt,
# for 55% of the CPU of 100 ps
CCO_TSTEP = 200e-12

# VDDA reaches a ring only through its node current, because the ring runs between SUM
# and VSS and its restorers sit on VDDD. So the held deck reads each node's current at
# VDDA -+ SUPPLY_STEP with 16 and with 18 uA of sinks (both rings about their zero-input
# current), and the ring's gain turns that into MHz/V. A pair of 200 ps transients read
# the slope with 0.3 MHz/V of timestep error, and this agrees with a 50 ps pair within
# 0.6% at tt.
SUPPLY_STEP = 20e-3
SUPPLY_GROUPS = ("A", "AC")
# the fixtures' 1 Mohm beside IREF passes a ripple's current to the pin through its 1 uF
NORTON = 1e6

RINGS = (("p", "sump"), ("n", "sumn"))
CCO_PROBES = ["sump=v(xf.sump)", "sumn=v(xf.sumn)"]
CCO_PROBES += [f"{g.lower()}d=v(xf.{GROUP_PROBE[g]})" for g in GROUP_PROBE]
CCO_PROBES += [f"p{i}=v(xf.xcco.xrp_n{i})" for i in range(1, ccobench.STAGES + 1)]
CCO_PROBES += [f"n{i}=v(xf.xcco.xrn_n{i})" for i in range(1, ccobench.STAGES + 1)]


def plateau_starts(plateaus, first=CCO_EN):
    starts = [first]
    for plateau in plateaus:
        starts.append(starts[-1] + plateau.length)
    return starts


def held_levels(name, node, levels, starts):
    """A source that holds each plateau's level, changing over EDGE at each plateau start."""
    if all(level == levels[0] for level in levels):
        return f"{name} {node} 0 {levels[0]}"
    points = [f"0 {levels[0]}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [f"{starts[k]:.6e} {levels[k - 1]}", f"{starts[k] + EDGE:.6e} {levels[k]}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def _pin(high):
    # every fixture source is inverted by its kit inverter
    return "0" if high else "{vddd}"


def fixture_sources(plateaus, starts):
    lines = [held_levels(f"vtrim{b}", f"tb{b}", [_pin(p.trim >> b & 1) for p in plateaus], starts)
             for b in range(loopmodel.TRIM_BITS)]
    lines.append(held_levels("vup", "up_src", [_pin(p.up) for p in plateaus], starts))
    lines.append(held_levels("vdn", "dn_src", [_pin(p.dn) for p in plateaus], starts))
    # a group on SUMP has D high
    lines += [held_levels(f"v{source}", f"{source}_src", [_pin(g in p.groups) for p in plateaus],
                          starts) for g, source in GROUP_SOURCE.items()]
    return lines


def _header(env, title):
    return [f"* {title}, corner {env['SIGNOFF_CORNER']}",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}"]


def _supplies(supply):
    vdda = "{vdd}" if supply == 0 else f"{{vdd{supply:+.6g}}}"
    return [f"vdda vdda 0 {vdda}", "vddd vddd 0 {vddd}", "vbench vbench 0 {vddd}"]


def cco_deck(env, plateaus=CCO_PLATEAUS, tstep=CCO_TSTEP):
    """The CCO-pair fixture running through the plateaus."""
    starts = plateau_starts(plateaus)
    saves, lets, names = stimulus.probe_lines(CCO_PROBES)
    lines = _header(env, "CCO-pair plateaus")
    lines += [f".include {ROOT / 'benches' / 'common' / 'cco_fixture.spice'}"]
    lines += _supplies(0.0)
    lines += fixture_sources(plateaus, starts)
    lines.append(f"ven en_src 0 pwl(0 {{vddd}} {CCO_EN:.6e} {{vddd}} {CCO_EN + EDGE:.6e} 0)")
    # The fixture goes in as in the trim bench, so a mismatch sample draws the same die.
    lines.append(ccobench.FIXTURE_CALL)
    lines += [".option klu", f".save {saves}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {tstep:.3g} {starts[-1] + 1e-9:.6e}", lets, f"wrdata cco.txt {names}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


class RingRun(NamedTuple):
    fits: list
    voltages: list


def ring_runs(data, plateaus=CCO_PLATEAUS):
    """Fits and mean SUM voltage of each ring on each plateau, keyed p and n."""
    starts = plateau_starts(plateaus)
    runs = {}
    for ring, node in RINGS:
        trains = ccobench.ring_edge_trains(
            data.time, [data[f"{ring}{i}"] for i in range(1, ccobench.STAGES + 1)], data[node])
        fits, voltages = [], []
        for k, plateau in enumerate(plateaus):
            window = (starts[k] + plateau.settle, starts[k + 1])
            fits.append(fit_frequency(trains, *window))
            voltages.append(ccobench.window_mean(data, node, window))
        runs[ring] = RingRun(fits, voltages)
    return runs


def switching_instant(data, before, after, start, vddd):
    """Mean D crossing of the DAC groups that change from plateau before to after."""
    changed = sorted(set(before.groups) ^ set(after.groups))
    if not changed:
        raise MeasureError("the step moves no DAC group")
    return float(np.mean([first_crossing(data.time, data[f"{g.lower()}d"], vddd / 2, "both", start)
                          for g in changed]))


def cco_steps(data, runs, vddd, plateaus=CCO_PLATEAUS, steps=CCO_LAG_STEPS):
    """{ring: [(excess, change)]} of the DAC-only steps into the given plateaus."""
    starts = plateau_starts(plateaus)
    found = {ring: [] for ring, _ in RINGS}
    for k in steps:
        if plateaus[k].trim != plateaus[k - 1].trim or plateaus[k][1:3] != plateaus[k - 1][1:3]:
            raise MeasureError(f"the step into plateau {k} moves more than the DAC")
        instant = switching_instant(data, plateaus[k - 1], plateaus[k], starts[k], vddd)
        for ring, _ in RINGS:
            fits = runs[ring].fits
            found[ring].append(step_excess(fits[k - 1], fits[k], instant, instant, 0.0))
    return found


def trim_sinks(bits, code):
    """Trim current (A) sunk from SUMP and from SUMN; a set bit sinks from SUMP."""
    if int(code) != code or not 0 <= code < 2 ** len(bits):
        raise MeasureError(f"trim code {code} is outside 0 to {2 ** len(bits) - 1}")
    on = np.array([(int(code) >> b) & 1 for b in range(len(bits))])
    return float(np.sum(on * bits)), float(np.sum((1 - on) * bits))


def node_sinks(plateau, tail_up, tail_dn, dac_units, trim_bits):
    """Current (A) that a plateau's setting sinks from SUMP and from SUMN.

    UP_IN moves the UP half-tail from SUMP to SUMN, DN_IN the DN half-tail from SUMN
    to SUMP, and a DAC group on SUMP takes its cells from SUMN.
    """
    trim_p, trim_n = trim_sinks(np.asarray(trim_bits, dtype=float), plateau.trim)
    on_p = [cell for g in plateau.groups for cell in GROUP_CELLS[g]]
    dac_p = float(sum(dac_units[cell] for cell in on_p))
    dac_n = float(sum(dac_units)) - dac_p
    sump = trim_p + (0.0 if plateau.up else tail_up) + (tail_dn if plateau.dn else 0.0) + dac_p
    sumn = trim_n + (tail_up if plateau.up else 0.0) + (0.0 if plateau.dn else tail_dn) + dac_n
    return sump, sumn


def ring_curve(centre, sinks, frequencies):
    """(node currents, frequencies) of one ring, in rising current, both strictly rising."""
    currents = centre - np.asarray(sinks, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.shape != frequencies.shape or currents.size < 2:
        raise MeasureError("a ring curve needs one frequency for each of two or more currents")
    order = np.argsort(currents)
    currents, frequencies = currents[order], frequencies[order]
    if np.any(np.diff(currents) <= 0):
        raise MeasureError(f"two settings give the same node current: {currents.tolist()}")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("ring frequency does not rise with its node current: "
                           f"{(frequencies / 1e6).round(3).tolist()} MHz")
    return currents, frequencies


def curve_slope(currents, frequencies, at, half_span):
    """Slope (Hz/A) of a curve over at +- half_span."""
    high = np.interp(at + half_span, currents, frequencies)
    low = np.interp(at - half_span, currents, frequencies)
    return float((high - low) / (2 * half_span))


# Held operating point and .noise

NOISE_BAND = (1e3, 500e3)
TAIL_NETS = {"up": "tca", "dn": "tcb"}


def switch_calls(calls, net):
    """The steering switches that join net to SUMP or SUMN."""
    found = [c for c in calls if len(c.nets) == 4 and net in (c.nets[0], c.nets[2])
             and {"sump", "sumn"} & {c.nets[0], c.nets[2]}]
    if len(found) < 2:
        raise MeasureError(f"{len(found)} switches join {net} to SUMP or SUMN, "
                           "at least 2 expected")
    return found


def held_voltages(runs, plateaus=CCO_PLATEAUS, groups=SUPPLY_GROUPS):
    """Mean (SUMP, SUMN) voltages (V) keyed by DAC groups on SUMP, each from the first
    plateau with those groups at the reset code and with no input."""
    found = {}
    for k, plateau in enumerate(plateaus):
        idle = plateau.trim == loopmodel.RESET_TRIM and not plateau.up and not plateau.dn
        if idle and plateau.groups in groups and plateau.groups not in found:
            found[plateau.groups] = (runs["p"].voltages[k], runs["n"].voltages[k])
    missing = [g for g in groups if g not in found]
    if missing:
        raise MeasureError(f"no plateau holds DAC groups {missing} on SUMP at the reset code")
    return found


def held_deck(env, sums, probes):
    """The pair with EN low and SUMP and SUMN held at sums[groups] (V) for each setting.

    At the first setting of SUPPLY_GROUPS it prints the drain current of each device
    path in probes. Each setting then gives its held currents at VDDA - SUPPLY_STEP and
    + SUPPLY_STEP, marked hold_setting 0, 1, ... in that order. Last, .noise runs at
    the first setting on the held current into SUMP less that into SUMN, 1 V an ampere.
    """
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env["SIGNOFF_VDDD"])
    first = SUPPLY_GROUPS[0]

    def setting(groups, vdda, norton):
        lines = [f"alter v{source} dc = {0.0 if g in groups else vddd:.6g}"
                 for g, source in GROUP_SOURCE.items()]
        return lines + [f"alter vholdp dc = {sums[groups][0]:.6g}",
                        f"alter vholdn dc = {sums[groups][1]:.6g}",
                        f"alter vdda dc = {vdda:.6g}", f"alter inorton dc = {norton:.6g}"]

    lines = _header(env, "CCO-pair held currents and noise")
    lines += [f".include {ROOT / 'benches' / 'common' / 'cco_fixture.spice'}"]
    lines += _supplies(0.0)
    lines += fixture_sources([Plateau(loopmodel.RESET_TRIM, False, False, first, 0.0, 0.0)], [0.0])
    lines.append("ven en_src 0 {vddd}")
    lines.append(ccobench.FIXTURE_CALL)
    lines += ["inorton vdda xf.iref 0",
              f"vholdp xf.sump 0 dc {sums[first][0]:.6g} ac 1",
              f"vholdn xf.sumn 0 dc {sums[first][1]:.6g}",
              "hsensep noise_out noise_mid vholdp 1", "hsensen noise_mid 0 vholdn -1"]
    control = ["set numdgt=12", "op"] + [f"print @{path}[id]" for path in probes]
    index = 0
    for groups in SUPPLY_GROUPS:
        for sign in (-1, 1):
            control += setting(groups, vdd + sign * SUPPLY_STEP, sign * SUPPLY_STEP / NORTON)
            control += ["op", f"echo hold_setting {index}",
                        "print " + " ".join(ccobench.HOLD_PROBES)]
            index += 1
    control += setting(first, vdd, 0.0)
    # .noise needs the sparse solver (KLU breaks it); the summary count of 1 has it print
    # each device's integrated noise, in the plot that it leaves current
    control += [f"noise v(noise_out) vholdp dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
                "print all"]
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_currents(log, paths):
    """Drain current (A, magnitude) of each device path printed by a held deck."""
    found = {}
    for line in log.splitlines():
        match = re.search(r"@(\S+)\[id\]\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    currents = {}
    for path in paths:
        if path not in found:
            raise MeasureError(f"no drain current printed for {path}")
        try:
            value = float(found[path])
        except ValueError as error:
            raise MeasureError(f"drain current of {path} is {found[path]!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"drain current of {path} is {value}")
        currents[path] = abs(value)
    return currents


def node_supply(held, settings=len(SUPPLY_GROUPS), step=SUPPLY_STEP):
    """Change (A/V) of the current into SUMP and into SUMN with VDDA, each the mean over the
    settings, from held (SUMP, SUMN) currents in low, high order for each setting.

    A held current that leaves the pair into its source is current the running ring takes.
    """
    if len(held) != 2 * settings:
        raise MeasureError(f"{len(held)} held readings, {2 * settings} expected")
    slopes = []
    for side in range(2):
        changes = [(held[2 * k + 1][side] - held[2 * k][side]) / (2 * step)
                   for k in range(settings)]
        if not all(math.isfinite(change) for change in changes):
            raise MeasureError("a held current with VDDA is not finite")
        slopes.append(float(np.mean(changes)))
    return tuple(slopes)


def summed(currents, paths, name):
    """Sum (A) of the drain currents of paths, which must be positive."""
    total = float(sum(currents[path] for path in paths))
    if not total > 0:
        raise MeasureError(f"{name} carries no current")
    return total


def noise_contributions(log):
    """(total, {device path: value}) of the integrated output noise that a held deck printed."""
    total = None
    devices = {}
    for line in log.splitlines():
        line = line.strip()
        match = re.fullmatch(r"onoise_total\s*=\s*(\S+)", line)
        if match:
            total = match.group(1)
            continue
        match = re.fullmatch(r"onoise_total\.(m\.[\w.]+\.msky130_\w+)\s*=\s*(\S+)", line)
        if match:
            devices[match.group(1).lower()] = match.group(2)
    if total is None or not devices:
        raise MeasureError("no integrated noise in the log")
    try:
        total = float(total)
        devices = {path: float(value) for path, value in devices.items()}
    except ValueError as error:
        raise MeasureError(f"integrated noise is not a number: {error}") from error
    values = [total, *devices.values()]
    if not all(math.isfinite(v) and v >= 0 for v in values):
        raise MeasureError("integrated noise holds a value that is negative or not finite")
    return total, devices


def noise_densities(devices, group_of, band=NOISE_BAND):
    """White-equivalent density (A/rtHz) of each group over the band, from rms contributions."""
    power = {"hold": 0.0, "ring": 0.0, "dac": 0.0, "source": 0.0}
    for path, value in devices.items():
        group = group_of(path)
        if group not in power:
            raise MeasureError(f"device {path} falls in no noise group ({group!r})")
        power[group] += value ** 2
    width = band[1] - band[0]
    if not width > 0:
        raise MeasureError(f"noise band {band} is empty")
    return {group: math.sqrt(value / width) for group, value in power.items()}


# SRO with the inner PFD

class SroSchedule(NamedTuple):
    rate: float
    ckp: tuple
    ckn: tuple
    centre: tuple
    up: tuple
    dn: tuple
    pulsed: tuple
    up_at: float
    reset_at: float
    dn_at: float
    stop: float


SRO_EN = 10e-9
# (phase, delay in cycles) of each pulsed segment. The SRO's response to a pulse depends
# on where in its own cycle the pulse lands, and over a few pulses that point hardly
# moves (0.02 cycle a pulse), so one window read the UP gain anywhere from 19.7 to
# 20.7 MHz at tt as the segments moved by a quarter cycle. Each sign is read twice, half
# a cycle apart, and averaged, which keeps both gains within 1% of their mean over where
# the pulses land.
PULSE_SEGMENTS = ((0.0, 0.0), (0.1, 0.0), (0.1, 0.5), (-0.1, 0.0), (-0.1, 0.5))
PULSE_CYCLES = 3
# cycles from a phase change to its window, which ends a quarter cycle before the next
PULSE_SETTLE = 1.75
SRO_TSTEP = 100e-12
SRO_PROBES = ["up=v(up)", "dn=v(dn)"] + [f"ph{i}=v(ph{i})" for i in range(loopmodel.PHASES)]


def sro_schedule(rate):
    """Stand-in CKP and CKN edges, (rise, high time), and the windows read from them.

    The SRO runs at its held centre, with UP held, with DN held, then with CKP leading
    CKN by the phase of each of PULSE_SEGMENTS at the loop's ring frequency (rate). A
    phase of 0.1 gives UP2 pulses of about 1.5 ns plus the reset, within the 0.5 to
    3.5 ns that the loop's first integrator spans over +-7.2 ns.
    """
    if not 20e6 < rate < 200e6:
        raise MeasureError(f"pulse rate {rate / 1e6:.4g} MHz is outside 20 to 200 MHz")
    cycle = 1 / rate
    half = cycle / 2 - EDGE
    up_at, reset_at = 62e-9, 109e-9
    # CKN rises to reset UP, then again to set DN once the PFD has let go of its reset
    dn_at = reset_at + 3.5e-9
    # DN held runs near 33 MHz at ff_hot and needs 1.6 periods for a frequency
    pulsed_from = dn_at + 72e-9
    ckp = [(up_at, half)]
    ckn = [(reset_at, 1.2e-9), (dn_at, half)]
    start = pulsed_from
    pulsed = []
    for phase, delay in PULSE_SEGMENTS:
        start += delay * cycle
        for k in range(PULSE_CYCLES + 2):
            edge = start + k * cycle
            ckp.append((edge + max(0.0, -phase) * cycle, half))
            ckn.append((edge + max(0.0, phase) * cycle, half))
        window = start + PULSE_SETTLE * cycle
        pulsed.append((phase, window, window + PULSE_CYCLES * cycle))
        start += (PULSE_SETTLE + PULSE_CYCLES + 0.25) * cycle
    return SroSchedule(rate, tuple(ckp), tuple(ckn), (35e-9, up_at), (up_at + 20e-9, reset_at),
                       (dn_at + 20e-9, pulsed_from), tuple(pulsed), up_at, reset_at, dn_at, start)


def stand_in(name, node, edges):
    """Inverted PWL source of a stand-in clock whose pin rises at each (time, high time)."""
    points = ["0 {vddd}"]
    for rise, high in edges:
        points += [f"{rise:.6e} {{vddd}}", f"{rise + EDGE:.6e} 0", f"{rise + EDGE + high:.6e} 0",
                   f"{rise + 2 * EDGE + high:.6e} {{vddd}}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def sro_deck(env, schedule, supply=0.0, stop=None):
    """SRO on the bias block, driven through the inner PFD by stand-ins for CKP and CKN."""
    saves, lets, names = stimulus.probe_lines(SRO_PROBES)
    stop = schedule.stop if stop is None else stop
    lines = _header(env, "SRO through the inner PFD")
    lines += _supplies(supply)
    lines += ["* reference current, exactly 10 uA at the pin through a 1 Mohm source",
              "iref vdda iref 10u", "riref vdda irefr 1meg", "ciref irefr iref 1u"]
    if supply:
        lines.append(f"inorton vdda iref {supply / NORTON:.6g}")
    lines += ["xbias iref vbp vbpc vbn vbnc vdda 0 bias",
              "* CKP and CKN as the pair's restorers drive them, with their wire",
              stand_in("vckp", "ckps", schedule.ckp), stand_in("vckn", "ckns", schedule.ckn),
              "xickp ckps 0 0 vddd vddd ckp sky130_fd_sc_hd__inv_1",
              "xickn ckns 0 0 vddd vddd ckn sky130_fd_sc_hd__inv_1",
              "cwckp ckp 0 8f", "cwckn ckn 0 8f",
              "* RUN, and the PFD clear let go just before it",
              f"ven ens 0 pwl(0 {{vddd}} {SRO_EN:.6e} {{vddd}} {SRO_EN + EDGE:.6e} 0)",
              "xien ens 0 0 vddd vddd en sky130_fd_sc_hd__inv_1",
              f"vclr clrs 0 pwl(0 0 {SRO_EN - 2e-9:.6e} 0 {SRO_EN - 2e-9 + EDGE:.6e} {{vddd}})",
              "xiclr clrs 0 0 vddd vddd clr sky130_fd_sc_hd__inv_1",
              "xpfd ckp ckn clr up dn vddd 0 pfd",
              "* slip-detector inputs and wire, as in the converter",
              "xlup up 0 0 0 vddd vddd lup sky130_fd_sc_hd__or2_1",
              "xldn dn 0 0 0 vddd vddd ldn sky130_fd_sc_hd__or2_1",
              "cwup up 0 8f", "cwdn dn 0 8f",
              "xsro en up dn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vbp vbpc vbn vbnc vdda vddd 0 sro",
              "* quantizer inputs: one kit-inverter input each, above a flop's D pin, and wire"]
    for i in range(loopmodel.PHASES):
        lines += [f"xlph{i} ph{i} 0 0 vddd vddd qph{i} sky130_fd_sc_hd__inv_1",
                  f"cwph{i} ph{i} 0 3f"]
    lines += [".option klu", f".save {saves}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {SRO_TSTEP:.3g} {stop:.6e}", lets, f"wrdata sro.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sro_trains(data, vddd):
    return edge_trains(data.time, [data[f"ph{i}"] for i in range(loopmodel.PHASES)], vddd / 2)


def sro_held(data, schedule, vddd):
    """Held centre, UP and DN frequencies (Hz) and the lag (s) of the steps between them."""
    trains = sro_trains(data, vddd)
    centre = fit_frequency(trains, *schedule.centre)
    up = fit_frequency(trains, *schedule.up)
    dn = fit_frequency(trains, *schedule.dn)
    t = data.time
    up_rise = first_crossing(t, data["up"], vddd / 2, "rise", schedule.up_at)
    up_fall = first_crossing(t, data["up"], vddd / 2, "fall", schedule.reset_at)
    dn_rise = first_crossing(t, data["dn"], vddd / 2, "rise", schedule.dn_at)
    steps = [step_excess(centre, up, up_rise, up_rise, centre.frequency),
             step_excess(up, dn, up_fall, dn_rise, centre.frequency)]
    return centre.frequency, up.frequency, dn.frequency, lag(steps)


def sro_pulsed(data, schedule, vddd):
    """{phase: (frequency, UP-alone duty)} of the pulsed windows, each the mean over the
    windows of that phase, and the PFD's reset (s) from the zero-phase windows."""
    trains = sro_trains(data, vddd)
    readings = {}
    resets = []
    for phase, start, end in schedule.pulsed:
        fit = fit_frequency(trains, start, end, ripple=schedule.rate)
        window = (start, end)
        duty = (ccobench.window_mean(data, "up", window)
                - ccobench.window_mean(data, "dn", window)) / vddd
        readings.setdefault(phase, []).append((fit.frequency, duty))
        if phase == 0:
            resets += [pulse_widths(data.time, data[name], vddd / 2, start, end)
                       for name in ("up", "dn")]
    resets = np.concatenate(resets) if resets else np.array([])
    if resets.size < 2:
        raise MeasureError("no PFD reset pulses in the zero-phase window")
    results = {phase: tuple(np.mean(values, axis=0)) for phase, values in readings.items()}
    return results, float(np.mean(resets))


def pulsed_gains(results):
    """(centre, UP gain, DN gain) in Hz from {phase: (frequency, duty)} at 0 and +-phase.

    Each gain is the frequency change over the UP-alone or DN-alone duty, the
    frequency that UP2 or DN2 alone adds or takes while it is high.
    """
    if 0 not in results or not any(p > 0 for p in results) or not any(p < 0 for p in results):
        raise MeasureError(f"pulsed phases {sorted(results)} lack zero or a sign")
    centre = results[0][0]
    lead = max(p for p in results if p > 0)
    lag_phase = min(p for p in results if p < 0)
    (f_up, duty_up), (f_dn, duty_dn) = results[lead], results[lag_phase]
    if not duty_up > 0 or not duty_dn < 0:
        raise MeasureError(f"UP2 duty {duty_up:.4g} and DN2 duty {duty_dn:.4g} "
                           "have the wrong signs")
    gain_up = (f_up - centre) / duty_up
    gain_dn = (f_dn - centre) / duty_dn
    if not gain_up > 0 or not gain_dn > 0:
        raise MeasureError(f"SRO gains {gain_up / 1e6:.4g} (UP) and {gain_dn / 1e6:.4g} MHz (DN) "
                           "are not both positive")
    return centre, gain_up, gain_dn


# Quantizer

# VBN and VBNC from 2 uA into the bias block's own devices, for the blocks that load another
BENCH_BIAS = ["ibn vdda vbn 2u",
              "xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "ibc vdda vbnc 2u",
              "xmbc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 "
              "ps=1.58"]
QUANT_CYCLE = 10e-9
QUANT_FIRST = 4e-9
QUANT_RUN = 5e-9
QUANT_TOGGLE = 19e-9
QUANT_TOGGLED = (0, 1, 2, 3)
QUANT_TSTEP = 50e-12
# D after the second and third CLK edges: the preset word's five ones clear, then the
# four toggled phases set their bits
QUANT_WORDS = (0, 0b1111)


def quantizer_deck(env):
    """The quantizer at a 10 ns clock with the held ring word on PH, then four phases toggled.

    The clock runs at twice fs because CLK to D does not depend on the period, and
    half the run costs half the CPU.
    """
    saves, lets, names = stimulus.probe_lines(
        ["clk=v(clk)"] + [f"d{i}=v(d{i})" for i in range(loopmodel.PHASES)])
    width = QUANT_CYCLE / 2 - EDGE
    lines = _header(env, "quantizer CLK to D")
    lines += _supplies(0.0)
    lines += [f"vcks cks 0 pulse({{vddd}} 0 {QUANT_FIRST:.6e} {EDGE:.1e} {EDGE:.1e} {width:.6e} "
              f"{QUANT_CYCLE:.6e})",
              "xick cks 0 0 vddd vddd clk sky130_fd_sc_hd__inv_1", "cwclk clk 0 20f",
              f"vens ens 0 pwl(0 {{vddd}} {QUANT_RUN:.6e} {{vddd}} {QUANT_RUN + EDGE:.6e} 0)",
              "xien ens 0 0 vddd vddd en sky130_fd_sc_hd__inv_1"]
    for i in range(loopmodel.PHASES):
        held = loopmodel.HELD_WORD >> i & 1
        now, later = _pin(held), _pin(not held)
        if i in QUANT_TOGGLED:
            lines.append(f"vph{i} phs{i} 0 pwl(0 {now} {QUANT_TOGGLE:.6e} {now} "
                         f"{QUANT_TOGGLE + EDGE:.6e} {later})")
        else:
            lines.append(f"vph{i} phs{i} 0 {now}")
        lines.append(f"xiph{i} phs{i} 0 0 vddd vddd ph{i} sky130_fd_sc_hd__inv_1")
    bits = " ".join(f"d{i}" for i in range(loopmodel.PHASES))
    inverse = " ".join(f"db{i}" for i in range(loopmodel.PHASES))
    lines += [f"xq clk en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 {bits} {inverse} vddd 0 quantizer",
              "* the feedback DAC as its load, on bench bias diodes with the sums held",
              *BENCH_BIAS,
              "vsump sump 0 0.85", "vsumn sumn 0 0.85",
              f"xdac {bits} {inverse} sump sumn vbn vbnc 0 dac",
              "* the converter's output loads"]
    lines += [f"xld{i} d{i} 0 0 vddd vddd qd{i} sky130_fd_sc_hd__inv_1"
              for i in range(loopmodel.PHASES)]
    stop = QUANT_FIRST + len(QUANT_WORDS) * QUANT_CYCLE + 3.5e-9
    lines += [".option klu", f".save {saves}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {QUANT_TSTEP:.3g} {stop:.6e}", lets, f"wrdata quantizer.txt {names}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clk_to_d(data, vddd, words=QUANT_WORDS, first=1):
    """Mean of the rising and the falling CLK-to-D delays (s) after CLK edges first onwards.

    words are the D words expected after each of those edges; the edge before the first
    sets the word that the first one changes.
    """
    t = data.time
    level = vddd / 2
    clocks = measure.crossings(t, data["clk"], level, "rise")
    if clocks.size < first + len(words):
        raise MeasureError(f"{clocks.size} CLK edges, {first + len(words)} needed")
    delays = {"rise": [], "fall": []}
    for k, word in enumerate(words):
        edge = clocks[first + k]
        end = clocks[first + k + 1] if first + k + 1 < clocks.size else t[-1]
        before = sum(1 << i for i in range(loopmodel.PHASES)
                     if np.interp(edge - 0.1e-9, t, data[f"d{i}"]) > level)
        for i in range(loopmodel.PHASES):
            after = np.interp(end - 0.1e-9, t, data[f"d{i}"]) > level
            if after != bool(word >> i & 1):
                raise MeasureError(f"D{i} is {int(after)} after CLK edge {first + k}, "
                                   f"the word should be {word:09b}")
            if after == bool(before >> i & 1):
                continue
            edge_name = "rise" if after else "fall"
            delays[edge_name].append(first_crossing(t, data[f"d{i}"], level, edge_name, edge,
                                                    end - edge) - edge)
    if not delays["rise"] or not delays["fall"]:
        raise MeasureError("CLK to D needs both rising and falling D edges")
    return float((np.mean(delays["rise"]) + np.mean(delays["fall"])) / 2)


# Input PFD

PFD_TSTEP = 50e-12
# START leads STOP, then STOP leads START, each by 2 ns
PFD_EVENTS = ((3e-9, 5e-9), (15e-9, 13e-9))
PFD_CLEAR = 1e-9


def pfd_deck(env):
    """The input PFD loaded by a CCO pair, held, on bench bias diodes."""
    saves, lets, names = stimulus.probe_lines(["up=v(up_in)", "dn=v(dn_in)"])
    lines = _header(env, "input PFD reset")
    lines += _supplies(0.0)
    for name, column in (("vstart", 0), ("vstop", 1)):
        points = ["0 {vddd}"]
        for event in PFD_EVENTS:
            rise = event[column]
            points += [f"{rise:.6e} {{vddd}}", f"{rise + EDGE:.6e} 0", f"{rise + 4e-9:.6e} 0",
                       f"{rise + 4e-9 + EDGE:.6e} {{vddd}}"]
        lines.append(f"{name} {name[1:]}s 0 pwl({' '.join(points)})")
    # The operating point can leave either flop set, so CLR clears both before the
    # first event, as the control block's clear does at every CLK edge.
    lines += ["xistart starts 0 0 vddd vddd start sky130_fd_sc_hd__inv_1",
              "xistop stops 0 0 vddd vddd stop sky130_fd_sc_hd__inv_1",
              f"vclr clrs 0 pwl(0 0 {PFD_CLEAR:.6e} 0 {PFD_CLEAR + EDGE:.6e} {{vddd}})",
              "xiclr clrs 0 0 vddd vddd clr sky130_fd_sc_hd__inv_1",
              "xpfd start stop clr up_in dn_in vddd 0 pfd",
              "cwup up_in 0 8f", "cwdn dn_in 0 8f",
              "* the CCO pair as the load",
              *BENCH_BIAS,
              "xcco 0 up_in dn_in 0 0 0 0 vddd sump sumn ckp ckn vdda vdda vbn vbnc vdda vddd 0 "
              "cco_pair"]
    stop = max(max(event) for event in PFD_EVENTS) + 7e-9
    lines += [".option klu", f".save {saves}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {PFD_TSTEP:.3g} {stop:.6e}", lets, f"wrdata pfd.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_reset(data, vddd, events=PFD_EVENTS):
    """Mean reset width (s): the pulse of the output whose edge came second, in each event."""
    widths = []
    for start_at, stop_at in events:
        late = "dn" if stop_at > start_at else "up"
        early = "up" if late == "dn" else "dn"
        second = max(start_at, stop_at)
        found = pulse_widths(data.time, data[late], vddd / 2, second, second + 5e-9)
        if found.size != 1:
            raise MeasureError(f"{found.size} {late.upper()} pulses after the edge at "
                               f"{second * 1e9:.3g} ns, 1 expected")
        wide = pulse_widths(data.time, data[early], vddd / 2, min(start_at, stop_at), second + 5e-9)
        if wide.size != 1 or not wide[0] > found[0]:
            raise MeasureError(f"{early.upper()} is not the wider pulse of the event at "
                               f"{second * 1e9:.3g} ns")
        widths.append(found[0])
    return float(np.mean(widths))


# All figures

class Bench:
    """Runs the block decks of one corner and sample in its own folders."""

    def __init__(self, env):
        self.env = env
        self.work = Path(env["SIGNOFF_DIR"])
        self.vddd = float(env["SIGNOFF_VDDD"])
        self.netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        self.cpu = {}

    def run(self, name, text, wave=None):
        folder = self.work / "blocks" / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        before = children_cpu()
        log = sim.run(deck, folder)
        self.cpu[name] = children_cpu() - before
        return waves.load(folder / wave) if wave else log


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _label(env, extracted):
    seed = env.get("SIGNOFF_SEED", "").strip()
    pair = "extracted" if extracted else "schematic"
    return (f"transistor block benches, {pair} CCO pair, schematic SRO, PFD, quantizer, "
            f"DAC and bias, {'mismatch seed ' + seed if seed else 'no mismatch'}")


def block_figures(env):
    """(figures in the units of the model's JSON keys, further figures to print)."""
    bench = Bench(env)
    vddd = bench.vddd
    report = {}

    # CCO pair on its plateaus
    data = bench.run("cco", cco_deck(env), "cco.txt")
    runs = ring_runs(data)
    pair_calls = subckt_calls(bench.netlist, "cco_pair")
    pair_paths = {}
    for ring, calls in zip("pn", centre_cascodes(pair_calls)):
        pair_paths[f"centre {ring}"] = [device_path("xf.xcco", c) for c in calls]
    for side, net in TAIL_NETS.items():
        pair_paths[f"tail {side}"] = [device_path("xf.xcco", c)
                                      for c in switch_calls(pair_calls, net)]
    for b in range(loopmodel.TRIM_BITS):
        pair_paths[f"trim {b}"] = [device_path("xf.xcco", c)
                                   for c in switch_calls(pair_calls, f"tb{b}")]
    dac_paths = [device_path(f"xf.xdac.{cell.name}", cascode)
                 for cell, cascode in dac_cascodes(bench.netlist)]

    # held operating points: every source that feeds the sums, their change with VDDA,
    # and their noise
    probes = [path for paths in pair_paths.values() for path in paths] + dac_paths
    log = bench.run("held", held_deck(env, held_voltages(runs), probes))
    drains = device_currents(log, probes)
    centres = {ring: summed(drains, pair_paths[f"centre {ring}"], f"centre source {ring}")
               for ring in "pn"}
    tail_up, tail_dn = (summed(drains, pair_paths[f"tail {side}"], f"{side} half-tail")
                        for side in TAIL_NETS)
    trim_bits = [summed(drains, pair_paths[f"trim {b}"], f"trim bit {b}")
                 for b in range(loopmodel.TRIM_BITS)]
    dac_units = [summed(drains, [path], f"DAC cell {bit}") for bit, path in enumerate(dac_paths)]

    # tuning curves
    sinks = [node_sinks(p, tail_up, tail_dn, dac_units, trim_bits) for p in CCO_PLATEAUS]
    curves = {}
    for side, (ring, _) in enumerate(RINGS):
        curves[ring] = ring_curve(centres[ring], [s[side] for s in sinks],
                                  [fit.frequency for fit in runs[ring].fits])
    # A step that lowers a ring's current settles more slowly than one that raises it,
    # and each ring sees the steps in the other's direction, so one lag is fitted to the
    # steps of both rings and the pair keeps the two mirrored rings alike.
    steps = cco_steps(data, runs, vddd)
    pair_lag = lag(steps["p"] + steps["n"])

    # zero-input operating point of each ring, and its gain there
    unit = float(np.mean(dac_units))
    trim_p, trim_n = trim_sinks(np.asarray(trim_bits), loopmodel.RESET_TRIM)
    zero = {"p": centres["p"] - trim_p - tail_up - 4.5 * unit,
            "n": centres["n"] - trim_n - tail_dn - 4.5 * unit}
    rate = float(np.mean([np.interp(zero[r], *curves[r]) for r in zero]))
    gains = {r: curve_slope(*curves[r], zero[r], unit) for r in zero}
    held = ccobench.hold_currents(log, 2 * len(SUPPLY_GROUPS))
    node_slopes = dict(zip("pn", node_supply(held)))
    cco_supply = {r: gains[r] * node_slopes[r] for r in gains}

    # noise, split evenly between the rings because it is read on their difference
    total, devices = noise_contributions(log)
    densities = noise_densities(devices, noise_classes(pair_calls))
    noise = {r: gains[r] * densities["source"] / math.sqrt(2) for r in gains}
    dac_noise = float(np.mean(list(gains.values()))) * densities["dac"] / math.sqrt(2)

    # SRO
    schedule = sro_schedule(rate)
    sro = bench.run("sro", sro_deck(env, schedule), "sro.txt")
    held_centre, held_up, held_dn, sro_lag = sro_held(sro, schedule, vddd)
    pulsed, inner_reset = sro_pulsed(sro, schedule, vddd)
    pulsed_centre, gain_up, gain_dn = pulsed_gains(pulsed)
    # The main run's held centre comes before any clock edge, so a run that stops there
    # at VDDA + SUPPLY_STEP differs from it in the supply alone.
    moved_sro = bench.run("sro_vdda_high", sro_deck(env, schedule, SUPPLY_STEP, schedule.centre[1]),
                          "sro.txt")
    sro_high = fit_frequency(sro_trains(moved_sro, vddd), *schedule.centre).frequency
    sro_supply = supply_slope(held_centre, sro_high, SUPPLY_STEP)

    # quantizer and input PFD
    delay = clk_to_d(bench.run("quantizer", quantizer_deck(env), "quantizer.txt"), vddd)
    input_reset = pfd_reset(bench.run("pfd", pfd_deck(env), "pfd.txt"), vddd)

    figures = {
        "corner": env["SIGNOFF_CORNER"],
        "source": _label(env, has_capacitors(bench.netlist, "cco_pair")),
        "cco_p_current_ua": (curves["p"][0] * 1e6).tolist(),
        "cco_p_frequency_mhz": (curves["p"][1] / 1e6).tolist(),
        "cco_n_current_ua": (curves["n"][0] * 1e6).tolist(),
        "cco_n_frequency_mhz": (curves["n"][1] / 1e6).tolist(),
        "cco_p_centre_ua": centres["p"] * 1e6,
        "cco_n_centre_ua": centres["n"] * 1e6,
        "cco_p_lag_ns": pair_lag * 1e9,
        "cco_n_lag_ns": pair_lag * 1e9,
        "cco_p_supply_mhz_per_v": cco_supply["p"] / 1e6,
        "cco_n_supply_mhz_per_v": cco_supply["n"] / 1e6,
        "cco_p_noise_hz_per_rthz": noise["p"],
        "cco_n_noise_hz_per_rthz": noise["n"],
        "half_tail_up_ua": tail_up * 1e6,
        "half_tail_dn_ua": tail_dn * 1e6,
        "dac_unit_ua": [value * 1e6 for value in dac_units],
        "dac_noise_hz_per_rthz": dac_noise,
        "trim_bit_na": [value * 1e9 for value in trim_bits],
        "input_pfd_reset_ns": input_reset * 1e9,
        "inner_pfd_reset_ns": inner_reset * 1e9,
        "clk_to_d_ns": delay * 1e9,
        "sro_centre_mhz": held_centre / 1e6,
        "sro_up_mhz": held_up / 1e6,
        "sro_dn_mhz": held_dn / 1e6,
        "sro_pulsed_centre_mhz": pulsed_centre / 1e6,
        "sro_pulsed_up_gain_mhz": gain_up / 1e6,
        "sro_pulsed_dn_gain_mhz": gain_dn / 1e6,
        "sro_pulse_rate_mhz": rate / 1e6,
        "sro_lag_ns": sro_lag * 1e9,
        "sro_supply_mhz_per_v": sro_supply / 1e6,
    }

    for ring, _ in RINGS:
        report[f"cco_{ring}_own_lag_ns"] = lag(steps[ring]) * 1e9
        report[f"cco_{ring}_sum_mid_v"] = runs[ring].voltages[0]
        report[f"cco_{ring}_zero_input_mhz"] = float(np.interp(zero[ring], *curves[ring])) / 1e6
        report[f"cco_{ring}_gain_mhz_per_ua"] = gains[ring] / 1e12
        report[f"cco_{ring}_node_ua_per_v"] = node_slopes[ring] * 1e6
        for name, change in (("low", -SUPPLY_STEP), ("high", SUPPLY_STEP)):
            report[f"cco_{ring}_zero_input_vdda_{name}_mhz"] = (
                np.interp(zero[ring], *curves[ring]) + cco_supply[ring] * change) / 1e6
        report[f"cco_{ring}_sum_top_v"] = runs[ring].voltages[5 if ring == "p" else 4]
    report["k1_mhz"] = float(np.mean(list(gains.values()))) * unit / 1e6
    report["noise_source_pa_per_rthz"] = densities["source"] * 1e12
    report["noise_dac_pa_per_rthz"] = densities["dac"] * 1e12
    report["noise_hold_excluded_pa_per_rthz"] = densities["hold"] * 1e12
    report["noise_ring_excluded_pa_per_rthz"] = densities["ring"] * 1e12
    report["noise_total_held_pa_per_rthz"] = total / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0]) * 1e12
    for phase, (frequency, duty) in pulsed.items():
        tag = f"{'p' if phase > 0 else 'm' if phase < 0 else 'z'}{abs(phase) * 100:02.0f}"
        report[f"sro_pulsed_{tag}_mhz"] = frequency / 1e6
        report[f"sro_pulsed_{tag}_duty"] = duty
    report["sro_vdda_high_mhz"] = sro_high / 1e6
    report["sro_sides_pct"] = (gain_up - gain_dn) / ((gain_up + gain_dn) / 2) * 100
    for name, seconds in bench.cpu.items():
        report[f"cpu_{name}_s"] = seconds
    return figures, report


def write(path, figures):
    """Write the figures as the model's JSON, after the model's own checks."""
    loopmodel.check(figures)
    Path(path).write_text(json.dumps(figures, indent=2) + "\n")
