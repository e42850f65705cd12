#!/usr/bin/env python3
"""Loop model's figures from a JSON file of block figures at one corner."""
import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tdc import loopmodel  # noqa: E402

FIGURES = ("inl", "sndr", "noise", "pole", "spur", "mean")
DC_INPUTS = (-7.2, 0.0, 7.2)


def options(argv=None):
    parser = argparse.ArgumentParser(description="loop model on one set of block figures")
    parser.add_argument("figures", help="JSON file of block figures, units in the key names")
    parser.add_argument("--only", default=",".join(FIGURES),
                        help=f"figures to compute, from {', '.join(FIGURES)}")
    parser.add_argument("--tin", type=float, action="append",
                        help="DC input of a mean code (ns), repeatable; -7.2, 0 and 7.2 if none")
    parser.add_argument("--start", type=float, default=10.0, help="START after CLK (ns)")
    parser.add_argument("--restart", type=int,
                        help="drop EN this many samples after RUN and count after the restart")
    parser.add_argument("--trim", type=int, default=loopmodel.RESET_TRIM, help="trim code")
    parser.add_argument("--seed", type=int, default=0, help="seed of the frequency noise")
    args = parser.parse_args(argv)
    args.only = [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = sorted(set(args.only) - set(FIGURES))
    if unknown or not args.only:
        parser.error(f"unknown figures {', '.join(unknown) or '(none given)'}")
    if not 8 <= args.start <= 12:
        parser.error(f"START at {args.start} ns is outside 8 to 12 ns")
    for tin in args.tin or ():
        if not -8 <= tin <= 8 or not 0 < args.start + tin < 20:
            parser.error(f"tin {tin} ns puts STOP outside its sample")
    return args


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def timed(name, work):
    begin = time.process_time()
    result = work()
    show(f"{name}_cpu_s", round(time.process_time() - begin, 2))
    return result


def main(argv=None):
    args = options(argv)
    try:
        figures = loopmodel.load(args.figures)
        loopmodel.loop_parameters(figures, args.trim)
    except loopmodel.FigureError as error:
        sys.exit(f"model_core: {error}")

    print("figures_from = model")
    print(f"block_figures = {figures['corner'] or 'no corner'}, {figures['source'] or 'no source'}")
    timed("compile", lambda: loopmodel.convert(figures, 0.0, count=1, trim_code=args.trim))

    if "inl" in args.only:
        show("inl_pct_fs", timed("inl", lambda: loopmodel.inl_pct_fs(
            figures, trim_code=args.trim, seed=args.seed)))

    if "sndr" in args.only or "noise" in args.only:
        sine = timed("sine", lambda: loopmodel.sine_figures(
            figures, trim_code=args.trim, seed=args.seed))
        if "sndr" in args.only:
            show("sndr_db", sine["sndr_db"])
        if "noise" in args.only:
            show("noise_ps", sine["noise_ps"])
            print("noise_basis = .noise estimate")

    if "pole" in args.only:
        show("loop_gain", loopmodel.loop_gain(figures, args.trim))
        show("loop_delay_ns", loopmodel.loop_delay(figures) * 1e9)
        show("pole_radius", timed("pole", lambda: loopmodel.pole_radius(figures, args.trim)))
        response = timed("pole_simulated", lambda: loopmodel.loop_response(
            figures, trim_code=args.trim))
        show("pole_radius_simulated", loopmodel.response_radius(response))

    if "spur" in args.only:
        show("ripple_spur_dbfs", timed("spur", lambda: loopmodel.ripple_spur_dbfs(
            figures, trim_code=args.trim, seed=args.seed)))

    if "mean" in args.only:
        for tin in args.tin or DC_INPUTS:
            point = timed(f"mean_at_{tin:g}ns", lambda: loopmodel.convert(
                figures, tin * 1e-9, start=args.start * 1e-9, trim_code=args.trim,
                seed=args.seed, restart_after=args.restart))
            for name in ("mean_code", "code_error_pct_fs", "code_sigma", "pfd_slips",
                         "sro_slips", "advance_min", "advance_max"):
                show(f"{name}_at_{tin:g}ns", point[name])


if __name__ == "__main__":
    main()
