import json
from pathlib import Path

import pytest

from tdc import blockfigures as bf
from tdc import loopmodel

CASES = Path(__file__).resolve().parent / "cases"


# Figures file

def test_written_figures_load_in_the_model(tmp_path):
    figures = json.loads((CASES / "loop_ideal.json").read_text())
    path = tmp_path / "figures.json"

    bf.write(path, figures)

    assert loopmodel.load(path)["clk_to_d"] == pytest.approx(1e-9)


def test_incomplete_figures_are_not_written(tmp_path):
    figures = json.loads((CASES / "loop_ideal.json").read_text())
    del figures["sro_lag_ns"]
    path = tmp_path / "figures.json"

    with pytest.raises(loopmodel.FigureError, match="sro_lag_ns"):
        bf.write(path, figures)
    assert not path.exists()
