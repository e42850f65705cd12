import importlib.util
import shlex
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("converge", ROOT / "dev" / "converge.py")
converge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converge)

NAMES = {"convert": {"step": "200p", "reltol": "1e-3"},
         "convert_ref1": {"step": "100p", "reltol": "1e-4"},
         "convert_ref2": {"step": "70p", "reltol": "3e-5"},
         "convert_ref3": {"step": "50p", "reltol": "1e-5"}}


def place(out, bench, corner, tin, code_sum=None, case="converge_run.log"):
    text = (CASES / case).read_text()
    if code_sum is not None:
        text = text.replace("code_sum = 668", f"code_sum = {code_sum}")
    log = converge.run_folder(bench, corner, tin, out) / "spec" / bench / f"{corner}_tin_{tin}"
    log.mkdir(parents=True)
    (log / "command.log").write_text(text)


# Settings

def test_benches_of_the_configuration():
    assert converge.benches() == NAMES


def test_settings_of_a_command():
    assert converge.settings("python3 benches/convert.py") == {"step": "200p", "reltol": "1e-3"}
    assert converge.settings("python3 benches/convert.py --reltol 1e-4 --step 100p") == \
        {"step": "100p", "reltol": "1e-4"}
    with pytest.raises(converge.ConvergeError):
        converge.settings("python3 benches/convert.py --step")


@pytest.mark.parametrize("case", ["converge_no_reference.toml", "converge_no_ci.toml"])
def test_benches_incomplete(case):
    with pytest.raises(converge.ConvergeError):
        converge.benches(CASES / case)


# Reading a run

def test_parse_figures():
    figures = converge.parse_figures((CASES / "converge_run.log").read_text())

    assert figures["code_sum"] == 668
    assert figures["code_error_pct_fs"] == pytest.approx(0.0390625)
    assert figures["code_error_corrected_pct_fs"] == pytest.approx(0.0512)
    assert figures["theta1_change"] == pytest.approx(-0.0412)
    assert figures["cpu_s"] == pytest.approx(2013.4)


def test_parse_figures_skips_other_lines():
    lines = (CASES / "converge_run.log").read_text().splitlines(keepends=True)
    text = "convert: no theta1 correction, the codes do not vary\n" + \
        "".join(line for line in lines if not line.startswith("code_error_corrected"))

    figures = converge.parse_figures(text)

    assert figures["code_sum"] == 668
    assert "code_error_corrected_pct_fs" not in figures


@pytest.mark.parametrize("case, message", [
    ("converge_no_sum.log", "no code_sum"),
    ("converge_garbled.log", "not a number"),
    ("converge_fraction.log", "whole"),
    ("converge_nan.log", "cpu_s"),
    ("converge_empty.log", "no code_sum"),
])
def test_parse_figures_bad_run(case, message):
    with pytest.raises(converge.ConvergeError, match=message):
        converge.parse_figures((CASES / case).read_text())


def test_read_run(tmp_path):
    place(tmp_path, "convert_ref1", "ss_cold", "-7.2n", 512)
    place(tmp_path, "convert", "ss_cold", "-7.2n", case="converge_no_sum.log")

    figures, reason = converge.read_run("convert_ref1", "ss_cold", "-7.2n", tmp_path)
    assert figures["code_sum"] == 512 and reason == ""
    assert converge.read_run("convert", "ss_cold", "-7.2n", tmp_path)[0] is None
    assert "code_sum" in converge.read_run("convert", "ss_cold", "-7.2n", tmp_path)[1]
    assert converge.read_run("convert", "tt", "-7.2n", tmp_path) == (None, "not run")


# Agreement

@pytest.mark.parametrize("sums, agree", [
    ([666, 665], True), ([665, 666], True), ([667, 665], False), ([665, 667], False),
    ([670, 667, 667], True), ([666], False), ([], False),
])
def test_settled(sums, agree):
    assert converge.settled(sums) == agree


