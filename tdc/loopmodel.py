"""Behavioural model of the converter's loop, run on block figures at one corner."""

import json
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
from numba import njit

TS = 20e-9
FS = 1 / TS
STATES = 18
PHASES = 9
MID_CODE = 4.5
CODES_PER_8NS = 1.6
CODE_STEP = 8e-9 / CODES_PER_8NS
FULL_SCALE = 16e-9
BAND = 500e3
RESET_TRIM = 16
TRIM_BITS = 5
WINDOW_LOW = 18
WINDOW_HIGH = 27

# the convert bench's window after RUN
DISCARD = 8
COUNT = 128
LEAD = 2

# quantizer words, bit 0 in the LSB
HELD_WORD = 0b101010101
PRESET_WORD = 0b101001010

# Held rings sit half a cycle before their first CKP or CKN edge and half a state into
# the SRO's held state, so that no edge or sample falls exactly on the release.
HELD_EDGE = 0.5
HELD_STATE = 0.5


class FigureError(ValueError):
    pass


# Block figures

CURVE = "curve"

# JSON key: (name in SI units, scale to SI, None for a scalar or a length, rule)
SCHEMA = {
    "cco_p_current_ua": ("cco_p_current", 1e-6, CURVE, "increasing"),
    "cco_p_frequency_mhz": ("cco_p_frequency", 1e6, CURVE, "increasing"),
    "cco_n_current_ua": ("cco_n_current", 1e-6, CURVE, "increasing"),
    "cco_n_frequency_mhz": ("cco_n_frequency", 1e6, CURVE, "increasing"),
    "cco_frequency_error_mhz": ("cco_frequency_error", 1e6, None, "positive"),
    "cco_p_centre_ua": ("cco_p_centre", 1e-6, None, "positive"),
    "cco_n_centre_ua": ("cco_n_centre", 1e-6, None, "positive"),
    "cco_p_lag_ns": ("cco_p_lag", 1e-9, None, "nonnegative"),
    "cco_n_lag_ns": ("cco_n_lag", 1e-9, None, "nonnegative"),
    "cco_p_supply_mhz_per_v": ("cco_p_supply", 1e6, None, "any"),
    "cco_n_supply_mhz_per_v": ("cco_n_supply", 1e6, None, "any"),
    "cco_p_noise_hz_per_rthz": ("cco_p_noise", 1.0, None, "nonnegative"),
    "cco_n_noise_hz_per_rthz": ("cco_n_noise", 1.0, None, "nonnegative"),
    "half_tail_up_ua": ("half_tail_up", 1e-6, None, "positive"),
    "half_tail_dn_ua": ("half_tail_dn", 1e-6, None, "positive"),
    "half_tail_up_slope_mhz_per_ns": ("half_tail_up_slope", 1e15, None, "positive"),
    "half_tail_dn_slope_mhz_per_ns": ("half_tail_dn_slope", 1e15, None, "positive"),
    "half_tail_up_intercept_khz": ("half_tail_up_intercept", 1e3, None, "any"),
    "half_tail_dn_intercept_khz": ("half_tail_dn_intercept", 1e3, None, "any"),
    "dac_unit_ua": ("dac_unit", 1e-6, PHASES, "positive"),
    "dac_noise_hz_per_rthz": ("dac_noise", 1.0, None, "nonnegative"),
    "trim_bit_na": ("trim_bit", 1e-9, TRIM_BITS, "positive"),
    "input_pfd_reset_ns": ("input_pfd_reset", 1e-9, None, "positive"),
    "inner_pfd_reset_ns": ("inner_pfd_reset", 1e-9, None, "positive"),
    "clk_to_d_ns": ("clk_to_d", 1e-9, None, "nonnegative"),
    "sro_centre_mhz": ("sro_centre", 1e6, None, "positive"),
    "sro_up_mhz": ("sro_up", 1e6, None, "positive"),
    "sro_dn_mhz": ("sro_dn", 1e6, None, "positive"),
    "sro_pulsed_centre_mhz": ("sro_pulsed_centre", 1e6, None, "positive"),
    "sro_pulsed_up_gain_mhz": ("sro_pulsed_up_gain", 1e6, None, "positive"),
    "sro_pulsed_dn_gain_mhz": ("sro_pulsed_dn_gain", 1e6, None, "positive"),
    "sro_pulse_rate_mhz": ("sro_pulse_rate", 1e6, None, "positive"),
    "sro_lag_ns": ("sro_lag", 1e-9, None, "nonnegative"),
    "sro_supply_mhz_per_v": ("sro_supply", 1e6, None, "any"),
}
LABELS = ("corner", "source", "noise_covers")


def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"block figure {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise FigureError(f"block figure {key} is {value}, not finite")
    return float(value)


def _ruled(key, values, rule):
    if rule in ("positive", "increasing") and np.any(values <= 0):
        raise FigureError(f"block figure {key} must be positive, got {values.tolist()}")
    if rule == "nonnegative" and np.any(values < 0):
        raise FigureError(f"block figure {key} must not be negative, got {values.tolist()}")
    if rule == "increasing" and np.any(np.diff(values) <= 0):
        raise FigureError(f"block figure {key} must rise strictly, got {values.tolist()}")


def check(raw):
    """Block figures in SI units, keyed without the unit, from a dict in the keys' units."""
    if not isinstance(raw, dict):
        raise FigureError(f"block figures must be a JSON object, got {type(raw).__name__}")
    unknown = sorted(set(raw) - set(SCHEMA) - set(LABELS))
    if unknown:
        raise FigureError(f"unknown block figures {', '.join(unknown)}")
    missing = sorted(set(SCHEMA) - set(raw))
    if missing:
        raise FigureError(f"missing block figures {', '.join(missing)}")

    for label in LABELS:
        if not isinstance(raw.get(label, ""), str):
            raise FigureError(f"label {label} is {raw[label]!r}, not a string")
    figures = {label: raw.get(label, "") for label in LABELS}
    for key, (name, scale, length, rule) in SCHEMA.items():
        value = raw[key]
        if length is None:
            values = np.array([_number(key, value)])
        else:
            if not isinstance(value, list):
                raise FigureError(f"block figure {key} must be a list, got {value!r}")
            values = np.array([_number(key, item) for item in value])
            if length == CURVE and len(values) < 2:
                raise FigureError(f"block figure {key} needs at least two points")
            if length != CURVE and len(values) != length:
                raise FigureError(f"block figure {key} has {len(values)} values, {length} expected")
        _ruled(key, values, rule)
        figures[name] = values * scale if length is not None else float(values[0] * scale)

    for ring in ("cco_p", "cco_n"):
        points = len(figures[f"{ring}_current"]), len(figures[f"{ring}_frequency"])
        if points[0] != points[1]:
            raise FigureError(f"{ring} curve has {points[0]} currents and {points[1]} frequencies")
    if not figures["sro_dn"] < figures["sro_centre"] < figures["sro_up"]:
        raise FigureError("SRO held frequencies must order DN < centre < UP, got "
                          f"{raw['sro_dn_mhz']}, {raw['sro_centre_mhz']}, {raw['sro_up_mhz']} MHz")
    if figures["sro_pulsed_dn_gain"] >= figures["sro_centre"]:
        raise FigureError("SRO DN gain with pulses must stay below its centre")
    if figures["clk_to_d"] >= TS:
        raise FigureError(f"CLK-to-D delay {raw['clk_to_d_ns']} ns is not inside a sample")
    if figures["inner_pfd_reset"] * figures["sro_pulse_rate"] >= 0.5:
        raise FigureError("inner PFD reset is half the SRO bench's pulse period or longer")
    return figures


def _unique_keys(pairs):
    keys = [key for key, _ in pairs]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise FigureError(f"block figures {', '.join(repeated)} given more than once")
    return dict(pairs)


