"""CCO-pair plateaus: each ring's frequency against its node current, and the pair's lag."""

from typing import NamedTuple

import numpy as np

from tdc import ccobench, loopmodel, stimulus
from tdc.blocks.common import (EDGE, ROOT, MeasureError, first_crossing, fit_frequency, header,
                               lag, pin, step_excess, supplies)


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


class Timing(NamedTuple):
    """Step ceiling (s), reltol, settling from EN and after a step, and the reading windows
    of a plateau and of one whose rings beat slowly (s)."""

    tstep: float
    reltol: float
    start: float
    settle: float
    window: float
    slow_window: float


# (trim code, UP_IN, DN_IN, DAC groups on SUMP) of each plateau. Each puts one point on
# each ring's curve, at 1, 7 and 9 uA either side of the ring's zero-input current, and
# every step is made by the DAC alone, so it shows the lag that the loop's DAC sees. A
# step leaves a slow tail (about 20 ns at ss_cold, on top of the lag) in proportion to
# its size, so the steps are one to five cells. The first is the mid-code setting (16 uA
# of sinks on SUMP, 18 on SUMN).
CCO_SETTINGS = (
    (16, False, False, "A"),
    (16, False, False, "C"),
    (16, False, False, ""),
    (16, False, False, "AC"),
    (16, False, False, "AB"),
    (16, False, False, "ABC"),
)
MID_SETTING = CCO_SETTINGS[0]
# Trim codes 31 and 0 at the ends, so that both curves cover the loop's range at any
# code. Each end runs in a deck of its own because a trim source that switches off
# settles slowly on its few tens of nA (at tt, P read 0.55 MHz lower 35 ns after a step
# to code 31 than 50 ns after it).
CCO_ENDS = ((31, False, True, "ABC"), (0, True, False, ""))
# The rings pull each other a little, so each one's frequency swings by up to about
# 10 kHz with the phase between them. Every plateau is read over most of a period of
# their beat or more, with the beat's first harmonics in the fit. One cell from the
# zero-input current the rings beat at 2.2 (ff_hot) to 2.6 MHz (ss_cold), so those two
# settings get the long window.
CCO_SLOW_BEATS = (0, 3)
BEAT_HARMONICS = 2
BEAT_PERIODS = 0.75
CCO_LAG_STEPS = (1, 2, 3, 4, 5)
CCO_EN = stimulus.CLK0
# The CI timing reads every point within 4.6 kHz of the reference at tt, 5.5 kHz at
# ss_cold and 3.3 kHz at ff_hot, and the lag within 0.3% and 0.1%, on about 130 s of CPU
# (nominal extracted pair), so 6 kHz bounds every point. The curve configuration in dev
# runs the comparison.
CCO_TIMING = Timing(50e-12, 1e-4, 130e-9, 50e-9, 70e-9, 450e-9)
REFERENCE_TIMING = Timing(20e-12, 1e-5, 200e-9, 100e-9, 100e-9, 900e-9)
CCO_FREQUENCY_ERROR = 6e3


def cco_decks(timing=CCO_TIMING, settings=CCO_SETTINGS, ends=CCO_ENDS, slow=CCO_SLOW_BEATS):
    """Plateaus of each deck: the reset-code settings in one, then each end alone."""
    def plateaus(group, slow=()):
        found = []
        for k, setting in enumerate(group):
            settle = timing.start if k == 0 else timing.settle
            window = timing.slow_window if k in slow else timing.window
            found.append(Plateau(*setting, settle + window, settle))
        return tuple(found)
    return (plateaus(settings, slow),) + tuple(plateaus((end,)) for end in ends)


CCO_DECKS = cco_decks()
CCO_PLATEAUS = tuple(plateau for deck in CCO_DECKS for plateau in deck)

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


def fixture_sources(plateaus, starts):
    lines = [held_levels(f"vtrim{b}", f"tb{b}", [pin(p.trim >> b & 1) for p in plateaus], starts)
             for b in range(loopmodel.TRIM_BITS)]
    lines.append(held_levels("vup", "up_src", [pin(p.up) for p in plateaus], starts))
    lines.append(held_levels("vdn", "dn_src", [pin(p.dn) for p in plateaus], starts))
    # a group on SUMP has D high
    lines += [held_levels(f"v{source}", f"{source}_src", [pin(g in p.groups) for p in plateaus],
                          starts) for g, source in GROUP_SOURCE.items()]
    return lines


