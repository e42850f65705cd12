"""Input PFD reset, loaded by a held CCO pair."""

import numpy as np

from tdc import stimulus
from tdc.blocks.common import BENCH_BIAS, EDGE, MeasureError, header, pulse_widths, supplies

PFD_TSTEP = 50e-12
# START leads STOP, then STOP leads START, each by 2 ns
PFD_EVENTS = ((3e-9, 5e-9), (15e-9, 13e-9))
PFD_CLEAR = 1e-9


def pfd_deck(env):
    """The input PFD loaded by a CCO pair, held, on bench bias diodes."""
    saves, lets, names = stimulus.probe_lines(["up=v(up_in)", "dn=v(dn_in)"])
    lines = header(env, "input PFD reset")
    lines += supplies(0.0)
    for name, column in (("vstart", 0), ("vstop", 1)):
        points = ["0 {vddd}"]
        for event in PFD_EVENTS:
            rise = event[column]
            points += [f"{rise:.6e} {{vddd}}", f"{rise + EDGE:.6e} 0", f"{rise + 4e-9:.6e} 0",
                       f"{rise + 4e-9 + EDGE:.6e} {{vddd}}"]
        lines.append(f"{name} {name[1:]}s 0 pwl({' '.join(points)})")
    # The operating point can leave either flop set, so CLR clears both before the
    # first event, as the control block's clear does at every CLK edge.
    lines += ["xistart starts 0 0 vddd vddd start sky130_fd_sc_hd__inv_1",
              "xistop stops 0 0 vddd vddd stop sky130_fd_sc_hd__inv_1",
              f"vclr clrs 0 pwl(0 0 {PFD_CLEAR:.6e} 0 {PFD_CLEAR + EDGE:.6e} {{vddd}})",
              "xiclr clrs 0 0 vddd vddd clr sky130_fd_sc_hd__inv_1",
              "xpfd start stop clr up_in dn_in vddd 0 pfd",
              "cwup up_in 0 8f", "cwdn dn_in 0 8f",
              "* the CCO pair as the load",
              *BENCH_BIAS,
              "xcco 0 up_in dn_in 0 0 0 0 vddd sump sumn ckp ckn vdda vdda vbn vbnc vdda vddd 0 "
              "cco_pair"]
    stop = max(max(event) for event in PFD_EVENTS) + 7e-9
    lines += [".option klu", f".save {saves}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {PFD_TSTEP:.3g} {stop:.6e}", lets, f"wrdata pfd.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_reset(data, vddd, events=PFD_EVENTS):
    """Mean reset width (s): the pulse of the output whose edge came second, in each event."""
    widths = []
    for start_at, stop_at in events:
        late = "dn" if stop_at > start_at else "up"
        early = "up" if late == "dn" else "dn"
        second = max(start_at, stop_at)
        found = pulse_widths(data.time, data[late], vddd / 2, second, second + 5e-9)
        if found.size != 1:
            raise MeasureError(f"{found.size} {late.upper()} pulses after the edge at "
                               f"{second * 1e9:.3g} ns, 1 expected")
        wide = pulse_widths(data.time, data[early], vddd / 2, min(start_at, stop_at), second + 5e-9)
        if wide.size != 1 or not wide[0] > found[0]:
            raise MeasureError(f"{early.upper()} is not the wider pulse of the event at "
                               f"{second * 1e9:.3g} ns")
        widths.append(found[0])
    return float(np.mean(widths))


def run(bench):
    """Reset width (s) of the input PFD."""
    return pfd_reset(bench.run("pfd", pfd_deck(bench.env), "pfd.txt"), bench.vddd)
