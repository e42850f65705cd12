#!/usr/bin/env python3
"""Flow bench: the logic through the stock flow on sky130hd, timed at its slow and fast corners."""
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
DESIGN = "tdc_logic"
CORNERS = ["slow", "fast"]
FLOW_TIMEOUT_S = 1800
TIMING_TIMEOUT_S = 300
LOG_TAIL = 20

# Slacks beyond this are OpenSTA's value for a corner with no timed path.
SLACK_LIMIT_NS = 1000.0


class BenchError(Exception):
    pass


def run(command, folder, log, timeout, env=None):
    """Run one tool in the work folder and keep its output in log."""
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=env)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish in {timeout} s; see {log}") from None
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-LOG_TAIL:])
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}\n{tail}")
    return text


def route_violations(metrics_text):
    """Detailed-route violations from the metrics that the flow wrote after routing."""
    try:
        metrics = json.loads(metrics_text)
        value = metrics["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"no detailed-route violation count in the route metrics ({error})") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"detailed-route violation count is {value!r}")
    return value


def corner_libraries(report_log):
    """The Liberty file of each corner, as the flow read them for its final report."""
    libraries = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)\s*$", report_log, re.MULTILINE):
        libraries.setdefault(corner, []).append(path)
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        raise BenchError(f"the flow read no Liberty for corner {', '.join(missing)}")
    return libraries


def worst_slack(timing_log):
    """Worst of the setup and hold slack that the timing script printed, in ns."""
    slacks = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"^{name} = (\S+)\s*$", timing_log, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"expected one line '{name} = X', found {len(values)}")
        try:
            slack = float(values[0])
        except ValueError:
            raise BenchError(f"{name} is not a number: {values[0]!r}") from None
        if not math.isfinite(slack) or abs(slack) > SLACK_LIMIT_NS:
            raise BenchError(f"{name} is {values[0]}, so the corner has no timed path")
        slacks.append(slack)
    return min(slacks)


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def measure(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         "NUM_CORES=1", "finish"], work, work / "flow.log", FLOW_TIMEOUT_S)

    results = work / "results" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    figures = {"route_violations": route_violations(read(logs / "5_2_route.json"))}

    # one corner a session
    libraries = corner_libraries(read(logs / "6_report.log"))
    for corner in CORNERS:
        if len(libraries[corner]) != 1:
            raise BenchError(f"corner {corner} has {len(libraries[corner])} Liberty files, expected one")
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise BenchError(f"the flow left no {name}")
        env = dict(os.environ, TIMING_LIBERTY=libraries[corner][0], TIMING_ODB=str(results / "6_final.odb"),
                   TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(SDC))
        log = run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING_SCRIPT)], work,
                  work / f"timing_{corner}.log", TIMING_TIMEOUT_S, env)
        figures[f"{corner}_slack_ns"] = worst_slack(log)
    return figures


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
            work.mkdir(parents=True, exist_ok=True)
            figures = measure(work)
        else:
            with tempfile.TemporaryDirectory(prefix="flow_") as work:
                figures = measure(Path(work))
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        print(f"{corner}_slack_ns = {figures[f'{corner}_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
