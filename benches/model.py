#!/usr/bin/env python3
"""Model bench: block figures on transistors at one corner and sample, then the loop model."""
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

# numpy's BLAS would take every core for the fits; the bench gets one
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS", "NUMBA_NUM_THREADS"):
    os.environ[variable] = "1"

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from tdc import blockfigures, loopmodel, sim  # noqa: E402
from tdc.blocks import cco_curve  # noqa: E402
from tdc.blocks.common import Bench, lag  # noqa: E402
from tdc.measure import MeasureError  # noqa: E402

MODEL_FIGURES = "inl,sndr,noise,pole,spur"
# draws of the ring curves within their read error, for the spread of INL and SNDR
SPREAD_DRAWS = 20


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def show(name, value):
    print(f"{name} = {value:.6g}")


def curve_convergence(env):
    """The plateau decks at the CI timing and at the reference, point by point."""
    bench = Bench(env)
    try:
        ci = cco_curve.run(bench, cco_curve.CCO_TIMING, "cco")
        reference = cco_curve.run(bench, cco_curve.REFERENCE_TIMING, "cco_reference")
        errors = cco_curve.read_errors(ci.runs, reference.runs)
    except MeasureError as error:
        sys.exit(f"curve: {error}")

    for ring, _ in cco_curve.RINGS:
        for k, (value, difference) in enumerate(zip(ci.runs[ring].frequencies(), errors[ring])):
            show(f"cco_{ring}_{k}_mhz", value / 1e6)
            show(f"cco_{ring}_{k}_error_khz", difference / 1e3)
        show(f"cco_{ring}_lag_ns", lag(ci.steps[ring]) * 1e9)
        show(f"cco_{ring}_reference_lag_ns", lag(reference.steps[ring]) * 1e9)
    worst = max(float(np.max(np.abs(values))) for values in errors.values())
    show("cco_error_max_khz", worst / 1e3)
    show("cco_frequency_error_mhz", cco_curve.CCO_FREQUENCY_ERROR / 1e6)
    show("cco_lag_ns", ci.lag * 1e9)
    show("cco_reference_lag_ns", reference.lag * 1e9)
    for prefix in ("cco", "cco_reference"):
        show(f"cpu_{prefix}_s", sum(seconds for name, seconds in bench.cpu.items()
                                    if name == prefix or name.startswith(f"{prefix}_trim")))
    if worst > cco_curve.CCO_FREQUENCY_ERROR:
        sys.exit(f"curve: a point reads {worst / 1e3:.3g} kHz from the reference, beyond the "
                 f"stated {cco_curve.CCO_FREQUENCY_ERROR / 1e3:.3g} kHz")


def main():
    parser = argparse.ArgumentParser(description="model bench")
    parser.add_argument("--curve", action="store_true",
                        help="read the ring curves at the CI timing and at the reference instead")
    args = parser.parse_args()
    env = sim.signoff_env()
    if args.curve:
        curve_convergence(env)
        return
    work = Path(env["SIGNOFF_DIR"])

    try:
        figures, report = blockfigures.block_figures(env)
        path = work / "figures.json"
        blockfigures.write(path, figures)
    except (MeasureError, loopmodel.FigureError) as error:
        sys.exit(f"model: {error}")
    spice_cpu = children_cpu()

    # block figures, in the units of the model's keys
    print(f"block_figures = {figures['source']}")
    for key, value in figures.items():
        if isinstance(value, str):
            continue
        if isinstance(value, list):
            for index, item in enumerate(value):
                show(f"{key}_{index}", item)
        else:
            show(key, value)
    for key, value in report.items():
        show(key, value)
    print(f"noise_covers = {figures['noise_covers']}")

    # the model on those figures, its noise seeded by the sample
    seed = env.get("SIGNOFF_SEED", "").strip()
    command = [sys.executable, str(ROOT / "benches" / "model_core.py"), str(path),
               "--only", MODEL_FIGURES, "--seed", seed if seed.isdigit() else "0",
               "--spread", str(SPREAD_DRAWS)]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.exit(f"model: the loop model stopped: {result.stderr.strip()}")

    show("spice_cpu_s", spice_cpu)
    show("cpu_s", children_cpu() + sum(resource.getrusage(resource.RUSAGE_SELF)[:2]))


if __name__ == "__main__":
    main()
