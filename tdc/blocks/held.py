"""CCO pair held with EN low: the currents into SUMP and SUMN, their change with VDDA, and
their noise."""

import math
import re
from typing import NamedTuple

import numpy as np

from tdc import ccobench, loopmodel
from tdc.blocks.common import (NORTON, ROOT, SUPPLY_STEP, MeasureError, device_path, header,
                               subckt_calls, supplies)
from tdc.blocks.cco_curve import (CCO_PLATEAUS, GROUP_SOURCE, Plateau, fixture_sources)

NOISE_BAND = (1e3, 500e3)
TAIL_NETS = {"up": "tca", "dn": "tcb"}
# The held deck reads each node's current at VDDA -+ SUPPLY_STEP with 16 and with 18 uA
# of sinks (both rings about their zero-input current), and the ring's gain turns that
# into MHz/V. A pair of 200 ps transients read the slope with 0.3 MHz/V of timestep
# error, and this agrees with a 50 ps pair within 0.6% at tt.
SUPPLY_GROUPS = ("A", "AC")


# Netlist

def centre_cascodes(calls):
    """The centre cascodes onto SUMP and onto SUMN: PMOS with VBCC on the gate."""
    sides = {"sump": [], "sumn": []}
    for call in calls:
        if "pfet" not in call.model or len(call.nets) != 4 or call.nets[1] != "vbcc":
            continue
        for node, found in sides.items():
            if node in (call.nets[0], call.nets[2]):
                found.append(call)
    if not sides["sump"] or len(sides["sump"]) != len(sides["sumn"]):
        raise MeasureError(f"centre cascodes: {len(sides['sump'])} onto SUMP and "
                           f"{len(sides['sumn'])} onto SUMN")
    return sides["sump"], sides["sumn"]


def dac_cascodes(text):
    """(cell call, cascode call) of each DAC cell, D0 first."""
    cascodes = [c for c in subckt_calls(text, "dac_cell")
                if len(c.nets) == 4 and c.nets[1] == "vbnc"]
    if len(cascodes) != 1:
        raise MeasureError(f"dac_cell has {len(cascodes)} devices with VBNC on the gate, "
                           "1 expected")
    cells = {}
    for call in subckt_calls(text, "dac"):
        if call.model == "dac_cell":
            match = re.fullmatch(r"d(\d+)", call.nets[0])
            if not match:
                raise MeasureError(f"DAC cell {call.name} is driven by {call.nets[0]}, not a D bit")
            cells[int(match.group(1))] = call
    if sorted(cells) != list(range(loopmodel.PHASES)):
        raise MeasureError(f"DAC cells for bits {sorted(cells)}, 0 to 8 expected")
    return [(cells[bit], cascodes[0]) for bit in range(loopmodel.PHASES)]


# The hold loads draw the centre current while EN is low and are off while the rings
# run, and a held ring's own devices carry no current, so neither belongs in the estimate.
HOLD_NETS = {"xrp_h2", "xrn_h2", "xrp_enb", "xrn_enb"}
RING_NET = re.compile(r"xr[pn]_(n\d+|e1|ra|rb)$")


def noise_classes(pair_calls, pair_prefix="xf.xcco", dac_prefix="xf.xdac"):
    """A function from a device path to its noise group: hold, ring, dac or source."""
    pair = {}
    for call in pair_calls:
        nets = set(call.nets)
        if nets & HOLD_NETS:
            group = "hold"
        elif any(RING_NET.match(net) for net in nets):
            group = "ring"
        else:
            group = "source"
        pair[device_path(pair_prefix, call)] = group

    def group(path):
        if path.startswith(f"m.{dac_prefix}."):
            return "dac"
        return pair.get(path, "source")
    return group



def switch_calls(calls, net):
    """The steering switches that join net to SUMP or SUMN."""
    found = [c for c in calls if len(c.nets) == 4 and net in (c.nets[0], c.nets[2])
             and {"sump", "sumn"} & {c.nets[0], c.nets[2]}]
    if len(found) < 2:
        raise MeasureError(f"{len(found)} switches join {net} to SUMP or SUMN, "
                           "at least 2 expected")
    return found


