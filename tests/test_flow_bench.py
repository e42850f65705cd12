import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location(
    "flow", Path(__file__).resolve().parents[1] / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# Route violations

def test_route_violations_from_metrics():
    assert flow.route_violations(case("flow_route_three.json")) == 3


def test_route_metrics_without_count_fail():
    with pytest.raises(flow.BenchError, match="no detailed-route violation count"):
        flow.route_violations(case("flow_route_no_count.json"))


def test_garbled_route_metrics_fail():
    text = case("flow_route_three.json")
    with pytest.raises(flow.BenchError):
        flow.route_violations(text[: len(text) // 2])


@pytest.mark.parametrize("value", ["-1", "2.5", "\"none\"", "true"])
def test_odd_route_count_fails(value):
    with pytest.raises(flow.BenchError):
        flow.route_violations(f'{{"detailedroute__route__drc_errors": {value}}}')


# Corner slacks

def test_worst_slack_is_hold_at_slow():
    assert flow.worst_slack(case("flow_timing_slow.log")) == pytest.approx(0.7279)


def test_worst_slack_is_setup_when_setup_is_worse():
    assert flow.worst_slack(case("flow_timing_setup_worse.log")) == pytest.approx(-0.2150)


def test_worst_slack_in_either_order():
    first = "hold_slack_ns = 0.3000\nsetup_slack_ns = 0.1000\n"
    second = "hold_slack_ns = 0.1000\nsetup_slack_ns = 0.3000\n"
    assert flow.worst_slack(first) == pytest.approx(0.1)
    assert flow.worst_slack(second) == pytest.approx(0.1)


def test_untimed_corner_fails():
    with pytest.raises(flow.BenchError, match="no timed path"):
        flow.worst_slack(case("flow_timing_untimed.log"))


def test_missing_hold_slack_fails():
    with pytest.raises(flow.BenchError, match="hold_slack_ns"):
        flow.worst_slack(case("flow_timing_no_hold.log"))


@pytest.mark.parametrize("value", ["nan", "inf", "-", "7.8e"])
def test_garbled_slack_fails(value):
    with pytest.raises(flow.BenchError):
        flow.worst_slack(f"setup_slack_ns = {value}\nhold_slack_ns = 0.1\n")


# Corner libraries

def test_corner_libraries_from_report_log():
    libraries = flow.corner_libraries(case("flow_report.log"))
    assert libraries["slow"][0].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert libraries["fast"][0].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")


def test_report_log_without_fast_corner_fails():
    text = "\n".join(line for line in case("flow_report.log").splitlines() if "-corner fast" not in line)
    with pytest.raises(flow.BenchError, match="fast"):
        flow.corner_libraries(text)


# Flow runs

def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.BenchError, match="FLOW_HOME"):
        flow.measure(tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="cannot read"):
        flow.read(tmp_path / "5_2_route.json")


def test_main_prints_nothing_on_error(monkeypatch, capsys):
    def broken(work):
        raise flow.BenchError("make exited with 2")

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(flow, "measure", broken)
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


def test_main_prints_three_figures(monkeypatch, capsys):
    figures = {"route_violations": 0, "slow_slack_ns": 0.7279, "fast_slack_ns": -0.05}
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(flow, "measure", lambda work: figures)
    assert flow.main() == 0
    assert capsys.readouterr().out == (
        "route_violations = 0\nslow_slack_ns = 0.7279\nfast_slack_ns = -0.0500\n")
