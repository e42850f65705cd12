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


def test_convert_points_skip_runs_that_stopped_and_fail_on_a_missing_log(tmp_path):
    convert = tmp_path / "spec" / "convert"
    (convert / "tt_tin_7.2n").mkdir(parents=True)
    (convert / "tt_tin_7.2n" / "command.log").write_text("mean_code = 5.94\n")
    (convert / "ss_cold_tin_0").mkdir()
    (convert / "ss_cold_tin_0" / "command.log").write_text("convert: not run at ss_cold\n")
    points = plot_datasheet.convert_points(tmp_path)
    assert points == [("tt", pytest.approx(7.2e-9), pytest.approx(0.0, abs=1e-9))]
    (convert / "ff_hot_tin_7.2n").mkdir()
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.convert_points(tmp_path)
