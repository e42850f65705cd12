#!/usr/bin/env python3
"""Logic bench: the trim engine's self-checking bench and reset test in Icarus."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ["rtl/code_register.sv", "rtl/trim_engine.sv", "rtl/tdc_logic.sv"]
MODEL = "rtl/bench/converter_model.sv"
TIMEOUT_S = 300
LOG_TAIL = 20

# figure, top module, bench file
RUNS = [("failures", "trim_bench", "rtl/bench/trim_bench.sv"),
        ("unknown_outputs", "reset_bench", "rtl/bench/reset_bench.sv")]


class BenchError(Exception):
    pass


def count(text, name):
    """Return the one count that a bench printed as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (.*?)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def run(command, folder, log):
    """Run one tool in the work folder, keep its output in log and return its stdout."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish in {TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-LOG_TAIL:])
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}\n{tail}")
    return result.stdout


def simulate(folder, top, sources):
    """Compile one bench with the design and return what the simulation printed."""
    folder = Path(folder)
    image = folder / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top,
                       "-o", str(image)] + [str(source) for source in sources]
    run(compile_command, folder, folder / f"{top}.compile.log")
    return run(["vvp", "-n", str(image)], folder, folder / f"{top}.log")


def measure(folder):
    figures = {}
    for name, top, bench in RUNS:
        # The bench goes first so that its timescale also covers the design.
        sources = [ROOT / path for path in [MODEL, bench] + DESIGN]
        figures[name] = count(simulate(folder, top, sources), name)
    return figures


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"]) / "logic"
            folder.mkdir(parents=True, exist_ok=True)
            figures = measure(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as folder:
                figures = measure(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
