#!/usr/bin/env python3
"""Recovery and stress figures of the edges deck, from the wave file it wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc import edges, waves  # noqa: E402


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    data = waves.load(work / "waves.txt")
    record = edges.samples(data, float(os.environ["SIGNOFF_VDDD"]))

    recovery = edges.recovery(record)
    for name, samples in recovery.items():
        print(f"recovery_{name} = {samples}")
    print(f"recovery_samples = {max(recovery.values())}")
    brownout = edges.recovery(record, edges.BROWNOUT_EVENT)["brownout"]
    print(f"brownout_recovery_samples = {brownout}")

    for name, counts in edges.stress(record).items():
        print(f"{name}_ovl_samples = {counts['ovl']}")
        print(f"{name}_outside_samples = {counts['outside']}")
        print(f"{name}_pfd_duty = {counts['duty']:.3f}")

    whole = edges.restarts(record)
    print(f"ovl_samples = {whole['ovl']}")
    print(f"slip_restarts = {whole['restarts']}")


if __name__ == "__main__":
    main()
