#!/usr/bin/env python3
"""Model bench: block figures on transistors at one corner and sample, then the loop model."""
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

from tdc import blockfigures, loopmodel, sim  # noqa: E402

MODEL_FIGURES = "inl,sndr,noise,pole,spur"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    env = sim.signoff_env()
    work = Path(env["SIGNOFF_DIR"])

    try:
        figures, report = blockfigures.block_figures(env)
        path = work / "figures.json"
        blockfigures.write(path, figures)
    except (blockfigures.MeasureError, loopmodel.FigureError) as error:
        sys.exit(f"model: {error}")
    spice_cpu = children_cpu()

    # block figures, in the units of the model's keys
    print(f"block_figures = {figures['source']}")
    for key, value in figures.items():
        if key in loopmodel.LABELS:
            continue
        if isinstance(value, list):
            for index, item in enumerate(value):
                show(f"{key}_{index}", item)
        else:
            show(key, value)
    for key, value in report.items():
        show(key, value)
    print("cco_noise_basis = .noise estimate")

    # the model on those figures, its noise seeded by the sample
    seed = env.get("SIGNOFF_SEED", "").strip()
    command = [sys.executable, str(ROOT / "benches" / "model_core.py"), str(path),
               "--only", MODEL_FIGURES, "--seed", seed if seed.isdigit() else "0"]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.exit(f"model: the loop model stopped: {result.stderr.strip()}")

    show("spice_cpu_s", spice_cpu)
    show("cpu_s", children_cpu() + sum(resource.getrusage(resource.RUSAGE_SELF)[:2]))


if __name__ == "__main__":
    main()
