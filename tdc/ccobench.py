"""CCO-pair bench: offset from the phase drift of the two rings.

The pair runs with the feedback DAC at mid code (cells 0-4 and cells 5-8
taking turns on SUMP each sample), so the frequency difference is read over
whole DAC patterns. The input gains come from runs with an 8 ns pulse on
UP_IN or on DN_IN in every sample; the offset is what the loop would read at
zero input.
"""
from pathlib import Path

import numpy as np

from tdc import measure, sim, stimulus, waves

EN_RISE = stimulus.CLK0
WINDOW = (EN_RISE + 2 * stimulus.TS, EN_RISE + 10 * stimulus.TS)
TSTOP = WINDOW[1] + 20e-9
INPUT_WIDTH = 8e-9
STAGES = 9
PROBES = ["upin=v(xf.up_in)", "dnin=v(xf.dn_in)", "sump=v(xf.sump)", "sumn=v(xf.sumn)"]
PROBES += [f"p{i}=v(xf.xcco.xrp.n{i})" for i in range(1, STAGES + 1)]
PROBES += [f"n{i}=v(xf.xcco.xrn.n{i})" for i in range(1, STAGES + 1)]

FIXTURE_CALL = ("xf vdda vddd vbench en_src up_src dn_src pa_src pb_src tb0 tb1 tb2 tb3 tb4 "
                "cco_fixture")


def _sources():
    ts = stimulus.TS
    edge = stimulus.EDGE
    t0 = stimulus.CLK0
    width = ts - edge
    return "\n".join([
        f"vup up_src 0 pulse({{vddd}} {{uplow}} {t0 + 10e-9:.6e} {edge:.1e} {edge:.1e} "
        f"{INPUT_WIDTH - edge:.6e} {ts:.6e})",
        f"vdn dn_src 0 pulse({{vddd}} {{dnlow}} {t0 + 10e-9:.6e} {edge:.1e} {edge:.1e} "
        f"{INPUT_WIDTH - edge:.6e} {ts:.6e})",
        f"vpa pa_src 0 pulse({{vddd}} 0 {t0:.6e} {edge:.1e} {edge:.1e} {width:.6e} {2 * ts:.6e})",
        f"vpb pb_src 0 pulse(0 {{vddd}} {t0:.6e} {edge:.1e} {edge:.1e} {width:.6e} {2 * ts:.6e})",
        f"ven en_src 0 pwl(0 {{vddd}} {EN_RISE:.6e} {{vddd}} {EN_RISE + edge:.6e} 0)",
    ] + [f"vtrim{b} tb{b} 0 {{tv{b}}}" for b in range(5)])


def _trim_params(code, vddd):
    return {f"tv{b}": (0.0 if code >> b & 1 else vddd) for b in range(5)}


def deck(env, cases):
    """A deck that runs each (code, input) case in turn, one wave file each.

    input is None, "up" or "dn": a pulse of INPUT_WIDTH on that PFD output in
    every sample.
    """
    vddd = float(env["SIGNOFF_VDDD"])
    root = Path(__file__).resolve().parents[1]
    first = _trim_params(cases[0][0], vddd)
    params = " ".join(f"{k}={v:g}" for k, v in first.items())

    def lows(pulse):
        return (0.0 if pulse == "up" else vddd, 0.0 if pulse == "dn" else vddd)

    uplow, dnlow = lows(cases[0][1])
    saves, lets, names = stimulus.probe_lines(PROBES)
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, (code, pulse) in enumerate(cases):
        if index:
            for name, value in _trim_params(code, vddd).items():
                control.append(f"alterparam {name} = {value:g}")
            up, dn = lows(pulse)
            control.append(f"alterparam uplow = {up:g}")
            control.append(f"alterparam dnlow = {dn:g}")
            control.append("reset")
        control += ["run", lets, f"wrdata case{index}.txt {names}"]
    return "\n".join([
        f"* CCO-pair bench, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {root / 'benches' / 'common' / 'cco_fixture.spice'}",
        f".param {params} uplow={uplow:g} dnlow={dnlow:g}",
        stimulus.supplies(),
        _sources(),
        FIXTURE_CALL,
        ".option klu",
        f".tran 100p {TSTOP:.6e}",
        f".save {saves}",
        ".control", *control, ".endc", ".end"]) + "\n"


def ring_edge_trains(t, stages, supply):
    """Rising and falling transitions of each stage, one train a cycle each.

    A stage swings between ground and its SUM node, so it is read at half the
    SUM voltage.
    """
    supply = np.asarray(supply, dtype=float)
    trains = []
    for v in stages:
        level = np.asarray(v, dtype=float) - supply / 2
        for edge in ("rise", "fall"):
            train = measure.crossings(t, level, 0.0, edge)
            if train.size < 2:
                raise measure.MeasureError(f"a ring stage made only {train.size} {edge} transitions")
            trains.append(train)
    return trains


def ring_phase(trains, times):
    """Ring phase in cycles at each time, the mean over every transition train.

    Each train is interpolated between its own edges, so the uneven spacing
    of rise and fall delays along the ring cancels. The DAC pattern steps the
    frequency every sample, and one train alone would be interpolated across
    those steps; the mean of 18 trains spaced through the cycle is not.
    """
    phases = [measure.cycle_phase(train, times) for train in trains]
    # trains start at different points of the first cycle; align them on the first
    offsets = [np.round(p[0] - phases[0][0]) for p in phases]
    return np.mean([p - o for p, o in zip(phases, offsets)], axis=0)


def frequency_difference(data, window=WINDOW):
    """fP - fN over the window, from the stage transitions of both rings."""
    times = [window[0], window[1]]
    p = ring_phase(ring_edge_trains(data.time, [data[f"p{i}"] for i in range(1, STAGES + 1)],
                                    data["sump"]), times)
    n = ring_phase(ring_edge_trains(data.time, [data[f"n{i}"] for i in range(1, STAGES + 1)],
                                    data["sumn"]), times)
    return ((p[1] - p[0]) - (n[1] - n[0])) / (window[1] - window[0])


def input_width(data, vddd, window=WINDOW, column="upin"):
    """Mean input pulse width over the window, as the CCO pair sees it."""
    rises = measure.crossings(data.time, data[column], vddd / 2, "rise")
    falls = measure.crossings(data.time, data[column], vddd / 2, "fall")
    rises = rises[(rises >= window[0]) & (rises < window[1])]
    widths = []
    for t in rises:
        later = falls[falls > t]
        if later.size == 0:
            raise measure.MeasureError(f"{column} pulse without a falling edge")
        widths.append(later[0] - t)
    if len(widths) < 4:
        raise measure.MeasureError(f"only {len(widths)} {column} pulses in the window")
    return sum(widths) / len(widths)


class Bench:
    """Runs batches of trim codes on one mismatch sample and caches the offsets."""

    def __init__(self, env):
        self.env = env
        self.vddd = float(env["SIGNOFF_VDDD"])
        self.work = Path(env["SIGNOFF_DIR"])
        self.batches = 0
        self.gain = None
        self.gain_dn = None
        self.offsets = {}

    def _run(self, cases):
        self.batches += 1
        folder = self.work / f"batch{self.batches}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "cco.sp"
        path.write_text(deck(self.env, cases))
        sim.run(path, folder)
        return [waves.load(folder / f"case{i}.txt") for i in range(len(cases))]

    def evaluate(self, codes):
        """Offsets (s) at each code; the first batch also measures the input gains.

        The offset is scaled by the UP_IN gain. The DN_IN gain is measured
        alongside, because the two half-tails scale the two signs of the input.
        """
        todo = [c for c in dict.fromkeys(codes) if c not in self.offsets]
        if todo:
            cases = [(c, None) for c in todo]
            if self.gain is None:
                cases = [(todo[0], "up"), (todo[0], "dn")] + cases
            results = self._run(cases)
            if self.gain is None:
                up, dn, results = results[0], results[1], results[2:]
                df_zero = frequency_difference(results[0])
                self.gain = (frequency_difference(up) - df_zero) / \
                    input_width(up, self.vddd, column="upin")
                self.gain_dn = (df_zero - frequency_difference(dn)) / \
                    input_width(dn, self.vddd, column="dnin")
                for name, gain in (("UP_IN", self.gain), ("DN_IN", self.gain_dn)):
                    if not gain > 0:
                        raise measure.MeasureError(f"{name} gain {gain:.4g} Hz/s is not positive")
            for code, data in zip(todo, results):
                self.offsets[code] = frequency_difference(data) / self.gain
        return {c: self.offsets[c] for c in codes}