def cco_deck(env, plateaus=CCO_DECKS[0], timing=CCO_TIMING):
    """The CCO-pair fixture running through the plateaus."""
    starts = plateau_starts(plateaus)
    saves, lets, names = stimulus.probe_lines(CCO_PROBES)
    lines = header(env, "CCO-pair plateaus")
    lines += [f".include {ROOT / 'benches' / 'common' / 'cco_fixture.spice'}"]
    lines += supplies(0.0)
    lines += fixture_sources(plateaus, starts)
    lines.append(f"ven en_src 0 pwl(0 {{vddd}} {CCO_EN:.6e} {{vddd}} {CCO_EN + EDGE:.6e} 0)")
    # The fixture goes in as in the trim bench, so a mismatch sample draws the same die.
    lines.append(ccobench.FIXTURE_CALL)
    lines += [f".option klu reltol={timing.reltol:g}", f".save {saves}", ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {timing.tstep:.3g} {starts[-1] + 1e-9:.6e}", lets, f"wrdata cco.txt {names}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


class RingRun(NamedTuple):
    fits: list
    voltages: list

    def frequencies(self):
        return [fit.frequency for fit in self.fits]


def ring_beat(frequency_p, frequency_n, start, end):
    """The rings' beat (Hz), which must run BEAT_PERIODS inside [start, end)."""
    beat = abs(frequency_p - frequency_n)
    if (end - start) * beat < BEAT_PERIODS:
        raise MeasureError(f"the rings beat at {beat / 1e6:.3g} MHz, too slow for the "
                           f"{(end - start) * 1e9:.3g} ns window")
    return beat


def ring_runs(data, plateaus=CCO_DECKS[0]):
    """Fits and mean SUM voltage of each ring on each plateau, keyed p and n, with the
    rings' beat fitted out."""
    starts = plateau_starts(plateaus)
    trains = {ring: ccobench.ring_edge_trains(
        data.time, [data[f"{ring}{i}"] for i in range(1, ccobench.STAGES + 1)], data[node])
        for ring, node in RINGS}
    runs = {ring: RingRun([], []) for ring, _ in RINGS}
    for k, plateau in enumerate(plateaus):
        window = (starts[k] + plateau.settle, starts[k + 1])
        first = {ring: fit_frequency(trains[ring], *window).frequency for ring, _ in RINGS}
        beat = ring_beat(first["p"], first["n"], *window)
        for ring, node in RINGS:
            runs[ring].fits.append(fit_frequency(trains[ring], *window, ripple=beat,
                                                 harmonics=BEAT_HARMONICS))
            runs[ring].voltages.append(ccobench.window_mean(data, node, window))
    return runs


def switching_instant(data, before, after, start, vddd):
    """Mean D crossing of the DAC groups that change from plateau before to after."""
    changed = sorted(set(before.groups) ^ set(after.groups))
    if not changed:
        raise MeasureError("the step moves no DAC group")
    return float(np.mean([first_crossing(data.time, data[f"{g.lower()}d"], vddd / 2, "both", start)
                          for g in changed]))


def cco_steps(data, runs, vddd, plateaus=CCO_DECKS[0], steps=CCO_LAG_STEPS):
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


# Run

class PairRun(NamedTuple):
    runs: dict
    steps: dict
    lag: float


def run(bench, timing=CCO_TIMING, name="cco"):
    """Fits and voltages of both rings on every plateau, in CCO_PLATEAUS order, with the DAC
    steps and the pair's lag from the first deck."""
    runs = {ring: RingRun([], []) for ring, _ in RINGS}
    for k, plateaus in enumerate(cco_decks(timing)):
        deck = name if k == 0 else f"{name}_trim{plateaus[0].trim}"
        data = bench.run(deck, cco_deck(bench.env, plateaus, timing), "cco.txt")
        found = ring_runs(data, plateaus)
        if k == 0:
            steps = cco_steps(data, found, bench.vddd, plateaus)
        for ring, _ in RINGS:
            runs[ring].fits.extend(found[ring].fits)
            runs[ring].voltages.extend(found[ring].voltages)
    # A step that lowers a ring's current settles more slowly than one that raises it,
    # and each ring sees the steps in the other's direction, so one lag is fitted to the
    # steps of both rings and the pair keeps the two mirrored rings alike.
    return PairRun(runs, steps, lag(steps["p"] + steps["n"]))


def read_errors(runs, reference):
    """{ring: frequency (Hz) of each plateau less the reference's}."""
    errors = {}
    for ring, _ in RINGS:
        found, wanted = np.array(runs[ring].frequencies()), np.array(reference[ring].frequencies())
        if found.shape != wanted.shape or found.size == 0:
            raise MeasureError(f"{found.size} plateaus against {wanted.size} of the reference")
        if not np.all(np.isfinite(found - wanted)):
            raise MeasureError("a plateau or its reference has no finite frequency")
        errors[ring] = found - wanted
    return errors


def ring_curves(runs, centres, tail_up, tail_dn, dac_units, trim_bits, plateaus=CCO_PLATEAUS):
    """{ring: (node currents, frequencies)} from the plateaus and the held sink currents."""
    sinks = [node_sinks(p, tail_up, tail_dn, dac_units, trim_bits) for p in plateaus]
    return {ring: ring_curve(centres[ring], [s[side] for s in sinks], runs[ring].frequencies())
            for side, (ring, _) in enumerate(RINGS)}
