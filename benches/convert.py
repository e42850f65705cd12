#!/usr/bin/env python3
"""Convert bench: the whole converter on transistors at one DC input."""
import argparse
import importlib.util
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tdc import ccobench, measure, sim, stimulus, waves  # noqa: E402

# Samples discarded after RUN: the bias lines settle within 0.7 mV by 85 ns after EN at
# ss_cold (bias_settle) and the loop starts in 60 ns at worst (startup row), so eight
# samples (160 ns after RUN, which follows EN by two CLK edges) leave twice the margin.
DISCARD = 8
COUNT = 128
EN_RISE = 37e-9
# RUN rises two CLK edges after EN; one more sample of margin at each end
SAMPLES = 3 + 1 + DISCARD + COUNT + 2


# the rows function and overflow read +-7.2 ns at every corner, function_tt and
# offset_agreement every input at tt; the other points serve only the model's
# agreement row
ROW_EDGE = 7.2e-9
TRIM_CODE = 16

# CI settings, which the convergence references in dev/converge.toml tighten
STEP = "200p"
RELTOL = 1e-3


def transistors_needed(corner, tin, model_built, every_point=False):
    """Whether a row other than the model's agreement reads this run.

    every_point runs it all the same, for runs outside CI such as the offset agreement at
    ss_cold (make offset-corners).
    """
    return every_point or model_built or corner == "tt" or abs(tin) >= ROW_EDGE * (1 - 1e-6)


def parse_time(text):
    text = text.strip().lower().rstrip("s")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def reference_current(env):
    """The current fed into IREF (A): 10 uA, or a corner's iref_pin (the IREF-range target)."""
    text = env.get("SIGNOFF_IREF_PIN", "").strip()
    return parse_time(text) if text else stimulus.IREF


def deck(env, tin, step=STEP, reltol=RELTOL):
    tstop = stimulus.clk_edge(SAMPLES)
    lines = [
        f"* converter at tin = {tin:.4g} s, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells' / 'tdc.spice'}",
        f".include {ROOT / 'benches' / 'common' / 'fixture.spice'}",
        stimulus.supplies(),
        stimulus.clock(),
        stimulus.start(),
        stimulus.stop_steady(tin),
        stimulus.enable(EN_RISE),
        stimulus.trim(TRIM_CODE),
        stimulus.fixture_call(reference_current(env)),
        # KLU is about 1.7 times faster than the default solver on this circuit
        ".option klu",
        f".option reltol={reltol:.3g}",
        f".tran {parse_time(step):.4g} {tstop:.6e}",
        stimulus.probe_control("waves.txt"),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def options(argv=None):
    parser = argparse.ArgumentParser(description="whole converter at one DC input")
    parser.add_argument("--step", default=os.environ.get("CONVERT_STEP", STEP),
                        help="transient step ceiling, for example 100p")
    parser.add_argument("--reltol", type=float,
                        default=float(os.environ.get("CONVERT_RELTOL", RELTOL)))
    args = parser.parse_args(argv)
    try:
        parse_time(args.step)
    except ValueError:
        parser.error(f"step ceiling {args.step} is not a time")
    if not 0 < parse_time(args.step) <= 1e-9:
        parser.error(f"step ceiling {args.step} is outside 0 to 1 ns")
    if not 0 < args.reltol <= 1e-2:
        parser.error(f"reltol {args.reltol} is outside 0 to 1e-2")
    return args


def cpu_seconds():
    spent = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in spent)


def main():
    args = options()
    env = sim.signoff_env()
    tin = parse_time(os.environ.get("SIGNOFF_TIN", ""))
    model_built = importlib.util.find_spec("tdc.model") is not None
    every_point = os.environ.get("CONVERT_EVERY_POINT", "") == "1"
    if not transistors_needed(env["SIGNOFF_CORNER"], tin, model_built, every_point):
        # A 40 CPU-minute run that no row could read; fail it plainly instead.
        sys.exit(f"convert: not run at {env['SIGNOFF_CORNER']}, tin = {tin:.4g} s: "
                 "only the model's agreement row reads this point, and the model is not built yet")
    work = Path(env["SIGNOFF_DIR"])
    path = work / "convert.sp"
    path.write_text(deck(env, tin, args.step, args.reltol))
    sim.run(path, work)

    data = waves.load(work / "waves.txt")
    figures = measure.convert_figures(data, tin, float(env["SIGNOFF_VDD"]),
                                      float(env["SIGNOFF_VDDD"]), iref=reference_current(env),
                                      discard=DISCARD, count=COUNT)
    try:
        figures.update(measure.corrected_figures(figures, tin))
    except measure.MeasureError as error:
        # the raw figures still stand, so print them without the correction
        print(f"convert: no theta1 correction, {error}", file=sys.stderr)
    for name in ("code_error_pct_fs", "code_error_corrected_pct_fs", "pfd_slips", "sro_slips",
                 "power_mw", "mean_code", "code_sum", "code_sum_corrected", "theta1_change",
                 "theta1_drift", "input_gain_mhz_per_ns", "ring_p_mhz", "ring_n_mhz",
                 "ring_fs_distance_mhz"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")

    if tin == 0:
        # The product's search trims the whole loop, while the trim bench reads the
        # CCO pair alone; the two must agree at the same code.
        pair = ccobench.Bench(env)
        offset = pair.evaluate([TRIM_CODE])[TRIM_CODE]
        reading = measure.corrected_reading(figures["mean_code"], figures["theta1_change"],
                                            pair.gain, COUNT, stimulus.TS)
        print(f"loop_reading_ps = {reading * 1e12:.6g}")
        print(f"pair_offset_ps = {offset * 1e12:.6g}")
        print(f"pair_gain_mhz_per_ns = {pair.gain / 1e15:.6g}")
        print(f"offset_agreement_ps = {abs(reading - offset) * 1e12:.6g}")

    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
