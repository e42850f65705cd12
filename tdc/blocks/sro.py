"""SRO on the bias block, driven through the inner PFD by stand-ins for CKP and CKN."""

from typing import NamedTuple

import numpy as np

from tdc import ccobench, loopmodel, stimulus
from tdc.blocks.common import (EDGE, NORTON, SUPPLY_STEP, MeasureError, edge_trains,
                               first_crossing, fit_frequency, header, lag, pulse_widths,
                               step_excess, supplies, supply_slope)


class SroSchedule(NamedTuple):
    rate: float
    ckp: tuple
    ckn: tuple
    centre: tuple
    up: tuple
    dn: tuple
    pulsed: tuple
    up_at: float
    reset_at: float
    dn_at: float
    stop: float


SRO_EN = 10e-9
# (phase, delay in cycles) of each pulsed segment. The SRO's response to a pulse depends
# on where in its own cycle the pulse lands, and over a few pulses that point hardly
# moves (0.02 cycle a pulse), so one window read the UP gain anywhere from 19.7 to
# 20.7 MHz at tt as the segments moved by a quarter cycle. Each sign is read twice, half
# a cycle apart, and averaged, which keeps both gains within 1% of their mean over where
# the pulses land.
PULSE_SEGMENTS = ((0.0, 0.0), (0.1, 0.0), (0.1, 0.5), (-0.1, 0.0), (-0.1, 0.5))
PULSE_CYCLES = 3
# cycles from a phase change to its window, which ends a quarter cycle before the next
PULSE_SETTLE = 1.75
SRO_TSTEP = 100e-12
SRO_PROBES = ["up=v(up)", "dn=v(dn)"] + [f"ph{i}=v(ph{i})" for i in range(loopmodel.PHASES)]


def sro_schedule(rate):
    """Stand-in CKP and CKN edges, (rise, high time), and the windows read from them.

    The SRO runs at its held centre, with UP held, with DN held, then with CKP leading
    CKN by the phase of each of PULSE_SEGMENTS at the loop's ring frequency (rate). A
    phase of 0.1 gives UP2 pulses of about 1.5 ns plus the reset, within the 0.5 to
    3.5 ns that the loop's first integrator spans over +-7.2 ns.
    """
    if not 20e6 < rate < 200e6:
        raise MeasureError(f"pulse rate {rate / 1e6:.4g} MHz is outside 20 to 200 MHz")
    cycle = 1 / rate
    half = cycle / 2 - EDGE
    up_at, reset_at = 62e-9, 109e-9
    # CKN rises to reset UP, then again to set DN once the PFD has let go of its reset
    dn_at = reset_at + 3.5e-9
    # DN held runs near 33 MHz at ff_hot and needs 1.6 periods for a frequency
    pulsed_from = dn_at + 72e-9
    ckp = [(up_at, half)]
    ckn = [(reset_at, 1.2e-9), (dn_at, half)]
    start = pulsed_from
    pulsed = []
    for phase, delay in PULSE_SEGMENTS:
        start += delay * cycle
        for k in range(PULSE_CYCLES + 2):
            edge = start + k * cycle
            ckp.append((edge + max(0.0, -phase) * cycle, half))
            ckn.append((edge + max(0.0, phase) * cycle, half))
        window = start + PULSE_SETTLE * cycle
        pulsed.append((phase, window, window + PULSE_CYCLES * cycle))
        start += (PULSE_SETTLE + PULSE_CYCLES + 0.25) * cycle
    return SroSchedule(rate, tuple(ckp), tuple(ckn), (35e-9, up_at), (up_at + 20e-9, reset_at),
                       (dn_at + 20e-9, pulsed_from), tuple(pulsed), up_at, reset_at, dn_at, start)


