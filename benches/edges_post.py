#!/usr/bin/env python3
"""Recovery and stress figures of the edges or overload deck, from the wave file it wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc import edges, waves  # noqa: E402


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in edges.TIMELINES:
        sys.exit(f"usage: edges_post.py {{{','.join(edges.TIMELINES)}}}")
    timeline = edges.TIMELINES[sys.argv[1]]
    work = Path(os.environ["SIGNOFF_DIR"])
    data = waves.load(work / "waves.txt")
    record = edges.samples(data, float(os.environ["SIGNOFF_VDDD"]), timeline)

    recovery = edges.recovery(record, timeline)
    for name, samples in recovery.items():
        print(f"recovery_{name} = {samples}")
    print(f"recovery_samples = {max(recovery.values())}")
    for name, samples in edges.recovery(record, timeline, timeline.brownout_event()).items():
        print(f"{name}_recovery_samples = {samples}")

    for name, counts in edges.stress(record, timeline).items():
        print(f"{name}_ovl_samples = {counts['ovl']}")
        print(f"{name}_outside_samples = {counts['outside']}")
        print(f"{name}_pfd_duty = {counts['duty']:.3f}")

    whole = edges.restarts(record, timeline)
    print(f"ovl_samples = {whole['ovl']}")
    print(f"slip_restarts = {whole['restarts']}")


if __name__ == "__main__":
    main()
