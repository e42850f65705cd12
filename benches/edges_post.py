#!/usr/bin/env python3
"""Recovery figures of the edges deck, from the wave file it wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc import edges, waves  # noqa: E402


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    data = waves.load(work / "waves.txt")
    result = edges.recovery(data, float(os.environ["SIGNOFF_VDDD"]))
    for name, samples in result.items():
        print(f"recovery_{name} = {samples}")
    print(f"recovery_samples = {max(result.values())}")


if __name__ == "__main__":
    main()
