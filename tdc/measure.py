"""Figures of the converter testbenches, in seconds, volts and amperes."""

import numpy as np

FULL_SCALE = 16e-9
MID_CODE = 4.5
CODES_PER_8NS = 1.6
PHASES = 9
DRIFT_SAMPLES = 32
CODE_STEP = 8e-9 / CODES_PER_8NS


class MeasureError(ValueError):
    pass


def _vector(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if length is not None and len(values) != length:
        raise MeasureError(f"{name} has {len(values)} points, {length} expected")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return values


def _time(name, values, minimum=2, strict=False):
    values = _vector(name, values)
    if len(values) < minimum:
        raise MeasureError(f"{name} has {len(values)} points, at least {minimum} needed")
    steps = np.diff(values)
    if np.any(steps <= 0) if strict else np.any(steps < 0):
        raise MeasureError(f"{name} is not in time order")
    return values


def _scalar(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is {value!r}, not a number") from error
    if not np.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _over_time(name, values, t):
    values = np.asarray(values, dtype=float)
    if values.ndim == 0:
        values = np.full(len(t), float(values))
    return _vector(name, values, len(t))


def _inside(name, times, t):
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise MeasureError(f"{name} outside the data span {t[0]:.4g} to {t[-1]:.4g} s")


# Edges

def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t = _time("time", t)
    v = _vector("wave", v, len(t))
    level = _scalar("level", level)

    # a point exactly at the level counts as above, so rises and falls alternate
    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if edge == "rise":
        pick = rising
    elif edge == "fall":
        pick = falling
    else:
        pick = rising | falling

    index = np.flatnonzero(pick)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def clock_edges(t, v, vdd):
    edges = crossings(t, v, _scalar("vdd", vdd) / 2, "rise")
    if len(edges) == 0:
        raise MeasureError("no rising clock edge")
    return edges


def bits_at(t, bits, times, level):
    t = _time("time", t)
    times = _vector("times", np.atleast_1d(times))
    _inside("sampling time", times, t)
    level = _scalar("level", level)
    if len(bits) == 0:
        raise MeasureError("no bit waveforms")

    columns = []
    for number, bit in enumerate(bits):
        bit = _vector(f"bit {number}", bit, len(t))
        columns.append(np.interp(times, t, bit) > level)
    return np.column_stack(columns).astype(int)


# Nominal transfer

def nominal_code(tin):
    return MID_CODE + CODES_PER_8NS * tin / 8e-9


def time_from_code(mean_code):
    return (mean_code - MID_CODE) / CODES_PER_8NS * 8e-9


def code_error_pct_fs(mean_code, tin):
    mean_code = _scalar("mean code", mean_code)
    tin = _scalar("tin", tin)
    return abs(time_from_code(mean_code) - tin) / FULL_SCALE * 100


def code_distance_pct_fs(first, second):
    """Distance between two mean codes, input-referred, in percent of full scale."""
    first = _scalar("mean code", first)
    second = _scalar("mean code", second)
    return abs(time_from_code(first) - time_from_code(second)) / FULL_SCALE * 100


# Overflow

def pfd_slips(ckp_rises, ckn_rises, starts, t0, t1):
    ckp_rises = _time("CKP edges", ckp_rises, minimum=0)
    ckn_rises = _time("CKN edges", ckn_rises, minimum=0)
    starts = _time("starts", starts, minimum=1, strict=True)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if t1 <= t0:
        raise MeasureError(f"empty window {t0:.4g} to {t1:.4g} s")

    # coincident edges are netted, so they never count as a lead of two
    times = np.concatenate([ckp_rises, ckn_rises])
    steps = np.concatenate([np.ones(len(ckp_rises), int), -np.ones(len(ckn_rises), int)])
    instants, position = np.unique(times, return_inverse=True)
    net = np.zeros(len(instants), int)
    np.add.at(net, position, steps)

    bounds = np.append(starts, np.inf)
    slips = 0
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = (instants >= begin) & (instants < end)
        lead = 0
        reached = 1
        for instant, change in zip(instants[inside], net[inside]):
            lead += change
            if abs(lead) > reached:
                if t0 <= instant < t1:
                    slips += abs(lead) - reached
                reached = abs(lead)
    return int(slips)


def sro_advances(ph_edges, clk_rises):
    if len(ph_edges) != PHASES:
        raise MeasureError(f"{len(ph_edges)} SRO phases, {PHASES} expected")
    clk_rises = _time("CLK edges", clk_rises, strict=True)
    edges = np.sort(np.concatenate(
        [_vector(f"PH{number} edges", phase) for number, phase in enumerate(ph_edges)]))
    return np.diff(np.searchsorted(edges, clk_rises, side="left"))


def sro_slips(advances, low=18, high=27):
    advances = _vector("advances", advances)
    if len(advances) == 0:
        raise MeasureError("no samples")
    return int(np.count_nonzero((advances < low) | (advances > high)))


# Power

def mean_power_mw(t, terms, t0, t1):
    t = _time("time", t)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if t1 <= t0:
        raise MeasureError(f"empty window {t0:.4g} to {t1:.4g} s")
    _inside("power window", np.array([t0, t1]), t)
    if len(terms) == 0:
        raise MeasureError("no supply terms")

    power = np.zeros(len(t))
    for number, (voltage, current) in enumerate(terms):
        voltage = _over_time(f"term {number} voltage", voltage, t)
        current = _over_time(f"term {number} current", current, t)
        power -= voltage * current

    inner = (t > t0) & (t < t1)
    span = np.concatenate([[t0], t[inner], [t1]])
    samples = np.concatenate([[np.interp(t0, t, power)], power[inner], [np.interp(t1, t, power)]])
    energy = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(span))
    return energy / (t1 - t0) * 1e3


# Frequency and offset

def cycle_phase(rises, times):
    rises = _time("edges", rises, strict=True)
    times = _vector("times", np.atleast_1d(times))
    if np.any(times < rises[0]) or np.any(times > rises[-1]):
        raise MeasureError("phase asked outside the edges")
    return np.interp(times, rises, np.arange(len(rises), dtype=float))


def frequency_difference(p_rises, n_rises, t_a, t_b):
    t_a = _scalar("t_a", t_a)
    t_b = _scalar("t_b", t_b)
    if t_b <= t_a:
        raise MeasureError(f"t_b {t_b:.4g} s is not after t_a {t_a:.4g} s")
    return np.diff(theta1(p_rises, n_rises, [t_a, t_b]))[0] / (t_b - t_a)


def theta1(ckp_rises, ckn_rises, times):
    """Phase of CCO_P over CCO_N in cycles, each ring counted from its first edge."""
    return cycle_phase(ckp_rises, times) - cycle_phase(ckn_rises, times)


def corrected_reading(mean_code, theta_change, gain, count, ts=20e-9):
    """The converter's reading over a window, with the first integrator's change added back.

    The DAC balances the input only up to what theta1 gained across the window,
    so theta_change (cycles) over count samples is worth theta_change / (gain count ts)
    of input, where gain is the CCO pair's frequency difference per second of
    input pulse width in every sample (Hz/s).
    """
    mean_code = _scalar("mean code", mean_code)
    theta_change = _scalar("theta1 change", theta_change)
    gain = _scalar("input gain", gain)
    if gain <= 0:
        raise MeasureError(f"input gain {gain:.4g} Hz/s is not positive")
    if count < 1:
        raise MeasureError(f"count {count} makes no window")
    return time_from_code(mean_code) + theta_change / (gain * count * _scalar("ts", ts))


def input_gain(df_input, df_zero, width):
    """Frequency difference per second of input pulse width in every sample (Hz/s)."""
    df_input = _scalar("df_input", df_input)
    df_zero = _scalar("df_zero", df_zero)
    width = _scalar("input pulse width", width)
    if width <= 0:
        raise MeasureError(f"input pulse width {width:.4g} s must be positive")

    # UP_IN speeds CCO_P, so any other sign means a swapped or dead input
    gain = (df_input - df_zero) / width
    if gain <= 0:
        raise MeasureError(f"input gain {gain:.4g} Hz/s is not positive")
    return gain


def input_referred_offset(df_zero, df_input, t_input):
    return _scalar("df_zero", df_zero) / input_gain(df_input, df_zero, t_input)


def ring_frequency(rises, t0, t1):
    """Least-squares slope of edge count against time over t0 to t1 (Hz)."""
    rises = _time("edges", rises, minimum=0, strict=True)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if t1 <= t0:
        raise MeasureError(f"empty window {t0:.4g} to {t1:.4g} s")
    inside = rises[(rises >= t0) & (rises <= t1)]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} edges from {t0:.4g} to {t1:.4g} s, at least 3 needed")
    return float(np.polyfit(inside, np.arange(len(inside), dtype=float), 1)[0])


