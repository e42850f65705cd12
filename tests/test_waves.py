from pathlib import Path

import numpy as np
import pytest

from tdc.waves import WaveError, Waves, load

CASES = Path(__file__).parent / "cases"


def test_good_file():
    waves = load(CASES / "good.txt")

    assert waves.names == ("time", "v(clk)", "run", "ivdda")
    assert waves.time == pytest.approx([0, 1e-9, 2e-9, 2e-9, 3e-9], abs=1e-21)
    assert waves["run"] == pytest.approx([0, 0, 1.8, 1.8, 1.8])
    assert waves["IVDDA"] == pytest.approx([-1e-4, -1.2e-4, -1.4e-4, -1.4e-4, -1.6e-4])


def test_node_found_without_v():
    waves = load(CASES / "good.txt")

    assert waves["clk"] == pytest.approx([0, 1.8, 1.8, 1.8, 0])
    assert waves["v(clk)"] is not None
    assert "clk" in waves and "ckp" not in waves


def test_unknown_name():
    waves = load(CASES / "good.txt")

    with pytest.raises(WaveError, match="ckp"):
        waves["ckp"]


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("no_time.txt", "time"),
    ("no_header.txt", "time"),
    ("text_entry.txt", "line 3"),
    ("ragged.txt", "line 3"),
    ("nan.txt", "non-finite"),
    ("one_row.txt", "1 rows"),
    ("backwards.txt", "backwards at row 2"),
    ("repeated_name.txt", "repeated"),
])
def test_bad_file(case, message):
    with pytest.raises(WaveError, match=message):
        load(CASES / case)


def test_wave_error_is_value_error():
    assert issubclass(WaveError, ValueError)


def test_waves_from_arrays():
    waves = Waves(["Time", "A"], np.array([[0.0, 1.0], [1.0, 2.0]]))

    assert waves["a"] == pytest.approx([1, 2])
    with pytest.raises(WaveError):
        Waves(["time", "a"], np.array([[0.0, 1.0, 2.0], [1.0, 2.0, 3.0]]))
