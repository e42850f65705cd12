"""CCO-pair bench: offset from the phase drift of the two rings.

The pair runs with the feedback DAC at mid code, in a six-sample pattern that
switches as many cells a sample as the loop does at zero input, and the
frequency difference is read over whole DAC patterns. The input gains come from runs with an 8 ns pulse on
UP_IN or on DN_IN in every sample; the offset is what the loop would read at
zero input. The trim bits are weighed by their currents, read in one deck of
operating points with SUMP and SUMN held where the rings run.
"""
import os
import re
from pathlib import Path

import numpy as np

from tdc import measure, sim, stimulus, waves

EN_RISE = stimulus.CLK0
DAC_PERIOD = 6 * stimulus.TS
WINDOW = (EN_RISE + 2 * stimulus.TS, EN_RISE + 8 * stimulus.TS)
# a ring below 50 MHz must still give an edge after the window
TAIL = 20e-9
# Step ceiling and reltol. Every DAC cell that switches moves the zero-input reading by
# about 11 ps (one cell of nine switching each sample: -22 ps; five: +25; nine: +70, at
# 30 ps, tt), and that switching is where the simulator's error lies: at reltol 1e-3 the
# reading moved with the ceiling (50.4, 70.2, 62.6 and 66.1 ps at 70, 30, 20 and 10 ps,
# tt; -33.7, -49.4 and -47.7 at 70, 20 and 10 ps, ss_cold, in ps of the tt gain). At
# 70 ps a tighter reltol holds it: 63.0 at tt and -50.0 at ss_cold with 3e-5, within
# 0.6 of 20 ps and 3.1 of 10 ps, for 14% more timepoints (single zero-input runs of the
# nominal extracted pair at trim code 16).
# The zero-input runs keep 3e-5, because 1e-4 moved them by 7 kHz at ss_cold. The pulsed
# runs take 1e-4, which costs them 28% less and keeps their gains within 0.1% of a 20 ps
# run. Their pulsed lines' intercepts converge only at a finer ceiling: at ss_cold they
# come within 2.1 kHz of a 20 ps run at 35 ps and 3e-5 (and 10 ps within 0.5 kHz), but
# miss by up to 5.3 kHz at 70 ps and 1e-4 and 7.9 kHz at 70 ps and 3e-5, partly because
# the measured widths move by up to 5 ps with reltol.
TSTEP = 70e-12
GAIN_TSTEP = 70e-12
RELTOL = 3e-5
GAIN_RELTOL = 1e-4
CEILING_ERROR = 3e-12
# Each reading is repeated over the window moved earlier by these, for its spread.
SHIFTS = (-10e-9, -5e-9, 0.0)


def _setting(variable, value, low, high, unit=""):
    """value, or the environment's variable where it is set, within low to high."""
    text = os.environ.get(variable, "").strip()
    if not text:
        return value
    value = float(text)
    if not low <= value <= high:
        raise ValueError(f"{variable} {text} is outside {low:g}{unit} to {high:g}{unit}")
    return value


def step_ceiling(pulsed=False):
    """The step ceiling (s) of a zero-input or a pulsed case; CCO_TSTEP sets both."""
    return _setting("CCO_TSTEP", GAIN_TSTEP if pulsed else TSTEP, 1e-12, 1e-9, " s")


def solver_reltol(pulsed=False):
    """The reltol of a zero-input or a pulsed case; CCO_RELTOL sets both."""
    return _setting("CCO_RELTOL", GAIN_RELTOL if pulsed else RELTOL, 1e-6, 1e-2)


def reading_window():
    """The reading window (s); CCO_PERIODS sets its length in DAC periods for development."""
    text = os.environ.get("CCO_PERIODS", "").strip()
    if not text:
        return WINDOW
    periods = int(text)
    if not 1 <= periods <= 50:
        raise ValueError(f"CCO_PERIODS {text} is outside 1 to 50")
    return (WINDOW[0], WINDOW[0] + periods * DAC_PERIOD)


INPUT_WIDTH = 8e-9
STAGES = 9
PROBES = ["upin=v(xf.up_in)", "dnin=v(xf.dn_in)", "sump=v(xf.sump)", "sumn=v(xf.sumn)"]
PROBES += [f"p{i}=v(xf.xcco.xrp_n{i})" for i in range(1, STAGES + 1)]
PROBES += [f"n{i}=v(xf.xcco.xrn_n{i})" for i in range(1, STAGES + 1)]

FIXTURE_CALL = ("xf vdda vddd vbench en_src up_src dn_src pa_src pb_src pc_src "
                "tb0 tb1 tb2 tb3 tb4 cco_fixture")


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
        f"vpc pc_src 0 pulse({{vddd}} 0 {t0:.6e} {edge:.1e} {edge:.1e} "
        f"{3 * ts - edge:.6e} {6 * ts:.6e})",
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
    stop = reading_window()[1] + TAIL
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, case in enumerate(cases):
        if index:
            for name, value in settings(*case).items():
                control.append(f"alterparam {name} = {value:.6g}")
            control.append("reset")
        step = step_ceiling(case[1] is not None)
        control += [f"option reltol={solver_reltol(case[1] is not None):g}",
                    f"tran {step:.3g} {stop:.6e}", lets, f"wrdata case{index}.txt {names}"]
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
        f".save {saves}",
        ".control", *control, ".endc", ".end"]) + "\n"


HOLD_PROBES = ("i(vholdp)", "i(vholdn)")


def current_deck(env, settings, sums):
    """A deck that holds SUMP and SUMN at sums (V) and reads the current each node takes.

    settings are (code, input) pairs, input None, "up" or "dn" held static. EN stays
    low, so the rings are still and every setting is one operating point.
    """
    vddd = float(env["SIGNOFF_VDDD"])
    root = Path(__file__).resolve().parents[1]
    settings = [_case(setting) for setting in settings]

    def levels(code, pulse):
        values = {f"vtrim{b}": v for b, v in enumerate(_trim_params(code, vddd).values())}
        values["vup"] = 0.0 if pulse == "up" else vddd
        values["vdn"] = 0.0 if pulse == "dn" else vddd
        return values

    first = levels(*settings[0][:2])
    sources = [f"{name} {node} 0 {first[name]:.6g}" for name, node in
               (("vup", "up_src"), ("vdn", "dn_src"))]
    sources += ["vpa pa_src 0 {vddd}", "vpb pb_src 0 0", "vpc pc_src 0 {vddd}",
                "ven en_src 0 {vddd}"]
    sources += [f"vtrim{b} tb{b} 0 {first[f'vtrim{b}']:.6g}" for b in range(5)]
    # The fixture goes in exactly as in the transient deck, because a mismatch sample
    # draws its devices in netlist order and the currents must belong to the same die.
    control = ["set numdgt=12"]
    for index, (code, pulse, _) in enumerate(settings):
        if index:
            control += [f"alter {name} dc = {value:.6g}"
                        for name, value in levels(code, pulse).items()]
        control += ["op", f"echo hold_setting {index}", "print " + " ".join(HOLD_PROBES)]
    return "\n".join([
        f"* CCO-pair currents, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {root / 'benches' / 'common' / 'cco_fixture.spice'}",
        stimulus.supplies(),
        *sources,
        FIXTURE_CALL,
        f"vholdp xf.sump 0 {sums[0]:.6g}",
        f"vholdn xf.sumn 0 {sums[1]:.6g}",
        ".option klu",
        ".control", *control, ".endc", ".end"]) + "\n"


def hold_currents(log, count):
    """The (SUMP, SUMN) currents of each setting, from the log of a current deck (A).

    A positive current leaves the pair into the holding source.
    """
    # ngspice ends its progress lines without a newline, so a mark can follow one
    currents = {}
    setting = None
    for line in log.splitlines():
        mark = re.search(r"hold_setting (\d+)\s*$", line)
        if mark:
            setting = int(mark.group(1))
            currents[setting] = {}
            continue
        value = re.search(r"(i\(vhold[pn]\)) = (\S+)\s*$", line, re.IGNORECASE)
        if value and setting is not None:
            currents[setting][value.group(1).lower()] = float(value.group(2))
    result = []
    for index in range(count):
        values = currents.get(index, {})
        if len(values) != len(HOLD_PROBES):
            raise measure.MeasureError(f"no held currents for setting {index}")
        pair = tuple(values[name] for name in HOLD_PROBES)
        if not all(np.isfinite(pair)):
            raise measure.MeasureError(f"held current of setting {index} is not finite")
        result.append(pair)
    return result


def offsets_from_currents(currents, reference, anchor, scale=1.0, ts=stimulus.TS):
    """Offsets (s) at each code from the currents of a current deck.

    currents maps codes, and "up" for the reference code with UP_IN held high, to
    (SUMP, SUMN) currents; other keys are left out. A trim bit moves its current
    between SUMP and SUMN for the whole sample, where UP_IN moves the half-tail for
    its pulse width only, so a bit is worth ts times its current over the tail's.
    scale is the UP_IN slope over its through-zero gain, which carries the held
    tail over to the pulsed one.
    """
    tail = _moved(currents, "up") - _moved(currents, reference)
    if tail <= 0:
        raise measure.MeasureError(f"UP_IN moves {tail:.4g} A towards SUMP, not a positive current")
    anchor = _finite("offset at the reference code", anchor)
    scale = _finite("gain scale", scale)
    base = _moved(currents, reference)
    return {code: anchor + ts * scale * (_moved(currents, code) - base) / tail
            for code in currents if isinstance(code, int)}


def _finite(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is {value}")
    return value


def _moved(currents, key):
    """Current (A) that a setting moves from SUMN to SUMP, half the held difference."""
    if key not in currents:
        raise measure.MeasureError(f"no held currents for {key!r}")
    p, n = (_finite(f"held current of {key!r}", value) for value in currents[key])
    return (p - n) / 2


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


def window_mean(data, column, window):
    """Time average of a column over the window."""
    inside = (data.time >= window[0]) & (data.time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no {column} points in the window")
    t = data.time[inside]
    return float(np.trapezoid(data[column][inside], t) / (t[-1] - t[0]))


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


def pulsed_line(runs, df_zero, side):
    """(slope, intercept) of one input's pulsed runs, each a (width, fP - fN) pair.

    The slope is the magnitude of d(fP - fN)/d(width) (Hz/s), positive for UP_IN
    raising fP - fN and DN_IN lowering it. The intercept is fP - fN at zero width
    along the line through the runs, less the zero-input reading (Hz).
    """
    if side not in ("up", "dn"):
        raise ValueError(f"side {side!r} is not 'up' or 'dn'")
    widths = np.array([_finite(f"{side} pulse width", w) for w, _ in runs])
    values = np.array([_finite(f"{side} pulsed reading", df) for _, df in runs])
    if np.unique(widths).size < 2:
        raise measure.MeasureError(f"{side} needs pulsed runs at two widths, has {widths.size}")
    slope, at_zero = np.polyfit(widths, values, 1)
    sign = 1.0 if side == "up" else -1.0
    if sign * slope <= 0:
        raise measure.MeasureError(f"{side} pulses move fP - fN by {slope:.4g} Hz/s, the wrong way")
    return float(sign * slope), float(at_zero - _finite("zero-input reading", df_zero))


class Bench:
    """Runs batches of trim codes on one mismatch sample and caches the offsets.

    With slopes set, the first batch also runs both inputs at half width, so
    that each half-tail's gain comes from two pulsed runs. Every reading is
    repeated over the window moved earlier by SHIFTS, and half the range of
    those readings is kept as its spread.
    """

    def __init__(self, env, slopes=False):
        self.env = env
        self.vddd = float(env["SIGNOFF_VDDD"])
        self.work = Path(env["SIGNOFF_DIR"])
        self.slopes = slopes
        self.window = reading_window()
        self.batches = 0
        self.gain = None
        self.gain_dn = None
        self.slope_up = None
        self.slope_dn = None
        self.shifted_gains = {}
        self.pulsed = {}
        self.sums = None
        self.currents = {}
        self.offsets = {}
        self.spreads = {}

    def _folder(self):
        self.batches += 1
        folder = self.work / f"batch{self.batches}"
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def _run(self, cases):
        folder = self._folder()
        path = folder / "cco.sp"
        path.write_text(deck(self.env, cases))
        sim.run(path, folder, kept=True)
        return [waves.load(folder / f"case{i}.txt") for i in range(len(cases))]

    def _gains(self, code):
        inputs = [(code, "up"), (code, "dn")]
        if self.slopes:
            inputs += [(code, "up", INPUT_WIDTH / 2), (code, "dn", INPUT_WIDTH / 2)]
        return inputs

    def _shifted(self, shift):
        return (self.window[0] + shift, self.window[1] + shift)

    def _read_gains(self, pulsed, zero):
        for shift in SHIFTS:
            window = self._shifted(shift)
            readings = [(frequency_difference(data, window),
                         input_width(data, self.vddd, window, column))
                        for data, column in zip(pulsed, ["upin", "dnin"] * 2)]
            df_zero = frequency_difference(zero, window)
            (df_up, width_up), (df_dn, width_dn) = readings[:2]
            self.shifted_gains[shift] = measure.input_gain(df_up, df_zero, width_up)
            if shift:
                continue
            self.pulsed = {"zero": df_zero, "up": [], "dn": []}
            for (df, width), side in zip(readings, ["up", "dn"] * 2):
                self.pulsed[side].append((width, df))
            self.gain = self.shifted_gains[shift]
            self.gain_dn = measure.input_gain(df_zero, df_dn, width_dn)
            if self.slopes:
                (df_up_half, width_up_half), (df_dn_half, width_dn_half) = readings[2:]
                self.slope_up = measure.input_gain(df_up, df_up_half, width_up - width_up_half)
                self.slope_dn = measure.input_gain(df_dn_half, df_dn, width_dn - width_dn_half)
        self.sums = tuple(window_mean(zero, column, self.window) for column in ("sump", "sumn"))

    def _read_offset(self, code, data):
        readings = [frequency_difference(data, self._shifted(shift)) / self.shifted_gains[shift]
                    for shift in SHIFTS]
        self.offsets[code] = readings[SHIFTS.index(0.0)]
        self.spreads[code] = (max(readings) - min(readings)) / 2

    def half_tail_mismatch(self):
        """(slope, through zero): UP_IN's gain less DN_IN's, over their mean, in percent.

        The slope figure needs a bench built with slopes set.
        """
        if self.gain is None or self.slope_up is None:
            raise measure.MeasureError("the half-tail gains were not read with slopes")

        def relative(a, b):
            return (a - b) / ((a + b) / 2) * 100

        return relative(self.slope_up, self.slope_dn), relative(self.gain, self.gain_dn)

    def pulsed_half_tails(self):
        """Each input's pulsed line, {"up": (slope, intercept), "dn": ...} in Hz/s and Hz,
        from the gain runs of a bench built with slopes set."""
        if not self.slopes or "zero" not in self.pulsed:
            raise measure.MeasureError("the half-tail gains were not read with slopes")
        return {side: pulsed_line(self.pulsed[side], self.pulsed["zero"], side)
                for side in ("up", "dn")}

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
                self._read_offset(code, data)
        return {c: self.offsets[c] for c in codes}

    def uncertainty(self, code):
        """Reading uncertainty (s) of the offset at code: the step ceiling's error plus the
        spread over the shifted windows."""
        if code not in self.spreads:
            raise measure.MeasureError(f"no reading at trim code {code}")
        return CEILING_ERROR + self.spreads[code]

    def held_currents(self, settings):
        """(SUMP, SUMN) currents at each (code, input) setting, the SUM nodes held where
        the first zero-input run had them."""
        if self.sums is None:
            raise measure.MeasureError("the SUM voltages come from a gain run, none was read")
        folder = self._folder()
        path = folder / "currents.sp"
        path.write_text(current_deck(self.env, settings, self.sums))
        return hold_currents(sim.run(path, folder, kept=True), len(settings))

    def current_offsets(self, codes, reference):
        """Offsets (s) at each code from the held trim currents, anchored on the
        transient reading at reference."""
        anchor = self.evaluate([reference])[reference]
        codes = list(dict.fromkeys([reference, *codes]))
        settings = [(code, None) for code in codes] + [(reference, "up"), (reference, "dn")]
        currents = self.held_currents(settings)
        self.currents = dict(zip(codes, currents))
        self.currents["up"], self.currents["dn"] = currents[-2:]
        scale = self.slope_up / self.gain if self.slope_up is not None else 1.0
        return offsets_from_currents(self.currents, reference, anchor, scale)

    def static_tail_mismatch(self, reference):
        """The held UP_IN tail less the held DN_IN tail, over their mean, in percent."""
        if not {"up", "dn", reference} <= set(self.currents):
            raise measure.MeasureError("the tails were not held")
        up = _moved(self.currents, "up") - _moved(self.currents, reference)
        dn = _moved(self.currents, reference) - _moved(self.currents, "dn")
        return (up - dn) / ((up + dn) / 2) * 100
