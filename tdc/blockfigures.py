"""Block figures of the loop model, from short transistor benches at one corner and sample."""

import json
import math
from pathlib import Path

import numpy as np

from tdc import loopmodel
from tdc.blocks import cco_curve, halftail, held, pfd, quantizer, sro
from tdc.blocks.common import SUPPLY_STEP, Bench, has_capacitors, lag


# The held deck keeps EN low, so the rings' own devices carry no current there.
NOISE_COVERS = "centre sources and DAC cells, not the rings' own devices"


def _label(env, extracted, noise):
    seed = env.get("SIGNOFF_SEED", "").strip()
    pair = "extracted" if extracted else "schematic"
    return (f"transistor block benches, {pair} CCO pair, schematic SRO, PFD, quantizer, "
            f"DAC and bias, {'mismatch seed ' + seed if seed else 'no mismatch'}"
            f"{'' if noise else ', no noise'}")


def block_figures(env, noise=True, pair_bench=None):
    """(figures in the units of the model's JSON keys, further figures to print).

    Without noise the held deck runs no .noise and every noise figure is zero, which
    suits a caller that reads mean codes alone. pair_bench is a CCO-pair bench built
    with slopes set that the caller shares for the half-tails' pulsed runs.
    """
    bench = Bench(env)
    report = {}

    pair = cco_curve.run(bench)
    runs = pair.runs
    sums = held.run(bench, runs, noise)
    centres, tail_up, tail_dn = sums.centres, sums.tail_up, sums.tail_dn
    curves = cco_curve.ring_curves(runs, centres, tail_up, tail_dn, sums.dac_units,
                                   sums.trim_bits)

    # zero-input operating point of each ring, and its gain there
    unit = float(np.mean(sums.dac_units))
    trim_p, trim_n = cco_curve.trim_sinks(np.asarray(sums.trim_bits), loopmodel.RESET_TRIM)
    zero = {"p": centres["p"] - trim_p - tail_up - 4.5 * unit,
            "n": centres["n"] - trim_n - tail_dn - 4.5 * unit}
    rate = float(np.mean([np.interp(zero[r], *curves[r]) for r in zero]))
    gains = {r: cco_curve.curve_slope(*curves[r], zero[r], unit) for r in zero}
    cco_supply = {r: gains[r] * sums.node_slopes[r] for r in gains}

    # noise, split evenly between the rings because it is read on their difference
    if noise:
        densities = sums.densities
        ring_noise = {r: gains[r] * densities["source"] / math.sqrt(2) for r in gains}
        dac_noise = float(np.mean(list(gains.values()))) * densities["dac"] / math.sqrt(2)
    else:
        ring_noise, dac_noise = {"p": 0.0, "n": 0.0}, 0.0

    pulsed, _ = halftail.run(env, pair_bench)
    ring_oscillator = sro.run(bench, rate)
    delay = quantizer.run(bench)
    input_reset = pfd.run(bench)

    figures = {
        "corner": env["SIGNOFF_CORNER"],
        "source": _label(env, has_capacitors(bench.netlist, "cco_pair"), noise),
        "noise_covers": NOISE_COVERS if noise else "none",
        "cco_p_current_ua": (curves["p"][0] * 1e6).tolist(),
        "cco_p_frequency_mhz": (curves["p"][1] / 1e6).tolist(),
        "cco_n_current_ua": (curves["n"][0] * 1e6).tolist(),
        "cco_n_frequency_mhz": (curves["n"][1] / 1e6).tolist(),
        "cco_frequency_error_mhz": cco_curve.CCO_FREQUENCY_ERROR / 1e6,
        "cco_p_centre_ua": centres["p"] * 1e6,
        "cco_n_centre_ua": centres["n"] * 1e6,
        "cco_p_lag_ns": pair.lag * 1e9,
        "cco_n_lag_ns": pair.lag * 1e9,
        "cco_p_supply_mhz_per_v": cco_supply["p"] / 1e6,
        "cco_n_supply_mhz_per_v": cco_supply["n"] / 1e6,
        "cco_p_noise_hz_per_rthz": ring_noise["p"],
        "cco_n_noise_hz_per_rthz": ring_noise["n"],
        "half_tail_up_ua": tail_up * 1e6,
        "half_tail_dn_ua": tail_dn * 1e6,
        **pulsed,
        "dac_unit_ua": [value * 1e6 for value in sums.dac_units],
        "dac_noise_hz_per_rthz": dac_noise,
        "trim_bit_na": [value * 1e9 for value in sums.trim_bits],
        "input_pfd_reset_ns": input_reset * 1e9,
        "inner_pfd_reset_ns": ring_oscillator.inner_reset * 1e9,
        "clk_to_d_ns": delay * 1e9,
        "sro_centre_mhz": ring_oscillator.centre / 1e6,
        "sro_up_mhz": ring_oscillator.up / 1e6,
        "sro_dn_mhz": ring_oscillator.dn / 1e6,
        "sro_pulsed_centre_mhz": ring_oscillator.pulsed_centre / 1e6,
        "sro_pulsed_up_gain_mhz": ring_oscillator.gain_up / 1e6,
        "sro_pulsed_dn_gain_mhz": ring_oscillator.gain_dn / 1e6,
        "sro_pulse_rate_mhz": rate / 1e6,
        "sro_lag_ns": ring_oscillator.lag * 1e9,
        "sro_supply_mhz_per_v": ring_oscillator.supply / 1e6,
    }

    mid = [p[:4] for p in cco_curve.CCO_PLATEAUS].index(cco_curve.MID_SETTING)
    for ring, _ in cco_curve.RINGS:
        report[f"cco_{ring}_own_lag_ns"] = lag(pair.steps[ring]) * 1e9
        report[f"cco_{ring}_sum_mid_v"] = runs[ring].voltages[mid]
        report[f"cco_{ring}_zero_input_mhz"] = float(np.interp(zero[ring], *curves[ring])) / 1e6
        report[f"cco_{ring}_gain_mhz_per_ua"] = gains[ring] / 1e12
        report[f"cco_{ring}_node_ua_per_v"] = sums.node_slopes[ring] * 1e6
        for name, change in (("low", -SUPPLY_STEP), ("high", SUPPLY_STEP)):
            report[f"cco_{ring}_zero_input_vdda_{name}_mhz"] = (
                np.interp(zero[ring], *curves[ring]) + cco_supply[ring] * change) / 1e6
        top = int(np.argmax(runs[ring].frequencies()))
        report[f"cco_{ring}_sum_top_v"] = runs[ring].voltages[top]
    report["k1_mhz"] = float(np.mean(list(gains.values()))) * unit / 1e6
    if noise:
        report["noise_source_pa_per_rthz"] = sums.densities["source"] * 1e12
        report["noise_dac_pa_per_rthz"] = sums.densities["dac"] * 1e12
        report["noise_hold_excluded_pa_per_rthz"] = sums.densities["hold"] * 1e12
        report["noise_ring_excluded_pa_per_rthz"] = sums.densities["ring"] * 1e12
        band = held.NOISE_BAND[1] - held.NOISE_BAND[0]
        report["noise_total_held_pa_per_rthz"] = sums.noise_total / math.sqrt(band) * 1e12
    for phase, (frequency, duty) in ring_oscillator.pulsed.items():
        tag = f"{'p' if phase > 0 else 'm' if phase < 0 else 'z'}{abs(phase) * 100:02.0f}"
        report[f"sro_pulsed_{tag}_mhz"] = frequency / 1e6
        report[f"sro_pulsed_{tag}_duty"] = duty
    report["sro_vdda_high_mhz"] = ring_oscillator.vdda_high / 1e6
    report["sro_sides_pct"] = ((ring_oscillator.gain_up - ring_oscillator.gain_dn)
                               / ((ring_oscillator.gain_up + ring_oscillator.gain_dn) / 2) * 100)
    for name, seconds in bench.cpu.items():
        report[f"cpu_{name}_s"] = seconds
    return figures, report


def write(path, figures):
    """Write the figures as the model's JSON, after the model's own checks."""
    loopmodel.check(figures)
    Path(path).write_text(json.dumps(figures, indent=2) + "\n")