def sample_rate_distance(frequencies, fs):
    """Smallest |f - k fs| over every k and every frequency given."""
    frequencies = _vector("frequencies", np.atleast_1d(frequencies))
    fs = _scalar("fs", fs)
    if fs <= 0 or len(frequencies) == 0 or np.any(frequencies <= 0):
        raise MeasureError("frequencies and fs must be positive")
    return float(np.min(np.abs(frequencies - np.round(frequencies / fs) * fs)))


def dac_weight(theta, codes):
    """The DAC's pull on theta1 in cycles per code per sample, from theta1 at the
    count + 1 edges of a window and the count codes latched at those edges.

    A code acts mostly until the next edge, but the DAC switches after CLK, the
    rings lag their currents and theta1 is interpolated between ring edges, so
    we fit each step to the previous, own and next code and add the weights.
    """
    codes = _vector("codes", codes)
    theta = _vector("theta1", theta, len(codes) + 1)
    if len(codes) < 8:
        raise MeasureError(f"{len(codes)} codes, at least 8 needed")

    steps = np.diff(theta)[1:-1]
    design = np.column_stack([np.ones(len(steps)), codes[:-2], codes[1:-1], codes[2:]])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError("the codes do not vary enough to separate the DAC from the input")
    weights = np.linalg.lstsq(design, steps, rcond=None)[0]

    # a higher code must slow CCO_P against CCO_N
    weight = -float(np.sum(weights[1:]))
    if weight <= 0:
        raise MeasureError(f"theta1 rises {-weight:.4g} cycle a code, the DAC pulls the wrong way")
    return weight


