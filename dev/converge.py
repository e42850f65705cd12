#!/usr/bin/env python3
"""Convergence of the convert bench against tighter simulator settings."""
import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "dev/converge.toml"
OUT = Path("build/converge")

POINTS = [("tt", "-3.6n"), ("tt", "3.6n"), ("ss_cold", "-7.2n"), ("ss_cold", "7.2n")]
CI_BENCH = "convert"
CI_SETTINGS = {"step": "200p", "reltol": "1e-3"}
AGREE_COUNTS = 1
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
NEEDED = ("code_sum", "code_error_pct_fs", "theta1_change", "cpu_s")


class ConvergeError(ValueError):
    pass


# Settings of each bench

def settings(command):
    """Step ceiling and reltol that a convert command line asks for."""
    words = shlex.split(command)
    found = dict(CI_SETTINGS)
    for key in found:
        flag = f"--{key}"
        if flag in words:
            position = words.index(flag)
            if position + 1 >= len(words):
                raise ConvergeError(f"{flag} has no value in '{command}'")
            found[key] = words[position + 1]
    return found


def benches(config=ROOT / CONFIG):
    """Bench names in order, CI settings first, then the references."""
    with open(config, "rb") as stream:
        entries = tomllib.load(stream).get("bench", [])
    found = {entry["name"]: settings(entry["command"]) for entry in entries
             if entry.get("command", "").startswith("python3 benches/convert.py")}
    if CI_BENCH not in found:
        raise ConvergeError(f"{config} has no bench named {CI_BENCH}")
    references = sorted((name for name in found if name != CI_BENCH),
                        key=lambda name: int(name.rsplit("ref", 1)[1]))
    if not references:
        raise ConvergeError(f"{config} lists no reference bench")
    return {name: found[name] for name in [CI_BENCH] + references}


# Reading the runs

def parse_figures(text):
    """Figures that one convert run printed, as a dict of floats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ConvergeError(f"'{line.strip()}' is not a number") from None
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise ConvergeError("no " + ", ".join(missing) + " in the run's output")
    broken = [name for name in NEEDED if not math.isfinite(figures[name])]
    if broken:
        raise ConvergeError(", ".join(broken) + " not finite in the run's output")
    if figures["code_sum"] != round(figures["code_sum"]):
        raise ConvergeError(f"code sum {figures['code_sum']} is not a whole number")
    return figures


def run_folder(bench, corner, tin, out=OUT):
    return out / f"{bench}_{corner}_{tin}"


def read_run(bench, corner, tin, out=OUT):
    """The run's figures, or the reason why there are none."""
    logs = sorted(run_folder(bench, corner, tin, out).glob(f"spec/{bench}/*/command.log"))
    if not logs:
        return None, "not run"
    try:
        return parse_figures(logs[-1].read_text(errors="replace")), ""
    except ConvergeError as error:
        return None, str(error)


def settled(sums, counts=AGREE_COUNTS):
    """Whether the last two references agree within counts."""
    return len(sums) >= 2 and abs(sums[-1] - sums[-2]) <= counts


# Table

def number(value, form):
    return "" if value is None else format(value, form)


def table(points, names, out=OUT):
    lines = ["| Corner | tin | Bench | Step | reltol | Code sum | Corrected sum "
             "| Error (% FS) | Corrected (% FS) | θ1 change (cycle) | CPU (min) |",
             "|---" * 11 + "|"]
    notes = []
    for corner, tin in points:
        sums = {}
        for bench, setting in names.items():
            figures, reason = read_run(bench, corner, tin, out)
            if figures is None:
                if reason != "not run":
                    lines.append(f"| {corner} | {tin} | {bench} | {setting['step']} "
                                 f"| {setting['reltol']} | {reason} | | | | | |")
                continue
            sums[bench] = int(figures["code_sum"])
            lines.append("| " + " | ".join([
                corner, tin, bench, setting["step"], setting["reltol"], str(sums[bench]),
                number(figures.get("code_sum_corrected"), ".1f"),
                number(figures["code_error_pct_fs"], ".3f"),
                number(figures.get("code_error_corrected_pct_fs"), ".3f"),
                number(figures["theta1_change"], ".3f"),
                number(figures["cpu_s"] / 60, ".1f")]) + " |")
        notes.append(verdict(corner, tin, sums))
    return "\n".join(lines + [""] + notes) + "\n"


def verdict(corner, tin, sums):
    references = [value for name, value in sums.items() if name != CI_BENCH]
    where = f"{corner}, tin = {tin}"
    if not sums:
        return f"At {where} no run has finished."
    if not settled(references):
        return f"At {where} the references have not settled within {AGREE_COUNTS} count."
    if CI_BENCH not in sums:
        return f"At {where} the references have settled, and the CI settings were not run."
    return (f"At {where} the references agree within {AGREE_COUNTS} count, and the CI settings "
            f"are {sums[CI_BENCH] - references[-1]:+d} counts from the last reference.")


# Running

def command(bench, corner, tin, out=OUT, signoff="signoff"):
    return shlex.split(signoff) + ["sim", CONFIG, bench, "--corner", corner, "--at", f"tin={tin}",
            "--out", str(run_folder(bench, corner, tin, out))]


def simulate(bench, corner, tin, out=OUT, signoff="signoff"):
    """One run, unless an earlier one left its figures; its figures or None."""
    figures, _ = read_run(bench, corner, tin, ROOT / out)
    if figures is None:
        line = command(bench, corner, tin, out, signoff)
        print(shlex.join(line), flush=True)
        subprocess.run(line, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        figures, reason = read_run(bench, corner, tin, ROOT / out)
        if figures is None:
            print(f"{bench} at {corner}, tin = {tin}: {reason}", file=sys.stderr)
    return figures


def converge(points, names, jobs, out=OUT, signoff="signoff"):
    """The CI settings and the first two references of every point side by side, then
    further references, one at a time, where the last two have not settled."""
    order = list(names)
    first = order[:3]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # the longest runs first
        runs = {(point, bench): pool.submit(simulate, bench, *point, out, signoff)
                for bench in reversed(first) for point in points}
        results = {key: run.result() for key, run in runs.items()}

    def more(point):
        sums = [results[(point, bench)]["code_sum"] for bench in first[1:]
                if results[(point, bench)] is not None]
        if len(sums) < len(first) - 1:
            return
        for bench in order[3:]:
            if settled(sums):
                return
            figures = simulate(bench, *point, out, signoff)
            if figures is None:
                return
            sums.append(figures["code_sum"])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(more, points))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("--jobs", type=int, default=4, help="runs at once")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    names = benches()

    if args.action == "run":
        converge(POINTS, names, args.jobs, OUT, args.signoff)

    OUT.mkdir(parents=True, exist_ok=True)
    text = table(POINTS, names, ROOT / OUT)
    (ROOT / OUT / "table.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
