import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "plot_datasheet", Path(__file__).resolve().parents[1] / "doc" / "plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)


def test_transfer_error_of_the_nominal_line_is_zero():
    assert plot_datasheet.transfer_error_pct(5.94, 7.2e-9) == pytest.approx(0.0, abs=1e-9)
    assert plot_datasheet.transfer_error_pct(3.06, -7.2e-9) == pytest.approx(0.0, abs=1e-9)


def test_transfer_error_sign_and_scale():
    # one code high reads 5 ns late, 31.25% of the 16 ns full scale
    assert plot_datasheet.transfer_error_pct(5.5, 0.0) == pytest.approx(31.25)
    assert plot_datasheet.transfer_error_pct(3.5, 0.0) == pytest.approx(-31.25)
    # a gain 1% low at +7.2 ns reads 0.45% FS low
    assert plot_datasheet.transfer_error_pct(4.5 + 1.44 * 0.99, 7.2e-9) == pytest.approx(-0.45)


def test_parse_time():
    assert plot_datasheet.parse_time("-7.2n") == pytest.approx(-7.2e-9)
    assert plot_datasheet.parse_time("0") == 0.0
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.parse_time("7.2ns")


def test_figure_lines_reads_each_name_once():
    text = "mean_code = 4.5\nbit0_weight_ps = 54.2\n"
    assert plot_datasheet.figure_lines(text, ["mean_code"]) == {"mean_code": 4.5}


@pytest.mark.parametrize("text", ["", "mean_code = four\n", "mean_code = nan\n",
                                  "mean_code = 4.5\nmean_code = 4.6\n"])
def test_figure_lines_missing_or_garbled_fails(text):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.figure_lines(text, ["mean_code"])


def test_convert_points_fail_on_a_run_without_a_code_or_log(tmp_path):
    convert = tmp_path / "spec" / "convert"
    (convert / "tt_tin_7.2n").mkdir(parents=True)
    (convert / "tt_tin_7.2n" / "command.log").write_text("mean_code = 5.94\n")
    points = plot_datasheet.convert_points(tmp_path)
    assert points == [("tt", pytest.approx(7.2e-9), pytest.approx(0.0, abs=1e-9))]
    (convert / "ss_cold_tin_0").mkdir()
    (convert / "ss_cold_tin_0" / "command.log").write_text("convert: no model point\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.convert_points(tmp_path)
    (convert / "ss_cold_tin_0" / "command.log").unlink()
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.convert_points(tmp_path)


def _model_run(root, name, sndr, inl=0.2):
    folder = root / "spec" / "model" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"inl_pct_fs = {inl}\nsndr_db = {sndr}\n")
    (folder / "figures.json").write_text("{}\n")


def test_worst_model_run_is_the_lowest_sndr_in_both_orders(tmp_path):
    _model_run(tmp_path / "a", "ss_cold_sample_3", 52.1, 0.22)
    _model_run(tmp_path / "a", "tt_sample_1", 57.9)
    _model_run(tmp_path / "b", "ss_cold_sample_3", 57.9)
    _model_run(tmp_path / "b", "tt_sample_1", 52.1, 0.22)
    first = plot_datasheet.worst_model_run(tmp_path / "a")
    second = plot_datasheet.worst_model_run(tmp_path / "b")
    assert first[0] == "ss_cold_sample_3" and first[2:] == (52.1, 0.22)
    assert second[0] == "tt_sample_1" and second[2:] == (52.1, 0.22)


def test_worst_model_run_fails_on_a_garbled_or_missing_run(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.worst_model_run(tmp_path)
    _model_run(tmp_path, "tt", "fifty")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.worst_model_run(tmp_path)


def test_inl_curve_of_a_bow():
    import numpy as np
    inputs = np.linspace(-8e-9, 8e-9, 20001)
    # a parabola 0.16 ns deep at the ends: 1% FS from its best line, by sign
    output = inputs + 0.16e-9 * (inputs / 8e-9) ** 2
    centre, deviation = plot_datasheet.inl_curve(output, inputs)
    middle = np.argmin(np.abs(centre))
    assert deviation[middle] < 0 < deviation[0]
    assert np.ptp(deviation) == pytest.approx(0.16e-9 * np.ptp((centre / 8e-9) ** 2) / 16e-9 * 100,
                                              rel=0.02)
    straight, flat = plot_datasheet.inl_curve(inputs * 1.0, inputs)
    assert np.max(np.abs(flat)) < 1e-9


def test_inl_curve_refuses_short_or_mismatched_input():
    import numpy as np
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.inl_curve(np.zeros(100), np.zeros(100))
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.inl_curve(np.zeros(5000), np.zeros(4999))
