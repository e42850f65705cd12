"""Core-minutes of the runs that signoff left in its output folders.

Each run leaves NAME.log.cmd when it starts and NAME.log, written to the end,
so the span between the two is the run's wall time. Every simulator run is
single-threaded and signoff starts no more runs than there are cores, so the
spans add up to the CPU that the runs took, within the machine's load.
"""
import sys
from collections import defaultdict
from pathlib import Path


class TableError(ValueError):
    pass


def group_of(relative):
    """The bench of a run under spec/, else the first folder (cells, faults)."""
    parts = relative.parts
    if "spec" in parts[:-1]:
        index = parts.index("spec")
        if index + 2 < len(parts):
            return parts[index + 1]
    if len(parts) < 2:
        raise TableError(f"run {relative} lies at the top of the output folder")
    return parts[0]


def run_spans(folder):
    """(group, seconds) for every finished run below folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"no output folder {folder}")
    spans = []
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise TableError(f"{command} has no log beside it")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise TableError(f"{log} is older than its command")
        spans.append((group_of(command.relative_to(folder)), seconds))
    if not spans:
        raise TableError(f"no runs in {folder}")
    return spans


def table(spans):
    """{group: (runs, seconds)}, largest first."""
    runs = defaultdict(int)
    seconds = defaultdict(float)
    for group, span in spans:
        runs[group] += 1
        seconds[group] += span
    order = sorted(seconds, key=lambda g: (-seconds[g], g))
    return {g: (runs[g], seconds[g]) for g in order}


def report(folder):
    rows = table(run_spans(folder))
    lines = [f"{'runs':>6} {'core-min':>9}  {Path(folder).name}"]
    for group, (count, seconds) in rows.items():
        lines.append(f"{count:6d} {seconds / 60:9.1f}  {group}")
    total = sum(s for _, s in rows.values())
    lines.append(f"{sum(c for c, _ in rows.values()):6d} {total / 60:9.1f}  total")
    return "\n".join(lines)


# a convert run that stops before simulating ends within seconds
SIMULATES = 60.0


def convert_ratio(spans, bench="convert"):
    """(convert runs, their mean seconds, every run's seconds, the ratio of the two sums).

    CI's cost is counted in convert runs, because machines of one kind differ by two
    times in speed and the ratio holds across them.
    """
    converts = [seconds for group, seconds in spans if group == bench and seconds >= SIMULATES]
    if not converts:
        raise TableError(f"no {bench} run that simulates")
    mean = sum(converts) / len(converts)
    total = sum(seconds for _, seconds in spans)
    return len(converts), mean, total, total / mean


def ratio_line(folders):
    spans = [span for folder in folders for span in run_spans(folder)]
    count, mean, total, ratio = convert_ratio(spans)
    return (f"ci core-minutes: {total / 60:.1f} in all, {count} convert runs of "
            f"{mean / 60:.1f} on average, ratio {ratio:.1f} convert runs")


if __name__ == "__main__":
    try:
        print("\n\n".join(report(folder) for folder in sys.argv[1:]))
        print(ratio_line(sys.argv[1:]))
    except TableError as error:
        sys.exit(f"cputable: {error}")
