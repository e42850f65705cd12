"""Netlist calls, edge trains and frequency fits shared by the block benches."""

import math
import resource
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tdc import measure, sim, stimulus, waves

ROOT = Path(__file__).resolve().parents[2]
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


def call_words(words):
    """The positional words of an X line after its name, in lower case; the last names
    the subcircuit."""
    return [w.lower() for w in words[1:] if "=" not in w and w.lower() != "params:"]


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
            positional = call_words(words)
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


# Deck pieces

# VDDA reaches a ring only through its node current, because the ring runs between SUM
# and VSS and its restorers sit on VDDD. SUPPLY_STEP is the VDDA change of the held and
# SRO supply runs.
SUPPLY_STEP = 20e-3
# the fixtures' 1 Mohm beside IREF passes a ripple's current to the pin through its 1 uF
NORTON = 1e6

# VBN and VBNC from 2 uA into the bias block's own devices, for the blocks that load another
BENCH_BIAS = ["ibn vdda vbn 2u",
              "xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "ibc vdda vbnc 2u",
              "xmbc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 "
              "ps=1.58"]


def pin(high):
    # every fixture source is inverted by its kit inverter
    return "0" if high else "{vddd}"


def header(env, title):
    return [f"* {title}, corner {env['SIGNOFF_CORNER']}",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}"]


def supplies(supply):
    vdda = "{vdd}" if supply == 0 else f"{{vdd{supply:+.6g}}}"
    return [f"vdda vdda 0 {vdda}", "vddd vddd 0 {vddd}", "vbench vbench 0 {vddd}"]


# Runs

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
        log = sim.run(deck, folder, kept=True)
        self.cpu[name] = children_cpu() - before
        return waves.load(folder / wave) if wave else log


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime

