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
WINDOW = (EN_RISE + 2 * stimulus.TS, EN_RISE + 8 * stimulus.TS)
# a ring below 40 MHz must still give an edge after the window
TSTOP = WINDOW[1] + 30e-9
# A 100 ps step ceiling read fP - fN 15 kHz off at zero input and 57 kHz off with DN_IN
# pulses at tt, nominal (0.5% of half-tail mismatch). 70 ps comes within 7 kHz of a 20 ps run.
TSTEP = 70e-12
INPUT_WIDTH = 8e-9
STAGES = 9
PROBES = ["upin=v(xf.up_in)", "dnin=v(xf.dn_in)", "sump=v(xf.sump)", "sumn=v(xf.sumn)"]
PROBES += [f"p{i}=v(xf.xcco.xrp_n{i})" for i in range(1, STAGES + 1)]
PROBES += [f"n{i}=v(xf.xcco.xrn_n{i})" for i in range(1, STAGES + 1)]

FIXTURE_CALL = ("xf vdda vddd vbench en_src up_src dn_src pa_src pb_src tb0 tb1 tb2 tb3 tb4 "
                "cco_fixture")


def _sources():
    ts = stimulus.TS
    edge = stimulus.EDGE
    t0 = stimulus.CLK0
    width = ts - edge
    return "\n".join([
        f"vup up_src 0 pulse({{vddd}} {{uplow}} {t0 + 10e-9:.6e} {edge:.1e} {edge:.1e} "
        f"{{flat}} {ts:.6e})",
        f"vdn dn_src 0 pulse({{vddd}} {{dnlow}} {t0 + 10e-9:.6e} {edge:.1e} {edge:.1e} "
        f"{{flat}} {ts:.6e})",
        f"vpa pa_src 0 pulse({{vddd}} 0 {t0:.6e} {edge:.1e} {edge:.1e} {width:.6e} {2 * ts:.6e})",
        f"vpb pb_src 0 pulse(0 {{vddd}} {t0:.6e} {edge:.1e} {edge:.1e} {width:.6e} {2 * ts:.6e})",
        f"ven en_src 0 pwl(0 {{vddd}} {EN_RISE:.6e} {{vddd}} {EN_RISE + edge:.6e} 0)",
    ] + [f"vtrim{b} tb{b} 0 {{tv{b}}}" for b in range(5)])


def _trim_params(code, vddd):
    return {f"tv{b}": (0.0 if code >> b & 1 else vddd) for b in range(5)}


def _case(case):
    code, pulse = case[:2]
    width = case[2] if len(case) > 2 else INPUT_WIDTH
    if pulse not in (None, "up", "dn"):
        raise ValueError(f"input {pulse!r} is not None, 'up' or 'dn'")
    if not stimulus.EDGE < width < stimulus.TS - 2 * stimulus.EDGE:
        raise ValueError(f"input width {width:.4g} s does not fit in a sample")
    return code, pulse, width


def deck(env, cases):
    """A deck that runs each (code, input[, width]) case in turn, one wave file each.

    input is None, "up" or "dn": a pulse of width (INPUT_WIDTH unless given)
    on that PFD output in every sample.
    """
    vddd = float(env["SIGNOFF_VDDD"])
    root = Path(__file__).resolve().parents[1]
    cases = [_case(case) for case in cases]

    def settings(code, pulse, width):
        values = _trim_params(code, vddd)
        values["uplow"] = 0.0 if pulse == "up" else vddd
        values["dnlow"] = 0.0 if pulse == "dn" else vddd
        values["flat"] = width - stimulus.EDGE
        return values

    params = " ".join(f"{k}={v:.6g}" for k, v in settings(*cases[0]).items())
    saves, lets, names = stimulus.probe_lines(PROBES)
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, case in enumerate(cases):
        if index:
            for name, value in settings(*case).items():
                control.append(f"alterparam {name} = {value:.6g}")
            control.append("reset")
        control += ["run", lets, f"wrdata case{index}.txt {names}"]
    return "\n".join([
        f"* CCO-pair bench, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {root / 'benches' / 'common' / 'cco_fixture.spice'}",
        f".param {params}",
        stimulus.supplies(),
        _sources(),
        FIXTURE_CALL,
        ".option klu",
        f".tran {TSTEP:.3g} {TSTOP:.6e}",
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


def input_duty(data, vddd, window, column="upin"):
    """Fraction of the window that the input pulse is high, from pulses wholly inside it."""
    rises = measure.crossings(data.time, data[column], vddd / 2, "rise")
    falls = measure.crossings(data.time, data[column], vddd / 2, "fall")
    high = 0.0
    count = 0
    for t in rises[(rises >= window[0]) & (rises < window[1])]:
        later = falls[falls > t]
        if later.size == 0 or later[0] > window[1]:
            raise measure.MeasureError(f"{column} pulse at {t:.4g} s does not end in the window")
        high += later[0] - t
        count += 1
    if count == 0:
        raise measure.MeasureError(f"no {column} pulse in the window")
    return high / (window[1] - window[0])


class Bench:
    """Runs batches of trim codes on one mismatch sample and caches the offsets.

    With slopes set, the first batch also runs both inputs at half width, so
    that each half-tail's gain comes from two pulsed runs. A run at zero input
    reads fP - fN with the rings' phases nearly still against the DAC pattern,
    and that reading is off by up to about 12 kHz at ss_cold and ff_hot.
    """

    def __init__(self, env, slopes=False):
        self.env = env
        self.vddd = float(env["SIGNOFF_VDDD"])
        self.work = Path(env["SIGNOFF_DIR"])
        self.slopes = slopes
        self.batches = 0
        self.gain = None
        self.gain_dn = None
        self.slope_up = None
        self.slope_dn = None
        self.offsets = {}

    def _run(self, cases):
        self.batches += 1
        folder = self.work / f"batch{self.batches}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "cco.sp"
        path.write_text(deck(self.env, cases))
        sim.run(path, folder)
        return [waves.load(folder / f"case{i}.txt") for i in range(len(cases))]

    def _gains(self, code):
        inputs = [(code, "up"), (code, "dn")]
        if self.slopes:
            inputs += [(code, "up", INPUT_WIDTH / 2), (code, "dn", INPUT_WIDTH / 2)]
        return inputs

    def _read_gains(self, pulsed, zero):
        readings = [(frequency_difference(data), input_width(data, self.vddd, column=column))
                    for data, column in zip(pulsed, ["upin", "dnin"] * 2)]
        df_zero = frequency_difference(zero)
        (df_up, width_up), (df_dn, width_dn) = readings[:2]
        self.gain = measure.input_gain(df_up, df_zero, width_up)
        self.gain_dn = measure.input_gain(df_zero, df_dn, width_dn)
        if self.slopes:
            (df_up_half, width_up_half), (df_dn_half, width_dn_half) = readings[2:]
            self.slope_up = measure.input_gain(df_up, df_up_half, width_up - width_up_half)
            self.slope_dn = measure.input_gain(df_dn_half, df_dn, width_dn - width_dn_half)

    def half_tail_mismatch(self):
        """(slope, through zero): UP_IN's gain less DN_IN's, over their mean, in percent.

        The slope figure needs a bench built with slopes set.
        """
        if self.gain is None or self.slope_up is None:
            raise measure.MeasureError("the half-tail gains were not read with slopes")

        def relative(a, b):
            return (a - b) / ((a + b) / 2) * 100

        return relative(self.slope_up, self.slope_dn), relative(self.gain, self.gain_dn)

    def evaluate(self, codes):
        """Offsets (s) at each code; the first batch also measures the input gains.

        The offset is scaled by the UP_IN gain. The DN_IN gain is measured
        alongside, because the two half-tails scale the two signs of the input.
        """
        todo = [c for c in dict.fromkeys(codes) if c not in self.offsets]
        if todo:
            cases = [(c, None) for c in todo]
            inputs = self._gains(todo[0]) if self.gain is None else []
            results = self._run(inputs + cases)
            if inputs:
                self._read_gains(results[:len(inputs)], results[len(inputs)])
                results = results[len(inputs):]
            for code, data in zip(todo, results):
                self.offsets[code] = frequency_difference(data) / self.gain
        return {c: self.offsets[c] for c in codes}
