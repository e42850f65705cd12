"""Quantizer CLK to D, with the feedback DAC as its load."""

import numpy as np

from tdc import loopmodel, measure, stimulus
from tdc.blocks.common import (BENCH_BIAS, EDGE, MeasureError, first_crossing, header, pin,
                               supplies)

QUANT_CYCLE = 10e-9
QUANT_FIRST = 4e-9
QUANT_RUN = 5e-9
QUANT_TOGGLE = 19e-9
QUANT_TOGGLED = (0, 1, 2, 3)
QUANT_TSTEP = 50e-12
# D after the second and third CLK edges: the preset word's five ones clear, then the
# four toggled phases set their bits
QUANT_WORDS = (0, 0b1111)


def quantizer_deck(env):
    """The quantizer at a 10 ns clock with the held ring word on PH, then four phases toggled.

    The clock runs at twice fs because CLK to D does not depend on the period, and
    half the run costs half the CPU.
    """
    saves, lets, names = stimulus.probe_lines(
        ["clk=v(clk)"] + [f"d{i}=v(d{i})" for i in range(loopmodel.PHASES)])
    width = QUANT_CYCLE / 2 - EDGE
    lines = header(env, "quantizer CLK to D")
    lines += supplies(0.0)
    lines += [f"vcks cks 0 pulse({{vddd}} 0 {QUANT_FIRST:.6e} {EDGE:.1e} {EDGE:.1e} {width:.6e} "
              f"{QUANT_CYCLE:.6e})",
              "xick cks 0 0 vddd vddd clk sky130_fd_sc_hd__inv_1", "cwclk clk 0 20f",
              f"vens ens 0 pwl(0 {{vddd}} {QUANT_RUN:.6e} {{vddd}} {QUANT_RUN + EDGE:.6e} 0)",
              "xien ens 0 0 vddd vddd en sky130_fd_sc_hd__inv_1"]
    for i in range(loopmodel.PHASES):
        held = loopmodel.HELD_WORD >> i & 1
        now, later = pin(held), pin(not held)
        if i in QUANT_TOGGLED:
            lines.append(f"vph{i} phs{i} 0 pwl(0 {now} {QUANT_TOGGLE:.6e} {now} "
                         f"{QUANT_TOGGLE + EDGE:.6e} {later})")
        else:
            lines.append(f"vph{i} phs{i} 0 {now}")
        lines.append(f"xiph{i} phs{i} 0 0 vddd vddd ph{i} sky130_fd_sc_hd__inv_1")
    bits = " ".join(f"d{i}" for i in range(loopmodel.PHASES))
    inverse = " ".join(f"db{i}" for i in range(loopmodel.PHASES))
    lines += [f"xq clk en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 {bits} {inverse} vddd 0 quantizer",
              "* the feedback DAC as its load, on bench bias diodes with the sums held",
              *BENCH_BIAS,
              "vsump sump 0 0.85", "vsumn sumn 0 0.85",
              f"xdac {bits} {inverse} sump sumn vbn vbnc 0 dac",
              "* the converter's output loads"]
    lines += [f"xld{i} d{i} 0 0 vddd vddd qd{i} sky130_fd_sc_hd__inv_1"
              for i in range(loopmodel.PHASES)]
    stop = QUANT_FIRST + len(QUANT_WORDS) * QUANT_CYCLE + 3.5e-9
    lines += [".option klu", f".save {saves}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {QUANT_TSTEP:.3g} {stop:.6e}", lets, f"wrdata quantizer.txt {names}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clk_to_d(data, vddd, words=QUANT_WORDS, first=1):
    """Mean of the rising and the falling CLK-to-D delays (s) after CLK edges first onwards.

    words are the D words expected after each of those edges; the edge before the first
    sets the word that the first one changes.
    """
    t = data.time
    level = vddd / 2
    clocks = measure.crossings(t, data["clk"], level, "rise")
    if clocks.size < first + len(words):
        raise MeasureError(f"{clocks.size} CLK edges, {first + len(words)} needed")
    delays = {"rise": [], "fall": []}
    for k, word in enumerate(words):
        edge = clocks[first + k]
        end = clocks[first + k + 1] if first + k + 1 < clocks.size else t[-1]
        before = sum(1 << i for i in range(loopmodel.PHASES)
                     if np.interp(edge - 0.1e-9, t, data[f"d{i}"]) > level)
        for i in range(loopmodel.PHASES):
            after = np.interp(end - 0.1e-9, t, data[f"d{i}"]) > level
            if after != bool(word >> i & 1):
                raise MeasureError(f"D{i} is {int(after)} after CLK edge {first + k}, "
                                   f"the word should be {word:09b}")
            if after == bool(before >> i & 1):
                continue
            edge_name = "rise" if after else "fall"
            delays[edge_name].append(first_crossing(t, data[f"d{i}"], level, edge_name, edge,
                                                    end - edge) - edge)
    if not delays["rise"] or not delays["fall"]:
        raise MeasureError("CLK to D needs both rising and falling D edges")
    return float((np.mean(delays["rise"]) + np.mean(delays["fall"])) / 2)


def run(bench):
    """CLK to D (s)."""
    return clk_to_d(bench.run("quantizer", quantizer_deck(bench.env), "quantizer.txt"),
                    bench.vddd)