@pytest.mark.parametrize("ci, distance", [(668, "+3"), (662, "-3"), (665, "+0")])
def test_table(tmp_path, ci, distance):
    for bench, code_sum in [("convert", ci), ("convert_ref1", 666), ("convert_ref2", 665)]:
        place(tmp_path, bench, "tt", "3.6n", code_sum)

    text = converge.table([("tt", "3.6n")], NAMES, tmp_path)

    assert f"| tt | 3.6n | convert | 200p | 1e-3 | {ci} | 667.4 | 0.039 | 0.051 | -0.041 | 33.6 |" in text
    assert "| tt | 3.6n | convert_ref2 | 70p | 3e-5 | 665 |" in text
    assert "convert_ref3" not in text
    assert f"CI settings are {distance} counts from the last reference" in text


def test_table_unsettled_and_failed(tmp_path):
    place(tmp_path, "convert", "ss_cold", "7.2n", case="converge_garbled.log")
    place(tmp_path, "convert_ref1", "ss_cold", "7.2n", 758)
    place(tmp_path, "convert_ref2", "ss_cold", "7.2n", 756)

    text = converge.table([("ss_cold", "7.2n"), ("tt", "-3.6n")], NAMES, tmp_path)

    assert "| ss_cold | 7.2n | convert | 200p | 1e-3 | 'code_sum = 66,8' is not a number |" in text
    assert "At ss_cold, tin = 7.2n the references have not settled within 1 count." in text
    assert "At tt, tin = -3.6n no run has finished." in text


# Running

def fake_signoff():
    return shlex.join([sys.executable, str(CASES / "converge_fake_signoff.py")])


def ran(out, corner, tin):
    return sorted(path.name for path in out.iterdir() if path.name.endswith(f"_{corner}_{tin}"))


def test_command_line():
    assert shlex.join(converge.command("convert_ref1", "ss_cold", "-7.2n")) == \
        ("signoff sim dev/converge.toml convert_ref1 --corner ss_cold --at tin=-7.2n "
         "--out build/converge/convert_ref1_ss_cold_-7.2n")


def test_converge_stops_when_settled(tmp_path, monkeypatch):
    monkeypatch.setenv("CONVERGE_SUMS", "convert:668,convert_ref1:666,convert_ref2:665,"
                                        "convert_ref3:665")

    converge.converge([("tt", "3.6n")], NAMES, 3, tmp_path, fake_signoff())

    assert ran(tmp_path, "tt", "3.6n") == ["convert_ref1_tt_3.6n", "convert_ref2_tt_3.6n",
                                           "convert_tt_3.6n"]


def test_converge_tightens_again(tmp_path, monkeypatch):
    monkeypatch.setenv("CONVERGE_SUMS", "convert:668,convert_ref1:668,convert_ref2:665,"
                                        "convert_ref3:666")

    converge.converge([("tt", "3.6n")], NAMES, 3, tmp_path, fake_signoff())

    assert len(ran(tmp_path, "tt", "3.6n")) == 4
    assert "agree within 1 count, and the CI settings are +2 counts" in \
        converge.table([("tt", "3.6n")], NAMES, tmp_path)


def test_converge_stops_at_a_failed_reference(tmp_path, monkeypatch):
    monkeypatch.setenv("CONVERGE_SUMS", "convert:668,convert_ref1:668,convert_ref3:666")

    converge.converge([("tt", "3.6n")], NAMES, 3, tmp_path, fake_signoff())

    assert ran(tmp_path, "tt", "3.6n") == ["convert_ref1_tt_3.6n", "convert_tt_3.6n"]


def test_converge_keeps_earlier_runs(tmp_path, monkeypatch):
    place(tmp_path, "convert", "tt", "3.6n", 661)
    monkeypatch.setenv("CONVERGE_SUMS", "convert:668,convert_ref1:666,convert_ref2:665")

    converge.converge([("tt", "3.6n")], NAMES, 3, tmp_path, fake_signoff())

    assert converge.read_run("convert", "tt", "3.6n", tmp_path)[0]["code_sum"] == 661
    assert converge.read_run("convert_ref2", "tt", "3.6n", tmp_path)[0]["code_sum"] == 665
