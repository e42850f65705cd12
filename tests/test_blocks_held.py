import math
from pathlib import Path

import numpy as np
import pytest

from tdc.blocks import cco_curve, common, held
from tdc.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "block_netlist.spice").read_text()
ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "/h/header.spice",
       "SIGNOFF_NETLIST": "/h/cells.spice", "SIGNOFF_VDDD": "1.8", "SIGNOFF_VDD": "1.8"}


# Netlist

def test_centre_cascodes_on_each_node_either_way_round():
    onto_p, onto_n = held.centre_cascodes(common.subckt_calls(NETLIST, "cco_pair"))

    assert [c.name for c in onto_p] == ["x2", "x3"]
    assert [c.name for c in onto_n] == ["x4", "x5"]


def test_unequal_centre_cascodes_fail():
    calls = [c for c in common.subckt_calls(NETLIST, "cco_pair") if c.name != "x5"]

    with pytest.raises(MeasureError, match="2 onto SUMP and 1 onto SUMN"):
        held.centre_cascodes(calls)


def test_dac_cascodes_in_bit_order():
    cells = held.dac_cascodes(NETLIST)

    assert [cell.name for cell, _ in cells] == [f"xc{bit}" for bit in range(9)]
    assert all(cascode.name == "xmc" for _, cascode in cells)


def test_dac_with_a_missing_bit_fails():
    text = NETLIST.replace("XC4 D4 DB4", "XC4 D9 DB4")

    with pytest.raises(MeasureError, match="DAC cells for bits"):
        held.dac_cascodes(text)


def test_dac_cell_with_two_cascodes_fails():
    text = NETLIST.replace("XMS S VBN VSS", "XMS S VBNC VSS")

    with pytest.raises(MeasureError, match="2 devices with VBNC"):
        held.dac_cascodes(text)


def test_switches_of_a_trim_bit_and_a_tail():
    calls = common.subckt_calls(NETLIST, "cco_pair")

    assert [c.name for c in held.switch_calls(calls, "tb4")] == ["x0", "x1"]
    assert [c.name for c in held.switch_calls(calls, "tcb")] == ["x9", "x10"]
    with pytest.raises(MeasureError, match="1 switches join tsa"):
        held.switch_calls(calls + [common.Call("x99", ("sump", "g", "tsa", "vss"), "m")], "tsa")


def test_noise_groups():
    group = held.noise_classes(common.subckt_calls(NETLIST, "cco_pair"))

    assert group("m.xf.xcco.x12.msky130_fd_pr__nfet_01v8_lvt") == "hold"
    assert group("m.xf.xcco.x13.msky130_fd_pr__nfet_01v8") == "hold"
    assert group("m.xf.xcco.x14.msky130_fd_pr__pfet_01v8_lvt") == "ring"
    assert group("m.xf.xcco.x15.msky130_fd_pr__nfet_01v8_lvt") == "ring"
    assert group("m.xf.xcco.x2.msky130_fd_pr__pfet_01v8_lvt") == "source"
    assert group("m.xf.xdac.xc3.xms.msky130_fd_pr__nfet_01v8") == "dac"
    assert group("m.xf.xbias.xmnr0.msky130_fd_pr__nfet_01v8") == "source"



HELD = (CASES / "block_held.log").read_text()
GARBLED = (CASES / "block_held_garbled.log").read_text()


def test_device_currents_known_answers():
    paths = ["m.xf.xcco.x2.msky130_fd_pr__pfet_01v8_lvt",
             "m.xf.xcco.x3.msky130_fd_pr__pfet_01v8_lvt",
             "m.xf.xdac.xc8.xmc.msky130_fd_pr__nfet_01v8"]
    currents = held.device_currents(HELD, paths)

    assert currents[paths[1]] == pytest.approx(28e-6)
    assert held.summed(currents, paths[:2], "centre") == pytest.approx(56e-6)
    assert currents[paths[2]] == pytest.approx(1.99e-6)


def test_device_currents_missing_or_garbled_fail():
    with pytest.raises(MeasureError, match="no drain current printed"):
        held.device_currents(HELD, ["m.xf.xdac.xc5.xmc.msky130_fd_pr__nfet_01v8"])
    with pytest.raises(MeasureError, match="is nan"):
        held.device_currents(GARBLED, ["m.xf.xdac.xc8.xmc.msky130_fd_pr__nfet_01v8"])
    with pytest.raises(MeasureError, match="carries no current"):
        held.summed({"a": 0.0}, ["a"], "trim bit 0")


def test_noise_contributions_read_devices_only():
    total, devices = held.noise_contributions(HELD)

    assert total == pytest.approx(1e-8)
    assert devices["m.xf.xcco.x12.msky130_fd_pr__nfet_01v8_lvt"] == pytest.approx(8e-9)
    assert len(devices) == 5


