#!/usr/bin/env python3
"""Loop model's figures from a JSON file of block figures at one corner."""
import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from tdc import loopmodel  # noqa: E402

FIGURES = ("inl", "sndr", "noise", "pole", "spur", "mean")
DC_INPUTS = (-7.2, 0.0, 7.2)
NOISE_KEYS = ("the cco_p, cco_n and dac noise densities only, a .noise estimate of the centre "
              "sources and DAC cells that may leave out the rings' own devices")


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
    parser.add_argument("--spread", type=int, default=0,
                        help="INL and SNDR again on this many draws of the ring curves")
    parser.add_argument("--spread-seed", type=int, default=1, help="seed of the curve draws")
    args = parser.parse_args(argv)
    args.only = [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = sorted(set(args.only) - set(FIGURES))
    if unknown or not args.only:
        parser.error(f"unknown figures {', '.join(unknown) or '(none given)'}")
    if args.spread < 0:
        parser.error(f"--spread {args.spread} is negative")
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
    for ring in ("cco_p", "cco_n"):
        curve = loopmodel.ring_curve(figures, ring)
        show(f"{ring}_curve_degree", curve.degree)
        show(f"{ring}_curve_residual_mhz", curve.residual / 1e6)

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
            print(f"noise_basis = {figures['noise_covers'] or NOISE_KEYS}")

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

    if args.spread:
        inl, sndr = timed("spread", lambda: spread(figures, args))
        show("spread_count", args.spread)
        show("spread_error_mhz", figures["cco_frequency_error"] / 1e6)
        show("inl_spread_min_pct_fs", min(inl))
        show("inl_spread_max_pct_fs", max(inl))
        show("sndr_spread_min_db", min(sndr))
        show("sndr_spread_max_db", max(sndr))


def spread(figures, args):
    """INL and SNDR with both rings' points drawn within their read error, one draw a run."""
    generator = np.random.default_rng(args.spread_seed)
    inl, sndr = [], []
    for draw in range(args.spread):
        drawn = loopmodel.drawn_curves(figures, generator)
        try:
            inl.append(loopmodel.inl_pct_fs(drawn, trim_code=args.trim, seed=args.seed))
            sine = loopmodel.sine_figures(drawn, trim_code=args.trim, seed=args.seed)
            sndr.append(sine["sndr_db"])
        except loopmodel.FigureError as error:
            sys.exit(f"model_core: curve draw {draw}: {error}")
    return inl, sndr


if __name__ == "__main__":
    main()