def held_voltages(runs, plateaus=CCO_PLATEAUS, groups=SUPPLY_GROUPS):
    """Mean (SUMP, SUMN) voltages (V) keyed by DAC groups on SUMP, each from the first
    plateau with those groups at the reset code and with no input."""
    found = {}
    for k, plateau in enumerate(plateaus):
        idle = plateau.trim == loopmodel.RESET_TRIM and not plateau.up and not plateau.dn
        if idle and plateau.groups in groups and plateau.groups not in found:
            found[plateau.groups] = (runs["p"].voltages[k], runs["n"].voltages[k])
    missing = [g for g in groups if g not in found]
    if missing:
        raise MeasureError(f"no plateau holds DAC groups {missing} on SUMP at the reset code")
    return found


def held_deck(env, sums, probes, noise=True):
    """The pair with EN low and SUMP and SUMN held at sums[groups] (V) for each setting.

    At the first setting of SUPPLY_GROUPS it prints the drain current of each device
    path in probes. Each setting then gives its held currents at VDDA - SUPPLY_STEP and
    + SUPPLY_STEP, marked hold_setting 0, 1, ... in that order. Last, unless noise is
    false, .noise runs at the first setting on the held current into SUMP less that
    into SUMN, 1 V an ampere.
    """
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env["SIGNOFF_VDDD"])
    first = SUPPLY_GROUPS[0]

    def setting(groups, vdda, norton):
        lines = [f"alter v{source} dc = {0.0 if g in groups else vddd:.6g}"
                 for g, source in GROUP_SOURCE.items()]
        return lines + [f"alter vholdp dc = {sums[groups][0]:.6g}",
                        f"alter vholdn dc = {sums[groups][1]:.6g}",
                        f"alter vdda dc = {vdda:.6g}", f"alter inorton dc = {norton:.6g}"]

    lines = header(env, "CCO-pair held currents and noise")
    lines += [f".include {ROOT / 'benches' / 'common' / 'cco_fixture.spice'}"]
    lines += supplies(0.0)
    lines += fixture_sources([Plateau(loopmodel.RESET_TRIM, False, False, first, 0.0, 0.0)], [0.0])
    lines.append("ven en_src 0 {vddd}")
    lines.append(ccobench.FIXTURE_CALL)
    lines += ["inorton vdda xf.iref 0",
              f"vholdp xf.sump 0 dc {sums[first][0]:.6g} ac 1",
              f"vholdn xf.sumn 0 dc {sums[first][1]:.6g}",
              "hsensep noise_out noise_mid vholdp 1", "hsensen noise_mid 0 vholdn -1"]
    control = ["set numdgt=12", "op"] + [f"print @{path}[id]" for path in probes]
    index = 0
    for groups in SUPPLY_GROUPS:
        for sign in (-1, 1):
            control += setting(groups, vdd + sign * SUPPLY_STEP, sign * SUPPLY_STEP / NORTON)
            control += ["op", f"echo hold_setting {index}",
                        "print " + " ".join(ccobench.HOLD_PROBES)]
            index += 1
    if noise:
        # .noise needs the sparse solver (KLU breaks it); the summary count of 1 has it
        # print each device's integrated noise, in the plot that it leaves current
        control += setting(first, vdd, 0.0)
        control += [f"noise v(noise_out) vholdp dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
                    "print all"]
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_currents(log, paths):
    """Drain current (A, magnitude) of each device path printed by a held deck."""
    found = {}
    for line in log.splitlines():
        match = re.search(r"@(\S+)\[id\]\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    currents = {}
    for path in paths:
        if path not in found:
            raise MeasureError(f"no drain current printed for {path}")
        try:
            value = float(found[path])
        except ValueError as error:
            raise MeasureError(f"drain current of {path} is {found[path]!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"drain current of {path} is {value}")
        currents[path] = abs(value)
    return currents


def node_supply(held, settings=len(SUPPLY_GROUPS), step=SUPPLY_STEP):
    """Change (A/V) of the current into SUMP and into SUMN with VDDA, each the mean over the
    settings, from held (SUMP, SUMN) currents in low, high order for each setting.

    A held current that leaves the pair into its source is current the running ring takes.
    """
    if len(held) != 2 * settings:
        raise MeasureError(f"{len(held)} held readings, {2 * settings} expected")
    slopes = []
    for side in range(2):
        changes = [(held[2 * k + 1][side] - held[2 * k][side]) / (2 * step)
                   for k in range(settings)]
        if not all(math.isfinite(change) for change in changes):
            raise MeasureError("a held current with VDDA is not finite")
        slopes.append(float(np.mean(changes)))
    return tuple(slopes)


def summed(currents, paths, name):
    """Sum (A) of the drain currents of paths, which must be positive."""
    total = float(sum(currents[path] for path in paths))
    if not total > 0:
        raise MeasureError(f"{name} carries no current")
    return total


def noise_contributions(log):
    """(total, {device path: value}) of the integrated output noise that a held deck printed."""
    total = None
    devices = {}
    for line in log.splitlines():
        line = line.strip()
        match = re.fullmatch(r"onoise_total\s*=\s*(\S+)", line)
        if match:
            total = match.group(1)
            continue
        match = re.fullmatch(r"onoise_total\.(m\.[\w.]+\.msky130_\w+)\s*=\s*(\S+)", line)
        if match:
            devices[match.group(1).lower()] = match.group(2)
    if total is None or not devices:
        raise MeasureError("no integrated noise in the log")
    try:
        total = float(total)
        devices = {path: float(value) for path, value in devices.items()}
    except ValueError as error:
        raise MeasureError(f"integrated noise is not a number: {error}") from error
    values = [total, *devices.values()]
    if not all(math.isfinite(v) and v >= 0 for v in values):
        raise MeasureError("integrated noise holds a value that is negative or not finite")
    return total, devices


def noise_densities(devices, group_of, band=NOISE_BAND):
    """White-equivalent density (A/rtHz) of each group over the band, from rms contributions."""
    power = {"hold": 0.0, "ring": 0.0, "dac": 0.0, "source": 0.0}
    for path, value in devices.items():
        group = group_of(path)
        if group not in power:
            raise MeasureError(f"device {path} falls in no noise group ({group!r})")
        power[group] += value ** 2
    width = band[1] - band[0]
    if not width > 0:
        raise MeasureError(f"noise band {band} is empty")
    return {group: math.sqrt(value / width) for group, value in power.items()}


# Run

class Held(NamedTuple):
    centres: dict
    tail_up: float
    tail_dn: float
    trim_bits: list
    dac_units: list
    node_slopes: dict
    noise_total: float
    densities: dict


def run(bench, runs, noise=True):
    """Held currents of every source that feeds the sums, their change with VDDA, and
    unless noise is false their noise, at the SUM voltages of the plateau runs."""
    pair_calls = subckt_calls(bench.netlist, "cco_pair")
    pair_paths = {}
    for ring, calls in zip("pn", centre_cascodes(pair_calls)):
        pair_paths[f"centre {ring}"] = [device_path("xf.xcco", c) for c in calls]
    for side, net in TAIL_NETS.items():
        pair_paths[f"tail {side}"] = [device_path("xf.xcco", c)
                                      for c in switch_calls(pair_calls, net)]
    for b in range(loopmodel.TRIM_BITS):
        pair_paths[f"trim {b}"] = [device_path("xf.xcco", c)
                                   for c in switch_calls(pair_calls, f"tb{b}")]
    dac_paths = [device_path(f"xf.xdac.{cell.name}", cascode)
                 for cell, cascode in dac_cascodes(bench.netlist)]

    probes = [path for paths in pair_paths.values() for path in paths] + dac_paths
    log = bench.run("held", held_deck(bench.env, held_voltages(runs), probes, noise))
    drains = device_currents(log, probes)
    centres = {ring: summed(drains, pair_paths[f"centre {ring}"], f"centre source {ring}")
               for ring in "pn"}
    tail_up, tail_dn = (summed(drains, pair_paths[f"tail {side}"], f"{side} half-tail")
                        for side in TAIL_NETS)
    trim_bits = [summed(drains, pair_paths[f"trim {b}"], f"trim bit {b}")
                 for b in range(loopmodel.TRIM_BITS)]
    dac_units = [summed(drains, [path], f"DAC cell {bit}") for bit, path in enumerate(dac_paths)]
    held = ccobench.hold_currents(log, 2 * len(SUPPLY_GROUPS))
    node_slopes = dict(zip("pn", node_supply(held)))

    total, densities = None, None
    if noise:
        total, devices = noise_contributions(log)
        densities = noise_densities(devices, noise_classes(pair_calls))
    return Held(centres, tail_up, tail_dn, trim_bits, dac_units, node_slopes, total, densities)
