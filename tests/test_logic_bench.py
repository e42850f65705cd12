import importlib.util
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location(
    "logic", Path(__file__).resolve().parents[1] / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


# Counts printed by the benches

def test_count_of_a_failing_bench():
    assert logic.count(case("logic_trim_fault.log"), "failures") == 11


def test_count_of_the_reset_test():
    assert logic.count(case("logic_reset_pass.log"), "unknown_outputs") == 0


def test_count_reads_only_its_own_name():
    text = "cases = 13\nfailures = 2\n"
    assert logic.count(text, "failures") == 2
    with pytest.raises(logic.BenchError):
        logic.count(text, "unknown_outputs")


def test_unknown_count_fails():
    with pytest.raises(logic.BenchError, match="not a count"):
        logic.count(case("logic_count_unknown.log"), "failures")


def test_bench_cut_short_fails():
    with pytest.raises(logic.BenchError, match="found 0"):
        logic.count(case("logic_cut_short.log"), "failures")


def test_repeated_count_fails():
    with pytest.raises(logic.BenchError, match="found 2"):
        logic.count("failures = 0\nfailures = 3\n", "failures")


# Tool runs

def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="not installed"):
        logic.run(["no-such-simulator"], tmp_path, tmp_path / "run.log")


def test_crash_after_a_count_fails(tmp_path):
    command = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"]
    with pytest.raises(logic.BenchError, match="exited with 3"):
        logic.run(command, tmp_path, tmp_path / "run.log")


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "TIMEOUT_S", 0.5)
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, tmp_path / "run.log")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken_bench;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(logic.BenchError):
        logic.simulate(tmp_path, "broken_bench", [broken])


# Printed figures

def test_main_prints_both_counts(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic, "measure", lambda folder: {"failures": 4, "unknown_outputs": 1})
    assert logic.main() == 0
    assert capsys.readouterr().out == "failures = 4\nunknown_outputs = 1\n"


def test_main_prints_nothing_on_error(monkeypatch, capsys):
    def broken(folder):
        raise logic.BenchError("vvp exited with 1")

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic, "measure", broken)
    assert logic.main() == 1
    assert capsys.readouterr().out == ""
