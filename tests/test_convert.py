import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "convert", Path(__file__).resolve().parents[1] / "benches" / "convert.py")
convert = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convert)


def test_parse_time():
    assert convert.parse_time("-7.2n") == pytest.approx(-7.2e-9)
    assert convert.parse_time("3.6n") == pytest.approx(3.6e-9)
    assert convert.parse_time("0") == 0.0
    with pytest.raises(ValueError):
        convert.parse_time("fast")


ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def test_ci_settings_by_default(monkeypatch):
    monkeypatch.delenv("CONVERT_STEP", raising=False)
    monkeypatch.delenv("CONVERT_RELTOL", raising=False)
    args = convert.options([])

    text = convert.deck(ENV, 3.6e-9, args.step, args.reltol)

    assert ".option reltol=0.001\n" in text
    assert "\n.tran 2e-10 2.845" in text


def test_reference_settings(monkeypatch):
    monkeypatch.setenv("CONVERT_RELTOL", "1e-4")
    args = convert.options(["--step", "100p"])

    text = convert.deck(ENV, 3.6e-9, args.step, args.reltol)

    assert ".option reltol=0.0001\n" in text
    assert "\n.tran 1e-10 2.845" in text
    assert convert.options(["--step", "50p", "--reltol", "1e-5"]).reltol == 1e-5


@pytest.mark.parametrize("argv", [
    ["--step", "2n"], ["--step", "0"], ["--step", "fast"], ["--reltol", "0"],
    ["--reltol", "0.1"], ["--reltol", "tight"], ["--steps", "100p"],
])
def test_bad_settings(argv):
    with pytest.raises((SystemExit, ValueError)):
        convert.options(argv)


def test_cpu_seconds_count_children():
    import subprocess
    import sys

    before = convert.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)

    assert convert.cpu_seconds() > before


def test_reference_current_of_a_corner():
    assert convert.reference_current({}) == pytest.approx(10e-6)
    assert convert.reference_current({"SIGNOFF_IREF_PIN": ""}) == pytest.approx(10e-6)
    assert convert.reference_current({"SIGNOFF_IREF_PIN": "9e-06"}) == pytest.approx(9e-6)
    assert convert.reference_current({"SIGNOFF_IREF_PIN": "11u"}) == pytest.approx(11e-6)
    with pytest.raises(ValueError):
        convert.reference_current({"SIGNOFF_IREF_PIN": "ten"})


def test_reference_current_in_the_deck():
    assert " iref_pin=" not in convert.deck(ENV, 0.0)
    assert "ovl fixture iref_pin=1.1e-05\n" in convert.deck(dict(ENV, SIGNOFF_IREF_PIN="11u"), 0.0)
    low = convert.deck(dict(ENV, SIGNOFF_IREF_PIN="9u"), 0.0)
    assert "ovl fixture iref_pin=9e-06\n" in low
    with pytest.raises(ValueError):
        convert.deck(dict(ENV, SIGNOFF_IREF_PIN="-9u"), 0.0)