def load(path):
    path = Path(path)
    try:
        raw = json.loads(path.read_text(), object_pairs_hook=_unique_keys)
    except OSError as error:
        raise FigureError(f"cannot read block figures {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise FigureError(f"block figures {path} are not JSON: {error}") from error
    return check(raw)


# Loop parameters for the kernel

class Curve(NamedTuple):
    coefficients: np.ndarray
    middle: float
    half_span: float
    degree: int
    residual: float


# samples a curve's slope is checked on
SLOPE_CHECKS = 401


def ring_curve(figures, ring):
    """Lowest-degree least-squares polynomial through a ring's points within their read error.

    The current is scaled to -1 to 1 across the points. The model never leaves that span,
    because loop_parameters refuses a loop that reaches past it. A degree held in the
    figures (drawn_curves sets one) is taken as it is.
    """
    current = np.asarray(figures[f"{ring}_current"], dtype=float)
    frequency = np.asarray(figures[f"{ring}_frequency"], dtype=float)
    error = figures["cco_frequency_error"]
    middle = (current[0] + current[-1]) / 2
    half_span = (current[-1] - current[0]) / 2
    x = (current - middle) / half_span
    held = figures.get(f"{ring}_curve_degree")
    for degree in [held] if held else range(1, len(current)):
        coefficients = np.polyfit(x, frequency, degree)
        residual = float(np.max(np.abs(np.polyval(coefficients, x) - frequency)))
        if held or residual <= error:
            break
    else:
        raise FigureError(f"{ring} curve's fit misses its points by {residual / 1e6:.3g} MHz")

    slope = np.polyval(np.polyder(coefficients), np.linspace(-1, 1, SLOPE_CHECKS))
    if np.any(slope <= 0):
        raise FigureError(f"{ring} curve's fit of degree {degree} does not rise across its points")
    return Curve(coefficients, float(middle), float(half_span), degree, residual)


def curve_frequency(curve, current):
    return np.polyval(curve.coefficients, (np.asarray(current) - curve.middle) / curve.half_span)


def drawn_curves(figures, generator):
    """Copy of the figures with every ring point moved by a uniform draw within its read error.

    Each ring keeps the degree fitted to the bench's own points. A drawn point can lie twice
    the read error from the curve, so choosing afresh would push the degree up.
    """
    figures = dict(figures)
    error = figures["cco_frequency_error"]
    for ring in ("cco_p", "cco_n"):
        figures[f"{ring}_curve_degree"] = ring_curve(figures, ring).degree
        points = np.asarray(figures[f"{ring}_frequency"], dtype=float)
        figures[f"{ring}_frequency"] = points + generator.uniform(-error, error, len(points))
    return figures


class Loop(NamedTuple):
    p_curve: np.ndarray
    p_middle: float
    p_half_span: float
    n_curve: np.ndarray
    n_middle: float
    n_half_span: float
    p_centre: float
    n_centre: float
    p_lag: float
    n_lag: float
    p_supply: float
    n_supply: float
    tail_up: float
    tail_dn: float
    move_up: float
    move_dn: float
    kick_up: float
    kick_dn: float
    dac_unit: np.ndarray
    trim_p: float
    trim_n: float
    input_reset: float
    inner_reset: float
    clk_to_d: float
    sro_centre: float
    sro_up_alone: float
    sro_dn_alone: float
    sro_both: float
    sro_up_held: float
    sro_dn_held: float
    pulse_period: float
    sro_lag: float
    sro_supply: float


def trim_currents(figures, trim_code):
    """Trim current sunk from SUMP and from SUMN (A); a set bit sinks from SUMP."""
    if int(trim_code) != trim_code or not 0 <= int(trim_code) < 2 ** TRIM_BITS:
        raise FigureError(f"trim code {trim_code} is outside 0 to {2 ** TRIM_BITS - 1}")
    bits = np.array([(int(trim_code) >> bit) & 1 for bit in range(TRIM_BITS)])
    weights = figures["trim_bit"]
    return float(np.sum(bits * weights)), float(np.sum((1 - bits) * weights))


def zero_input_currents(figures, trim_code=RESET_TRIM):
    """Each ring's current at zero input, both pulses low and half the DAC on each node (A)."""
    trim_p, trim_n = trim_currents(figures, trim_code)
    half = PHASES / 2 * float(np.mean(figures["dac_unit"]))
    return (figures["cco_p_centre"] - figures["half_tail_up"] - half - trim_p,
            figures["cco_n_centre"] - figures["half_tail_dn"] - half - trim_n)


def pulsed_currents(figures, trim_code=RESET_TRIM):
    """Current that UP_IN and DN_IN each move from one node to the other while high (A).

    A pulsed line's slope is the sample's mean fP - fN over the pulse width, so it is
    (kv_p + kv_n) * I / Ts with the rings' own slopes at the zero-input currents.
    """
    current_p, current_n = zero_input_currents(figures, trim_code)
    pair = ring_gain(figures, "cco_p", current_p) + ring_gain(figures, "cco_n", current_n)
    if not pair > 0:
        raise FigureError("the rings' curves are flat at the zero-input current")
    return (float(figures["half_tail_up_slope"] * TS / pair),
            float(figures["half_tail_dn_slope"] * TS / pair))


def loop_parameters(figures, trim_code=RESET_TRIM):
    # one set of types, so that numba compiles the time loop once
    figures = dict(figures)
    for name, _, length, _ in SCHEMA.values():
        if length is None:
            figures[name] = float(figures[name])
        else:
            figures[name] = np.asarray(figures[name], dtype=float)
    trim_p, trim_n = trim_currents(figures, trim_code)
    move_up, move_dn = pulsed_currents(figures, trim_code)

    # node current range that the pulses, DAC and trim can reach
    dac = np.sum(figures["dac_unit"])
    reach = {"cco_p": (trim_p + figures["half_tail_up"], move_up, move_dn),
             "cco_n": (trim_n + figures["half_tail_dn"], move_dn, move_up)}
    for ring, (held, rise, fall) in reach.items():
        highest = figures[f"{ring}_centre"] - held + rise
        lowest = figures[f"{ring}_centre"] - held - dac - fall
        curve = figures[f"{ring}_current"]
        if lowest < curve[0] or highest > curve[-1]:
            raise FigureError(
                f"{ring} curve covers {curve[0] * 1e6:.4g} to {curve[-1] * 1e6:.4g} uA, "
                f"the loop reaches {lowest * 1e6:.4g} to {highest * 1e6:.4g} uA")

    # The SRO bench's zero-phase centre holds one reset pulse a bench period, so the
    # both-high frequency carries that offset over the reset's share of the period.
    centre = figures["sro_centre"]
    reset_share = figures["inner_pfd_reset"] * figures["sro_pulse_rate"]
    both = centre + (figures["sro_pulsed_centre"] - centre) / reset_share
    if both <= 0:
        raise FigureError("SRO pulsed centre puts the both-high frequency below zero")

    curve_p = ring_curve(figures, "cco_p")
    curve_n = ring_curve(figures, "cco_n")
    return Loop(
        p_curve=curve_p.coefficients, p_middle=curve_p.middle, p_half_span=curve_p.half_span,
        n_curve=curve_n.coefficients, n_middle=curve_n.middle, n_half_span=curve_n.half_span,
        p_centre=figures["cco_p_centre"], n_centre=figures["cco_n_centre"],
        p_lag=figures["cco_p_lag"], n_lag=figures["cco_n_lag"],
        p_supply=figures["cco_p_supply"], n_supply=figures["cco_n_supply"],
        tail_up=figures["half_tail_up"], tail_dn=figures["half_tail_dn"],
        move_up=move_up, move_dn=move_dn,
        kick_up=figures["half_tail_up_intercept"] * TS,
        kick_dn=figures["half_tail_dn_intercept"] * TS,
        dac_unit=figures["dac_unit"], trim_p=trim_p, trim_n=trim_n,
        input_reset=figures["input_pfd_reset"], inner_reset=figures["inner_pfd_reset"],
        clk_to_d=figures["clk_to_d"],
        sro_centre=centre,
        sro_up_alone=centre + figures["sro_pulsed_up_gain"],
        sro_dn_alone=centre - figures["sro_pulsed_dn_gain"],
        sro_both=both,
        sro_up_held=figures["sro_up"], sro_dn_held=figures["sro_dn"],
        pulse_period=1 / figures["sro_pulse_rate"],
        sro_lag=figures["sro_lag"], sro_supply=figures["sro_supply"],
    )


# Time loop

END, START, STOP, INPUT_RESET, DAC, CKP, CKN, INNER_RESET, UP2_LONG, DN2_LONG = range(10)


@njit
def _advance(phase, frequency, target, lag, dt):
    """Phase and frequency of a ring whose frequency follows its target through a lag."""
    if lag <= 0.0:
        return phase + target * dt, target
    decay = math.exp(-dt / lag)
    phase += target * dt + (frequency - target) * lag * (1.0 - decay)
    return phase, target + (frequency - target) * decay


@njit
def _time_to(distance, frequency, target, lag, limit):
    """Time for a ring to gain distance cycles, or infinity when that lies past limit."""
    if distance <= 0.0:
        return 0.0
    fastest = max(frequency, target)
    if distance > fastest * limit:
        return np.inf
    if lag <= 0.0:
        return distance / target
    low = distance / fastest
    high = distance / min(frequency, target)
    t = low
    for _ in range(60):
        decay = math.exp(-t / lag)
        error = target * t + (frequency - target) * lag * (1.0 - decay) - distance
        if abs(error) < 1e-12:
            break
        t = min(max(t - error / (target + (frequency - target) * decay), low), high)
    return t


@njit
def _ring_word(state):
    """PH[8:0] after state transitions from the held word: one stage turns over per state."""
    word = 0
    for bit in range(PHASES):
        if ((state + PHASES - 1 - bit) // PHASES) & 1:
            word |= 1 << bit
    return word ^ HELD_WORD


@njit
def _ones(word):
    count = 0
    while word:
        count += word & 1
        word >>= 1
    return count


@njit
def _dac_sinks(units, word):
    sump = 0.0
    sumn = 0.0
    for bit in range(PHASES):
        if (word >> bit) & 1:
            sump += units[bit]
        else:
            sumn += units[bit]
    return sump, sumn


@njit
def _polynomial(coefficients, middle, half_span, current):
    x = (current - middle) / half_span
    value = 0.0
    for coefficient in coefficients:
        value = value * x + coefficient
    return value


@njit
def _cco_targets(loop, up_in, dn_in, dac_p, dac_n, supply, noise_p, noise_n):
    # The held tails set the operating point. While high, UP_IN moves its pulsed current
    # from SUMP to SUMN and DN_IN its own from SUMN to SUMP.
    current_p = loop.p_centre - loop.trim_p - dac_p - loop.tail_up
    current_n = loop.n_centre - loop.trim_n - dac_n - loop.tail_dn
    if up_in:
        current_p += loop.move_up
        current_n -= loop.move_up
    if dn_in:
        current_p -= loop.move_dn
        current_n += loop.move_dn
    target_p = _polynomial(loop.p_curve, loop.p_middle, loop.p_half_span, current_p)
    target_n = _polynomial(loop.n_curve, loop.n_middle, loop.n_half_span, current_n)
    return (target_p + loop.p_supply * supply + noise_p,
            target_n + loop.n_supply * supply + noise_n)


@njit
def _sro_target(loop, up2, dn2, up2_long, dn2_long, supply):
    # The pulsed gains hold for pulses up to one period of the SRO bench's clocks. UP2 or
    # DN2 alone for longer (a slip, a start-up) runs the ring at its held frequency.
    if up2 and dn2:
        frequency = loop.sro_both
    elif up2:
        frequency = loop.sro_up_held if up2_long else loop.sro_up_alone
    elif dn2:
        frequency = loop.sro_dn_held if dn2_long else loop.sro_dn_alone
    else:
        frequency = loop.sro_centre
    return frequency + loop.sro_supply * supply


@njit
def _run(loop, start, stop, enable, forced, noise_p, noise_n, ripple_amplitude, ripple_frequency):
    samples = enable.shape[0]
    code = np.zeros(samples, np.int64)
    advance = np.full(samples, -1, np.int64)
    sro_at = np.zeros(samples)
    theta_at = np.zeros(samples)
    overload = np.zeros(samples, np.int64)
    running = np.zeros(samples, np.int64)
    slips = 0

    # rings
    phase_p = 0.0
    phase_n = 0.0
    phase2 = HELD_STATE / STATES
    next_p = HELD_EDGE
    next_n = HELD_EDGE
    f_p = 0.0
    f_n = 0.0
    f_2 = 0.0
    state_before = 0
    run = False
    fresh = False
    slip = False

    # input PFD
    up_in = False
    dn_in = False
    start_at = np.inf
    stop_at = np.inf
    input_reset_at = np.inf

    # inner PFD
    up2 = False
    dn2 = False
    up2_long = False
    dn2_long = False
    inner_reset_at = np.inf
    up2_long_at = np.inf
    dn2_long_at = np.inf

    # quantizer and DAC
    sampled = HELD_WORD
    dac_word = HELD_WORD ^ PRESET_WORD
    pending_word = dac_word
    dac_at = np.inf
    dac_p, dac_n = _dac_sinks(loop.dac_unit, dac_word)

    for k in range(samples):
        # quantizer at the rising CLK edge
        if run:
            state = int(math.floor(STATES * phase2))
            word = _ring_word(state)
            advance[k] = state - state_before
            state_before = state
            second = sampled
        else:
            # The preset took the second rank at the last CLK fall, so the DAC has held
            # the first rank against the preset word since then.
            word = HELD_WORD
            second = PRESET_WORD
            dac_word = sampled ^ PRESET_WORD
            dac_p, dac_n = _dac_sinks(loop.dac_unit, dac_word)
        d = word ^ second
        code[k] = _ones(d)
        sampled = word
        if forced[k] >= 0:
            d = (1 << forced[k]) - 1
        sro_at[k] = STATES * phase2
        theta_at[k] = phase_p - phase_n

        # RUN, slip restart and OVL
        overload[k] = 1 if slip else 0
        run_next = enable[k] != 0 and not slip
        if not run_next:
            phase_p = 0.0
            phase_n = 0.0
            phase2 = HELD_STATE / STATES
            next_p = HELD_EDGE
            next_n = HELD_EDGE
            state_before = 0
            slip = False
            up2 = False
            dn2 = False
            up2_long = False
            dn2_long = False
            inner_reset_at = np.inf
            up2_long_at = np.inf
            dn2_long_at = np.inf
        elif not run:
            fresh = True
        else:
            # inner PFD events that fall past the CLK edge
            inner_reset_at -= TS
            up2_long_at -= TS
            dn2_long_at -= TS
        run = run_next
        running[k] = 1 if run else 0

        # input PFD cleared, this sample's edges
        up_in = False
        dn_in = False
        input_reset_at = np.inf
        start_at = start[k] if run and math.isfinite(start[k]) else np.inf
        stop_at = stop[k] if run and math.isfinite(stop[k]) else np.inf
        pending_word = d
        dac_at = loop.clk_to_d
        if not run:
            dac_word = d
            dac_p, dac_n = _dac_sinks(loop.dac_unit, dac_word)
            continue

        t = 0.0
        while True:
            supply = 0.0
            if ripple_amplitude != 0.0:
                supply = ripple_amplitude * math.sin(2 * math.pi * ripple_frequency * (k * TS + t))
            target_p, target_n = _cco_targets(loop, up_in, dn_in, dac_p, dac_n, supply,
                                              noise_p[k], noise_n[k])
            target_2 = _sro_target(loop, up2, dn2, up2_long, dn2_long, supply)
            if fresh:
                # the hold loads keep each node near its running level
                f_p = target_p
                f_n = target_n
                f_2 = target_2
                fresh = False

            # next event
            remaining = TS - t
            t_next = TS
            event = END
            if start_at < t_next:
                t_next, event = start_at, START
            if stop_at < t_next:
                t_next, event = stop_at, STOP
            if input_reset_at < t_next:
                t_next, event = input_reset_at, INPUT_RESET
            if dac_at < t_next:
                t_next, event = dac_at, DAC
            if inner_reset_at < t_next:
                t_next, event = inner_reset_at, INNER_RESET
            if up2_long_at < t_next:
                t_next, event = up2_long_at, UP2_LONG
            if dn2_long_at < t_next:
                t_next, event = dn2_long_at, DN2_LONG
            t_p = t + _time_to(next_p - phase_p, f_p, target_p, loop.p_lag, remaining)
            if t_p < t_next:
                t_next, event = t_p, CKP
            t_n = t + _time_to(next_n - phase_n, f_n, target_n, loop.n_lag, remaining)
            if t_n < t_next:
                t_next, event = t_n, CKN

            # rings to the event
            dt = t_next - t
            if dt > 0.0:
                phase_p, f_p = _advance(phase_p, f_p, target_p, loop.p_lag, dt)
                phase_n, f_n = _advance(phase_n, f_n, target_n, loop.n_lag, dt)
                phase2, f_2 = _advance(phase2, f_2, target_2, loop.sro_lag, dt)
            t = t_next

            if event == END:
                break
            elif event == START:
                start_at = np.inf
                up_in = True
                # each pulse's intercept, as a step of theta1 split over both rings
                phase_p += loop.kick_up / 2
                phase_n -= loop.kick_up / 2
                if dn_in and input_reset_at == np.inf:
                    input_reset_at = t + loop.input_reset
            elif event == STOP:
                stop_at = np.inf
                dn_in = True
                phase_p += loop.kick_dn / 2
                phase_n -= loop.kick_dn / 2
                if up_in and input_reset_at == np.inf:
                    input_reset_at = t + loop.input_reset
            elif event == INPUT_RESET:
                up_in = False
                dn_in = False
                input_reset_at = np.inf
            elif event == DAC:
                dac_at = np.inf
                dac_word = pending_word
                dac_p, dac_n = _dac_sinks(loop.dac_unit, dac_word)
            elif event == CKP:
                next_p += 1.0
                if up2:
                    if not slip:
                        slips += 1
                    slip = True
                else:
                    up2 = True
                    up2_long_at = t + loop.pulse_period
                    if dn2 and inner_reset_at == np.inf:
                        inner_reset_at = t + loop.inner_reset
            elif event == CKN:
                next_n += 1.0
                if dn2:
                    if not slip:
                        slips += 1
                    slip = True
                else:
                    dn2 = True
                    dn2_long_at = t + loop.pulse_period
                    if up2 and inner_reset_at == np.inf:
                        inner_reset_at = t + loop.inner_reset
            elif event == INNER_RESET:
                up2 = False
                dn2 = False
                up2_long = False
                dn2_long = False
                inner_reset_at = np.inf
                up2_long_at = np.inf
                dn2_long_at = np.inf
            elif event == UP2_LONG:
                up2_long_at = np.inf
                up2_long = up2 and not dn2
            elif event == DN2_LONG:
                dn2_long_at = np.inf
                dn2_long = dn2 and not up2

    return code, advance, sro_at, theta_at, overload, running, slips


class Run(NamedTuple):
    code: np.ndarray
    advance: np.ndarray
    sro_states: np.ndarray
    theta1: np.ndarray
    overload: np.ndarray
    running: np.ndarray
    slips: int


def frequency_noise(figures, samples, seed):
    """Seeded white frequency noise of each ring, one value a sample (Hz)."""
    generator = np.random.default_rng(seed)
    noise = []
    for ring in ("cco_p", "cco_n"):
        density = math.hypot(figures[f"{ring}_noise"], figures["dac_noise"])
        noise.append(density / math.sqrt(2 * TS) * generator.standard_normal(samples))
    return noise


def simulate(figures, start, stop, enable, trim_code=RESET_TRIM, seed=0, ripple=(0.0, 0.0),
             forced=None):
    """Run the loop sample by sample.

    start and stop are the START and STOP times after each rising CLK edge (s, NaN for a
    missing edge), enable is RUN for each sample, ripple is VDDA's amplitude (V) and
    frequency (Hz), and forced codes (-1 for none) open the loop at the DAC.
    """
    enable = np.asarray(enable, dtype=np.int64)
    samples = len(enable)
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    if start.shape != (samples,) or stop.shape != (samples,):
        raise ValueError(f"START and STOP need {samples} times each")
    for name, times in (("START", start), ("STOP", stop)):
        present = times[np.isfinite(times)]
        if np.any((present <= 0) | (present >= TS)):
            raise ValueError(f"{name} falls outside its sample")
    forced = (np.full(samples, -1, np.int64) if forced is None
              else np.asarray(forced, dtype=np.int64))
    if forced.shape != (samples,) or np.any(forced > PHASES):
        raise ValueError("forced codes must be one a sample, at most 9")
    amplitude, frequency = (float(value) for value in ripple)

    loop = loop_parameters(figures, trim_code)
    noise_p, noise_n = frequency_noise(figures, samples, seed)
    return Run(*_run(loop, start, stop, enable, forced, noise_p, noise_n, amplitude, frequency))


# DC conversion

def nominal_code(tin):
    return MID_CODE + CODES_PER_8NS * tin / 8e-9


def time_from_code(code):
    return (np.asarray(code) - MID_CODE) * CODE_STEP


def convert(figures, tin, start=10e-9, discard=DISCARD, count=COUNT, trim_code=RESET_TRIM,
            seed=0, restart_after=None, restart_hold=2):
    """Mean code over count samples at a DC input, as the convert bench reads it.

    RUN (EN after its retiming) rises at the third CLK edge. With restart_after, RUN falls
    for restart_hold samples that many samples later, and the window follows its second rise.
    """
    if discard < 0 or count < 1:
        raise ValueError(f"discard {discard} and count {count} make no window")
    rise = LEAD
    samples = LEAD + 1 + discard + count + 1
    enable = np.zeros(samples, np.int64)
    if restart_after is not None:
        if restart_after < 1 or restart_hold < 1:
            raise ValueError("a restart needs a run and a hold of at least one sample")
        rise = LEAD + restart_after + restart_hold
        samples = rise + 1 + discard + count + 1
        enable = np.zeros(samples, np.int64)
        enable[LEAD:LEAD + restart_after] = 1
    enable[rise:] = 1
    starts = np.full(samples, start)
    stops = starts + tin

    run = simulate(figures, starts, stops, enable, trim_code=trim_code, seed=seed)
    first = rise + 1 + discard
    codes = run.code[first:first + count]
    # the code and the advance at one CLK edge share an index
    window = run.advance[first:first + count]
    ran = run.advance[run.advance >= 0]
    mean_code = float(np.mean(codes))
    return {
        "mean_code": mean_code,
        "code_error_pct_fs": abs(float(time_from_code(mean_code)) - tin) / FULL_SCALE * 100,
        "code_sigma": float(np.std(codes)),
        "pfd_slips": int(run.slips),
        "sro_slips": int(np.count_nonzero((window < WINDOW_LOW) | (window > WINDOW_HIGH))),
        "sro_slips_run": int(np.count_nonzero((ran < WINDOW_LOW) | (ran > WINDOW_HIGH))),
        "advance_min": int(ran.min()),
        "advance_max": int(ran.max()),
        "overloads": int(np.sum(run.overload)),
        "codes": codes,
    }


# Pole radius

def cubic_radius(gain, delay):
    """Largest NTF pole of the linear loop with NRZ DAC delay as a fraction of a sample."""
    if not 0 <= delay <= 1:
        raise ValueError(f"delay {delay} of a sample is outside 0 to 1")
    coefficients = [1.0, gain * (1 - delay) ** 2 / 2 - 1, gain * (0.5 + delay - delay ** 2),
                    gain * delay ** 2 / 2]
    return float(np.max(np.abs(np.roots(coefficients))))


def ring_gain(figures, ring, current):
    """Slope of a ring's fitted curve over one mean DAC unit each side of current (Hz/A)."""
    unit = float(np.mean(figures["dac_unit"]))
    curve = ring_curve(figures, ring)
    rise = curve_frequency(curve, current + unit) - curve_frequency(curve, current - unit)
    return float(rise / (2 * unit))


def loop_gain(figures, trim_code=RESET_TRIM):
    """H*G = 36*K1*dF2*Ts^2 at zero input, on the SRO's steeper side."""
    unit = float(np.mean(figures["dac_unit"]))
    current_p, current_n = zero_input_currents(figures, trim_code)
    pull = unit * (ring_gain(figures, "cco_p", current_p) + ring_gain(figures, "cco_n", current_n))
    sro = max(figures["sro_pulsed_up_gain"], figures["sro_pulsed_dn_gain"])
    return float(pull * STATES * sro * TS ** 2)


def loop_delay(figures):
    """Excess loop delay: the quantizer's CLK to D and the rings' own lags (s)."""
    # Each lag enters as a delay of its time constant, which is what it is well inside
    # fs; the time loop's own response checks that within 0.01 of radius.
    lag = (figures["cco_p_lag"] + figures["cco_n_lag"]) / 2
    return figures["clk_to_d"] + lag + figures["sro_lag"]


def pole_radius(figures, trim_code=RESET_TRIM):
    return cubic_radius(loop_gain(figures, trim_code), loop_delay(figures) / TS)


def loop_response(figures, taps=6, alignments=100, settle=20, trim_code=RESET_TRIM):
    """Open-loop response of the code to one extra DAC unit, from the time loop.

    The DAC is forced to alternate 4 and 5, one sample gets a fifth or sixth unit, and the
    SRO's advance is compared with the unperturbed run. Averaging over alignments spreads
    the step over the phases of the CCO edges against CLK, which a single step aliases.
    """
    samples = LEAD + settle + alignments + taps + 2
    enable = np.zeros(samples, np.int64)
    enable[LEAD:] = 1
    starts = np.full(samples, 10e-9)
    base = np.where(np.arange(samples) % 2 == 0, 4, 5)
    reference = simulate(figures, starts, starts, enable, trim_code, forced=base)
    response = np.zeros(taps)
    for shift in range(alignments):
        step = LEAD + settle + shift
        forced = base.copy()
        forced[step] += 1
        run = simulate(figures, starts, starts, enable, trim_code, forced=forced)
        change = np.diff(run.sro_states) - np.diff(reference.sro_states)
        response += change[step:step + taps]
    return response / alignments


def response_radius(response):
    """Largest closed-loop pole of a loop whose open-loop response holds its last tap."""
    h = np.asarray(response, dtype=float)
    taps = len(h)
    # z^(M-1) (z - 1) - sum_m h_m z^(M-m) (z - 1), the last tap over (1 - 1/z)
    polynomial = np.zeros(taps + 1)
    polynomial[0] = 1.0
    polynomial[1] = -1.0
    for m in range(1, taps):
        polynomial[m] -= h[m - 1]
        polynomial[m + 1] += h[m - 1]
    polynomial[taps] -= h[taps - 1]
    return float(np.max(np.abs(np.roots(polynomial))))


# Measurements on the output, input-referred (s)

def lowpass(taps=2001):
    """Linear-phase FIR to the 500 kHz band, Blackman-windowed sinc, unit DC gain."""
    n = np.arange(taps) - (taps - 1) / 2
    h = np.sinc(2 * BAND / FS * n) * np.blackman(taps)
    return h / np.sum(h)


def blackman_harris(samples):
    phase = 2 * np.pi * np.arange(samples) / samples
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


# main-lobe half width of the Blackman-Harris window, in bins
LOBE = 4


def power_spectrum(x):
    """One-sided power a bin, scaled so that a sine's main lobe sums to A^2/2."""
    x = np.asarray(x, dtype=float)
    window = blackman_harris(len(x))
    spectrum = np.fft.rfft((x - np.mean(x)) * window)
    return 2 * np.abs(spectrum) ** 2 / (len(x) * np.sum(window ** 2))


def _lobe(centre, bins):
    return np.arange(max(centre - LOBE, 0), min(centre + LOBE + 1, bins))


def _checked(name, output, shortest):
    output = np.asarray(output, dtype=float)
    if output.ndim != 1 or len(output) < shortest:
        raise ValueError(f"{name} needs at least {shortest} samples")
    if not np.all(np.isfinite(output)):
        raise ValueError(f"{name} holds values that are not finite")
    return output


def ramp_inl(output):
    """Worst deviation of the band-filtered ramp output from its fitted line (% FS)."""
    taps = lowpass()
    output = _checked("ramp output", output, 2 * len(taps))
    filtered = np.convolve(output, taps, mode="valid")
    index = np.arange(len(filtered))
    line = np.polyval(np.polyfit(index, filtered, 1), index)
    return float(np.max(np.abs(filtered - line)) / FULL_SCALE * 100)


def sine_measures(output, ratio):
    """SNDR in the band and the band's noise without the harmonics, for a sine at fs/ratio."""
    output = _checked("sine output", output, 8 * ratio)
    power = power_spectrum(output)
    bins = len(power)
    band = np.arange(LOBE + 1, int(BAND * len(output) / FS) + 1)
    fundamental = len(output) / ratio
    signal = _lobe(int(round(fundamental)), bins)
    harmonics = np.concatenate([_lobe(int(round(order * fundamental)), bins)
                                for order in range(2, int(BAND * ratio / FS) + 1)])
    rest = np.setdiff1d(band, signal)
    noise = np.setdiff1d(rest, harmonics)
    # noise bins stand for the whole band, harmonic and signal bins included
    noise_power = np.mean(power[noise]) * len(band)
    return {
        "sndr_db": float(10 * np.log10(np.sum(power[signal]) / np.sum(power[rest]))),
        "noise": float(np.sqrt(noise_power)),
        "amplitude": float(np.sqrt(2 * np.sum(power[signal]))),
    }


def spur_dbfs(output, frequency):
    """Power of a tone against a full-scale (8 ns) sine."""
    output = _checked("output", output, 64)
    power = power_spectrum(output)
    spur = np.sum(power[_lobe(int(round(frequency * len(output) / FS)), len(power))])
    if spur <= 0:
        return -math.inf
    return float(10 * np.log10(spur / ((FULL_SCALE / 2) ** 2 / 2)))


# Figures of the model

SETTLE = 256


def _dc_stimulus(samples, tin, start=10e-9):
    enable = np.zeros(samples, np.int64)
    enable[LEAD:] = 1
    starts = np.full(samples, start)
    return starts, starts + tin, enable


def _output(figures, tin, trim_code, seed, ripple=(0.0, 0.0)):
    """Input-referred output for inputs that begin after the settling samples."""
    tin = np.concatenate([np.full(LEAD + SETTLE, tin[0]), tin])
    starts, stops, enable = _dc_stimulus(len(tin), 0.0)
    run = simulate(figures, starts, starts + tin, enable, trim_code, seed, ripple)
    # the code at each CLK edge is the sample before it
    return time_from_code(run.code[LEAD + SETTLE + 1:]), run


def inl_pct_fs(figures, samples=2 ** 17, trim_code=RESET_TRIM, seed=0):
    """INL of a slow ramp over +-8 ns."""
    output, _ = _output(figures, np.linspace(-8e-9, 8e-9, samples + 1), trim_code, seed)
    return ramp_inl(output)


def sine_figures(figures, samples=2 ** 16, amplitude=7.2e-9, ratio=2110, trim_code=RESET_TRIM,
                 seed=0):
    """SNDR and in-band noise of a sine at fs/ratio, with the seeded noise."""
    tin = amplitude * np.sin(2 * np.pi * np.arange(samples + 1) / ratio)
    output, run = _output(figures, tin, trim_code, seed)
    measures = sine_measures(output, ratio)
    return {
        "sndr_db": measures["sndr_db"],
        "noise_ps": measures["noise"] * 1e12,
        "amplitude_ns": measures["amplitude"] * 1e9,
        "pfd_slips": int(run.slips),
    }


def ripple_spur_dbfs(figures, amplitude=20e-3, frequency=200e3, samples=2 ** 16, tin=0.0,
                     trim_code=RESET_TRIM, seed=0):
    """Spur of a VDDA ripple at a DC input."""
    output, _ = _output(figures, np.full(samples + 1, tin), trim_code, seed,
                        ripple=(amplitude, frequency))
    return spur_dbfs(output, frequency)
