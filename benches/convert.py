#!/usr/bin/env python3
"""Convert bench: the whole converter on transistors at one DC input."""
import argparse
import os
import resource
import sys
from pathlib import Path

# numpy's BLAS would take every core for the block fits; the bench gets one
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS", "NUMBA_NUM_THREADS"):
    os.environ[variable] = "1"

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tdc import blockfigures, ccobench, deckcache, loopmodel, measure, sim, stimulus, waves  # noqa: E402

# Samples discarded after RUN: the bias lines settle within 0.7 mV by 85 ns after EN at
# ss_cold (bias_settle) and the loop starts in 60 ns at worst (startup row), so eight
# samples (160 ns after RUN, which follows EN by two CLK edges) leave twice the margin.
DISCARD = 8
COUNT = 128
EN_RISE = 37e-9
# RUN rises two CLK edges after EN; one more sample of margin at each end
SAMPLES = 3 + 1 + DISCARD + COUNT + 2


TRIM_CODE = 16

# CI settings, which the convergence references in dev/converge.toml tighten
STEP = "200p"
RELTOL = 1e-3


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


class Blocks:
    """The CCO pair's zero-input reading and the model's block figures at this corner.

    Neither depends on the input, so the five inputs of a corner share their decks
    (tdc.deckcache). The run that finds no other run of its corner at work reads them
    before its converter run; the others read them after it, when they are kept.
    """

    def __init__(self, env, work):
        self.env = env
        self.work = work
        self.pair = None
        self.offset = None
        self.path = None
        self.error = None

    def read(self):
        if self.pair is not None or self.error is not None:
            return
        # The product's search trims the whole loop, while the trim bench reads the CCO
        # pair alone, so at zero input the two must agree at the same code. The pair's
        # pulsed runs also give the model its half-tails.
        self.pair = ccobench.Bench(self.env, slopes=True)
        self.offset = self.pair.evaluate([TRIM_CODE])[TRIM_CODE]
        try:
            figures, _ = blockfigures.block_figures(self.env, noise=False, pair_bench=self.pair)
            self.path = self.work / "figures.json"
            blockfigures.write(self.path, figures)
        except (measure.MeasureError, loopmodel.FigureError) as error:
            self.error = error


def model_point(blocks, tin):
    """The model's mean code at tin over the bench's window, on this corner's block figures."""
    if blocks.error is not None:
        raise blocks.error
    return loopmodel.convert(loopmodel.load(blocks.path), tin, start=stimulus.START_DELAY,
                             discard=DISCARD, count=COUNT, trim_code=TRIM_CODE)


def cpu_seconds():
    spent = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in spent)


def main():
    args = options()
    env = sim.signoff_env()
    tin = parse_time(os.environ.get("SIGNOFF_TIN", ""))
    work = Path(env["SIGNOFF_DIR"])
    blocks = Blocks(env, work)
    first = deckcache.claim(f"convert-{deckcache.corner_label(env)}")
    if first is not None:
        with first:
            blocks.read()
    path = work / "convert.sp"
    path.write_text(deck(env, tin, args.step, args.reltol))
    sim.run(path, work)
    blocks.read()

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

    pair, offset = blocks.pair, blocks.offset
    if tin == 0:
        reading = measure.corrected_reading(figures["mean_code"], figures["theta1_change"],
                                            pair.gain, COUNT, stimulus.TS)
        print(f"loop_reading_ps = {reading * 1e12:.6g}")
        print(f"pair_offset_ps = {offset * 1e12:.6g}")
        print(f"pair_gain_mhz_per_ns = {pair.gain / 1e15:.6g}")
        print(f"offset_agreement_ps = {abs(reading - offset) * 1e12:.6g}")

    # the loop model at the same corner, sample and input
    try:
        point = model_point(blocks, tin)
    except (measure.MeasureError, loopmodel.FigureError) as error:
        sys.exit(f"convert: no model point, {error}")
    print(f"model_mean_code = {point['mean_code']:.6g}")
    print(f"model_pfd_slips = {point['pfd_slips']}")
    print(f"model_sro_slips = {point['sro_slips']}")
    print("model_error_basis = model on transistor block figures against the transistors")
    print(f"model_error_pct_fs = "
          f"{measure.code_distance_pct_fs(point['mean_code'], figures['mean_code']):.6g}")

    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
