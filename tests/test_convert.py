import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "convert", Path(__file__).resolve().parents[1] / "benches" / "convert.py")
convert = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convert)


def test_row_points_always_run():
    for corner in ("tt", "ss_cold", "ff_hot"):
        for tin in (-7.2e-9, 7.2e-9):
            assert convert.transistors_needed(corner, tin, model_built=False)
    for tin in (-3.6e-9, 0.0, 3.6e-9):
        assert convert.transistors_needed("tt", tin, model_built=False)


def test_model_only_points_wait_for_the_model():
    for corner in ("ss_cold", "ff_hot"):
        for tin in (-3.6e-9, 0.0, 3.6e-9):
            assert not convert.transistors_needed(corner, tin, model_built=False)
            assert convert.transistors_needed(corner, tin, model_built=True)


def test_parse_time():
    assert convert.parse_time("-7.2n") == pytest.approx(-7.2e-9)
    assert convert.parse_time("3.6n") == pytest.approx(3.6e-9)
    assert convert.parse_time("0") == 0.0
    with pytest.raises(ValueError):
        convert.parse_time("fast")
