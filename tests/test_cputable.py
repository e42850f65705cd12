import os

import pytest

from tdc import cputable


def make_run(root, relative, start, seconds, name="run"):
    folder = root / relative
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_spans_grouped_by_bench(tmp_path):
    make_run(tmp_path, "spec/convert/tt_tin_0", 1000, 1800, "command")
    make_run(tmp_path, "spec/convert/ss_cold_tin_7.2n", 1000, 2400, "command")
    make_run(tmp_path, "spec/startup/tt", 5000, 90)
    make_run(tmp_path, "cells/cco_pair", 10, 12, "extract")
    rows = cputable.table(cputable.run_spans(tmp_path))
    assert list(rows) == ["convert", "startup", "cells"]
    assert rows["convert"] == (2, pytest.approx(4200))
    assert rows["startup"] == (1, pytest.approx(90))


def test_largest_first_in_both_orders(tmp_path):
    first = cputable.table([("trim", 60.0), ("edges", 600.0)])
    second = cputable.table([("edges", 600.0), ("trim", 60.0)])
    assert list(first) == list(second) == ["edges", "trim"]


def test_report_totals(tmp_path):
    make_run(tmp_path, "spec/edges/tt", 0, 120)
    make_run(tmp_path, "spec/trim/tt_s1", 0, 60, "command")
    text = cputable.report(tmp_path)
    assert text.splitlines()[-1].split() == ["2", "3.0", "total"]


def test_log_missing_fails(tmp_path):
    make_run(tmp_path, "spec/edges/tt", 0, 120)
    (tmp_path / "spec/edges/tt/run.log").unlink()
    with pytest.raises(cputable.TableError):
        cputable.run_spans(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "spec/edges/tt", 100, -5)
    with pytest.raises(cputable.TableError):
        cputable.run_spans(tmp_path)


def test_empty_or_absent_folder_fails(tmp_path):
    with pytest.raises(cputable.TableError):
        cputable.run_spans(tmp_path)
    with pytest.raises(cputable.TableError):
        cputable.run_spans(tmp_path / "absent")


def test_ratio_counts_convert_runs_that_simulate():
    spans = [("convert", 600.0), ("convert", 1200.0), ("convert", 5.0), ("trim", 1800.0)]
    count, mean, total, ratio = cputable.convert_ratio(spans)
    assert count == 2
    assert mean == pytest.approx(900)
    assert total == pytest.approx(3605)
    assert ratio == pytest.approx(3605 / 900)


def test_ratio_same_in_both_orders():
    spans = [("trim", 300.0), ("convert", 600.0), ("convert", 300.0)]
    assert cputable.convert_ratio(spans) == cputable.convert_ratio(spans[::-1])
    assert cputable.convert_ratio(spans)[3] == pytest.approx(1200 / 450)


def test_ratio_without_a_convert_run_fails():
    with pytest.raises(cputable.TableError):
        cputable.convert_ratio([("trim", 300.0), ("convert", 2.0)])
    with pytest.raises(cputable.TableError):
        cputable.convert_ratio([])


def test_ratio_line_over_two_folders(tmp_path):
    make_run(tmp_path / "a", "spec/convert/tt_tin_0", 0, 600, "command")
    make_run(tmp_path / "b", "spec/trim/tt_s1", 0, 1200, "command")
    line = cputable.ratio_line([tmp_path / "a", tmp_path / "b"])
    assert line == "ci core-minutes: 30.0 in all, 1 convert runs of 10.0 on average, ratio 3.0 convert runs"