def loop_input_gain(theta, codes, ts, code_step=CODE_STEP):
    """Input gain of the CCO pair from the DAC's pull and its input weight (Hz/s)."""
    ts = _scalar("ts", ts)
    code_step = _scalar("code step", code_step)
    if ts <= 0 or code_step <= 0:
        raise MeasureError("ts and the code step must be positive")
    return dac_weight(theta, codes) / (ts * code_step)


# Convert testbench

def convert_figures(waves, tin, vdda, vddd, iref=10e-6, discard=8, count=128):
    if discard < 0 or count < 1:
        raise MeasureError(f"discard {discard} and count {count} make no window")
    t = waves.time
    threshold = vddd / 2

    run_rises = crossings(t, waves["run"], threshold, "rise")
    if len(run_rises) == 0:
        raise MeasureError("RUN never rises")
    clk_rises = clock_edges(t, waves["clk"], vddd)

    first = int(np.searchsorted(clk_rises, run_rises[0], side="left")) + discard
    last = first + count
    if last >= len(clk_rises):
        raise MeasureError(
            f"{len(clk_rises)} CLK edges, {last + 1} needed for {discard} discarded "
            f"and {count} counted samples")
    counted = clk_rises[first:last + 1]
    t0, t1 = counted[0], counted[-1]
    ts = (t1 - t0) / count

    bits = [waves[f"d{number}"] for number in range(PHASES)]
    codes = bits_at(t, bits, counted[:-1] + 10e-9, threshold).sum(axis=1)
    mean_code = float(np.mean(codes))

    ckp_rises = crossings(t, waves["ckp"], threshold, "rise")
    ckn_rises = crossings(t, waves["ckn"], threshold, "rise")

    ph_edges = [crossings(t, waves[f"ph{number}"], threshold, "both") for number in range(PHASES)]
    advances = sro_advances(ph_edges, counted)

    # first integrator at every counted edge; its drift shows a loop still settling
    theta = theta1(ckp_rises, ckn_rises, counted)
    span = max(1, min(DRIFT_SAMPLES, count // 2))
    drift = float(np.mean(theta[-span:]) - np.mean(theta[:span]))

    supplies = [(vdda, waves["ivdda"]), (vddd, waves["ivddd"])]
    power = mean_power_mw(t, supplies, t0, t1) + iref * vdda * 1e3

    rings = [ring_frequency(ckp_rises, t0, t1), ring_frequency(ckn_rises, t0, t1)]

    return {
        "code_error_pct_fs": code_error_pct_fs(mean_code, tin),
        "pfd_slips": pfd_slips(ckp_rises, ckn_rises, run_rises, t0, t1),
        "sro_slips": sro_slips(advances),
        "power_mw": power,
        "mean_code": mean_code,
        "theta1_change": float(theta[-1] - theta[0]),
        "theta1_drift": drift,
        "code_sum": int(np.sum(codes)),
        "ring_p_mhz": rings[0] / 1e6,
        "ring_n_mhz": rings[1] / 1e6,
        "ring_fs_distance_mhz": sample_rate_distance(rings, 1 / ts) / 1e6,
        "ts": ts,
        "codes": codes,
        "theta1": theta,
    }


def corrected_figures(figures, tin):
    """Input gain from the loop's own waves, and the transfer error once theta1 is added back."""
    count = len(figures["codes"])
    gain = loop_input_gain(figures["theta1"], figures["codes"], figures["ts"])
    reading = corrected_reading(figures["mean_code"], figures["theta1_change"], gain, count,
                                figures["ts"])
    return {
        "input_gain_mhz_per_ns": gain / 1e15,
        "code_error_corrected_pct_fs": abs(reading - _scalar("tin", tin)) / FULL_SCALE * 100,
        # the window's code sum with theta1's change added back, free of where the window ends
        "code_sum_corrected": count * (MID_CODE + reading / CODE_STEP),
    }