def test_noise_densities_leave_out_the_hold_load():
    _, devices = held.noise_contributions(HELD)
    group = held.noise_classes(common.subckt_calls(NETLIST, "cco_pair"))
    densities = held.noise_densities(devices, group, band=(1e3, 101e3))

    assert densities["source"] == pytest.approx(3e-9 / math.sqrt(1e5))
    assert densities["dac"] == pytest.approx(4e-9 / math.sqrt(1e5))
    assert densities["hold"] == pytest.approx(8e-9 / math.sqrt(1e5))
    assert densities["ring"] == pytest.approx(1e-12 / math.sqrt(1e5))


def test_noise_garbled_or_missing_fails():
    with pytest.raises(MeasureError, match="not a number"):
        held.noise_contributions(GARBLED)
    with pytest.raises(MeasureError, match="no integrated noise"):
        held.noise_contributions(HELD.replace("onoise_total =", "onoise_sum ="))
    with pytest.raises(MeasureError, match="negative"):
        held.noise_contributions(HELD.replace("= 3.000000000000e-09", "= -3.0e-09"))
    with pytest.raises(MeasureError, match="no noise group"):
        held.noise_densities({"m.a.mb": 1e-9}, lambda path: "restorer")


SUMS = {"A": (0.84, 0.83), "AC": (0.835, 0.839)}


def test_held_deck_prints_each_probe_and_runs_noise_without_klu():
    deck = held.held_deck(ENV, SUMS, ["m.a.x1.mb", "m.a.x2.mb"])

    assert "print @m.a.x1.mb[id]" in deck and "print @m.a.x2.mb[id]" in deck
    assert "vholdp xf.sump 0 dc 0.84 ac 1" in deck
    assert "klu" not in deck
    order = [deck.index(text) for text in ("print @m.a.x2.mb[id]", "hold_setting 0", "noise v(")]
    assert order == sorted(order)


def test_held_deck_without_noise_keeps_every_hold_setting():
    deck = held.held_deck(ENV, SUMS, ["m.a.x1.mb"], noise=False)

    assert "noise v(" not in deck and "print all" not in deck
    assert all(f"echo hold_setting {k}" in deck for k in range(4))


def test_held_deck_moves_vdda_with_the_norton_current():
    lines = held.held_deck(ENV, SUMS, []).splitlines()
    marks = [lines.index(f"echo hold_setting {k}") for k in range(4)]
    before = [lines[:mark] for mark in marks]

    def last(lines, name):
        return [line for line in lines if line.startswith(f"alter {name} dc")][-1].split()[-1]

    assert [last(b, "vdda") for b in before] == ["1.78", "1.82", "1.78", "1.82"]
    assert [last(b, "inorton") for b in before] == ["-2e-08", "2e-08", "-2e-08", "2e-08"]
    assert [last(b, "vpc") for b in before] == ["1.8", "1.8", "0", "0"]
    assert [last(b, "vholdn") for b in before] == ["0.83", "0.83", "0.839", "0.839"]
    # back at the first setting and the nominal supply for .noise
    after = lines[marks[-1]:]
    assert (last(after, "vdda"), last(after, "inorton"), last(after, "vpc")) == ("1.8", "0", "1.8")


def test_held_voltages_take_the_reset_code_plateaus():
    fit = common.Fit(65e6, 0.0, np.zeros(18), 0.0)
    count = len(cco_curve.CCO_PLATEAUS)
    runs = {ring: cco_curve.RingRun([fit] * count,
                                    [0.80 + 0.01 * k + (0.001 if ring == "n" else 0)
                                     for k in range(count)]) for ring in "pn"}

    found = held.held_voltages(runs)
    first = {p.groups: k for k, p in reversed(list(enumerate(cco_curve.CCO_PLATEAUS)))
             if p.trim == 16 and not p.up and not p.dn}

    assert found["A"] == pytest.approx((0.80 + 0.01 * first["A"], 0.801 + 0.01 * first["A"]))
    assert found["AC"] == pytest.approx((0.80 + 0.01 * first["AC"], 0.801 + 0.01 * first["AC"]))
    assert first["A"] != first["AC"]
    with pytest.raises(MeasureError, match="groups \\['B'\\]"):
        held.held_voltages(runs, groups=("A", "B"))


@pytest.mark.parametrize("sign", [1, -1])
def test_node_supply_known_answer_either_sign(sign):
    readings = [(1e-6, 2e-6), (1e-6 + sign * 0.16e-6, 2e-6 + sign * 0.2e-6),
                (3e-6, 4e-6), (3e-6 + sign * 0.16e-6, 4e-6 + sign * 0.12e-6)]

    p, n = held.node_supply(readings)

    assert p == pytest.approx(sign * 4e-6)
    assert n == pytest.approx(sign * 4e-6)


def test_node_supply_needs_every_reading():
    with pytest.raises(MeasureError, match="3 held readings, 4 expected"):
        held.node_supply([(1e-6, 2e-6)] * 3)
    with pytest.raises(MeasureError, match="not finite"):
        held.node_supply([(1e-6, 2e-6), (float("nan"), 2e-6), (1e-6, 2e-6), (1e-6, 2e-6)])


# SRO
