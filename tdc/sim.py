"""Running ngspice on a deck that a bench script wrote."""
import os
import re
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

FATAL = re.compile(r"(^|\s)(error|aborted|timestep too small|singular matrix|"
                   r"no such vector|simulation interrupted)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def run(deck, workdir, kept=False):
    """Run ngspice in batch mode; raise SimulationError on any failure.

    With kept set, a deck that another run already simulated on the same circuit is not
    simulated again: its files are placed in workdir (tdc.deckcache).
    """
    if kept:
        from tdc import deckcache
        return deckcache.run(deck, workdir, lambda: _simulate(deck, workdir), SPICEINIT)[0]
    return _simulate(deck, workdir)


def _simulate(deck, workdir):
    workdir = Path(workdir)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    log = workdir / (Path(deck).stem + ".log")
    # no time-out here: signoff holds each bench to its own minutes
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(proc.stdout)
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited {proc.returncode} on {deck}, see {log}")
    for line in proc.stdout.splitlines():
        if FATAL.search(line) and "warning" not in line.lower():
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}, see {log}")
    return proc.stdout


def signoff_env():
    """The corner and paths that signoff hands a command bench."""
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD",
            "SIGNOFF_CORNER"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff, missing " + ", ".join(missing))
    env = {name: os.environ[name] for name in need}
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    # a corner of the IREF-range target sets the reference current
    env["SIGNOFF_IREF_PIN"] = os.environ.get("SIGNOFF_IREF_PIN", "")
    return env