def stand_in(name, node, edges):
    """Inverted PWL source of a stand-in clock whose pin rises at each (time, high time)."""
    points = ["0 {vddd}"]
    for rise, high in edges:
        points += [f"{rise:.6e} {{vddd}}", f"{rise + EDGE:.6e} 0", f"{rise + EDGE + high:.6e} 0",
                   f"{rise + 2 * EDGE + high:.6e} {{vddd}}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def sro_deck(env, schedule, supply=0.0, stop=None):
    """SRO on the bias block, driven through the inner PFD by stand-ins for CKP and CKN."""
    saves, lets, names = stimulus.probe_lines(SRO_PROBES)
    stop = schedule.stop if stop is None else stop
    lines = header(env, "SRO through the inner PFD")
    lines += supplies(supply)
    lines += ["* reference current, exactly 10 uA at the pin through a 1 Mohm source",
              "iref vdda iref 10u", "riref vdda irefr 1meg", "ciref irefr iref 1u"]
    if supply:
        lines.append(f"inorton vdda iref {supply / NORTON:.6g}")
    lines += ["xbias iref vbp vbpc vbn vbnc vdda 0 bias",
              "* CKP and CKN as the pair's restorers drive them, with their wire",
              stand_in("vckp", "ckps", schedule.ckp), stand_in("vckn", "ckns", schedule.ckn),
              "xickp ckps 0 0 vddd vddd ckp sky130_fd_sc_hd__inv_1",
              "xickn ckns 0 0 vddd vddd ckn sky130_fd_sc_hd__inv_1",
              "cwckp ckp 0 8f", "cwckn ckn 0 8f",
              "* RUN, and the PFD clear let go just before it",
              f"ven ens 0 pwl(0 {{vddd}} {SRO_EN:.6e} {{vddd}} {SRO_EN + EDGE:.6e} 0)",
              "xien ens 0 0 vddd vddd en sky130_fd_sc_hd__inv_1",
              f"vclr clrs 0 pwl(0 0 {SRO_EN - 2e-9:.6e} 0 {SRO_EN - 2e-9 + EDGE:.6e} {{vddd}})",
              "xiclr clrs 0 0 vddd vddd clr sky130_fd_sc_hd__inv_1",
              "xpfd ckp ckn clr up dn vddd 0 pfd",
              "* slip-detector inputs and wire, as in the converter",
              "xlup up 0 0 0 vddd vddd lup sky130_fd_sc_hd__or2_1",
              "xldn dn 0 0 0 vddd vddd ldn sky130_fd_sc_hd__or2_1",
              "cwup up 0 8f", "cwdn dn 0 8f",
              "xsro en up dn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vbp vbpc vbn vbnc vdda vddd 0 sro",
              "* quantizer inputs: one kit-inverter input each, above a flop's D pin, and wire"]
    for i in range(loopmodel.PHASES):
        lines += [f"xlph{i} ph{i} 0 0 vddd vddd qph{i} sky130_fd_sc_hd__inv_1",
                  f"cwph{i} ph{i} 0 3f"]
    lines += [".option klu", f".save {saves}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {SRO_TSTEP:.3g} {stop:.6e}", lets, f"wrdata sro.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sro_trains(data, vddd):
    return edge_trains(data.time, [data[f"ph{i}"] for i in range(loopmodel.PHASES)], vddd / 2)


def sro_held(data, schedule, vddd):
    """Held centre, UP and DN frequencies (Hz) and the lag (s) of the steps between them."""
    trains = sro_trains(data, vddd)
    centre = fit_frequency(trains, *schedule.centre)
    up = fit_frequency(trains, *schedule.up)
    dn = fit_frequency(trains, *schedule.dn)
    t = data.time
    up_rise = first_crossing(t, data["up"], vddd / 2, "rise", schedule.up_at)
    up_fall = first_crossing(t, data["up"], vddd / 2, "fall", schedule.reset_at)
    dn_rise = first_crossing(t, data["dn"], vddd / 2, "rise", schedule.dn_at)
    steps = [step_excess(centre, up, up_rise, up_rise, centre.frequency),
             step_excess(up, dn, up_fall, dn_rise, centre.frequency)]
    return centre.frequency, up.frequency, dn.frequency, lag(steps)


def sro_pulsed(data, schedule, vddd):
    """{phase: (frequency, UP-alone duty)} of the pulsed windows, each the mean over the
    windows of that phase, and the PFD's reset (s) from the zero-phase windows."""
    trains = sro_trains(data, vddd)
    readings = {}
    resets = []
    for phase, start, end in schedule.pulsed:
        fit = fit_frequency(trains, start, end, ripple=schedule.rate)
        window = (start, end)
        duty = (ccobench.window_mean(data, "up", window)
                - ccobench.window_mean(data, "dn", window)) / vddd
        readings.setdefault(phase, []).append((fit.frequency, duty))
        if phase == 0:
            resets += [pulse_widths(data.time, data[name], vddd / 2, start, end)
                       for name in ("up", "dn")]
    resets = np.concatenate(resets) if resets else np.array([])
    if resets.size < 2:
        raise MeasureError("no PFD reset pulses in the zero-phase window")
    results = {phase: tuple(np.mean(values, axis=0)) for phase, values in readings.items()}
    return results, float(np.mean(resets))


def pulsed_gains(results):
    """(centre, UP gain, DN gain) in Hz from {phase: (frequency, duty)} at 0 and +-phase.

    Each gain is the frequency change over the UP-alone or DN-alone duty, the
    frequency that UP2 or DN2 alone adds or takes while it is high.
    """
    if 0 not in results or not any(p > 0 for p in results) or not any(p < 0 for p in results):
        raise MeasureError(f"pulsed phases {sorted(results)} lack zero or a sign")
    centre = results[0][0]
    lead = max(p for p in results if p > 0)
    lag_phase = min(p for p in results if p < 0)
    (f_up, duty_up), (f_dn, duty_dn) = results[lead], results[lag_phase]
    if not duty_up > 0 or not duty_dn < 0:
        raise MeasureError(f"UP2 duty {duty_up:.4g} and DN2 duty {duty_dn:.4g} "
                           "have the wrong signs")
    gain_up = (f_up - centre) / duty_up
    gain_dn = (f_dn - centre) / duty_dn
    if not gain_up > 0 or not gain_dn > 0:
        raise MeasureError(f"SRO gains {gain_up / 1e6:.4g} (UP) and {gain_dn / 1e6:.4g} MHz (DN) "
                           "are not both positive")
    return centre, gain_up, gain_dn


# Run

class Sro(NamedTuple):
    centre: float
    up: float
    dn: float
    lag: float
    pulsed: dict
    pulsed_centre: float
    gain_up: float
    gain_dn: float
    inner_reset: float
    vdda_high: float
    supply: float


def run(bench, rate):
    """The SRO held, pulsed at the rings' rate, and held again at VDDA + SUPPLY_STEP."""
    vddd = bench.vddd
    schedule = sro_schedule(rate)
    data = bench.run("sro", sro_deck(bench.env, schedule), "sro.txt")
    centre, up, dn, held_lag = sro_held(data, schedule, vddd)
    pulsed, inner_reset = sro_pulsed(data, schedule, vddd)
    pulsed_centre, gain_up, gain_dn = pulsed_gains(pulsed)
    # The main run's held centre comes before any clock edge, so a run that stops there
    # at VDDA + SUPPLY_STEP differs from it in the supply alone.
    moved = bench.run("sro_vdda_high",
                      sro_deck(bench.env, schedule, SUPPLY_STEP, schedule.centre[1]), "sro.txt")
    high = fit_frequency(sro_trains(moved, vddd), *schedule.centre).frequency
    return Sro(centre, up, dn, held_lag, pulsed, pulsed_centre, gain_up, gain_dn, inner_reset,
               high, supply_slope(centre, high, SUPPLY_STEP))
