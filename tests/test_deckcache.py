import os

import pytest

from tdc import deckcache

SIM = "ngspice-45 test"

NETLIST = """* The cells of bench a
.subckt inv A Y VDD VSS
M1 Y A VDD VDD pmos w=1
M2 Y A VSS VSS nmos w=0.5
.ends
.subckt pair IN OUT VDD VSS
x1 IN mid VDD VSS inv
x2 mid OUT VDD VSS inv
.ends
.subckt unused A Y
R1 A Y 1k
.ends
"""

HEADER = """* tt tin=0
.param corner_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1
.temp 27
.param vdd=1.8
.param tin=0
"""


def make_run(folder, netlist=NETLIST, header=HEADER, body="x1 in out vdd 0 pair\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text(header)
    deck = folder / "block" / "cco.sp"
    deck.parent.mkdir(exist_ok=True)
    deck.write_text(f"* block deck, corner tt\n.include {folder / 'header.spice'}\n"
                    f".include {folder / 'cells.spice'}\n{body}.tran 1p 1n\n.end\n")
    return deck


def key(deck):
    return deckcache.key(deck, "set num_threads=1\n", simulator=SIM)


def test_same_circuit_in_two_folders_shares_a_key(tmp_path):
    assert key(make_run(tmp_path / "a")) == key(make_run(tmp_path / "b"))


def test_the_input_parameter_that_no_line_reads_is_left_out(tmp_path):
    other = HEADER.replace("tin=0", "tin=7.2n")
    assert key(make_run(tmp_path / "a")) == key(make_run(tmp_path / "b", header=other))


def test_the_input_parameter_counts_where_a_line_reads_it(tmp_path):
    body = "x1 in out vdd 0 pair\nvin in 0 {tin}\n"
    other = HEADER.replace("tin=0", "tin=7.2n")
    assert (key(make_run(tmp_path / "a", body=body))
            != key(make_run(tmp_path / "b", header=other, body=body)))


def test_an_unreached_subcircuit_and_comments_are_left_out(tmp_path):
    other = NETLIST.replace("R1 A Y 1k", "R1 A Y 2k").replace("bench a", "bench b")
    other = other.replace(".ends\n.subckt unused", "* a comment\n.ends\n.subckt unused")
    assert key(make_run(tmp_path / "a")) == key(make_run(tmp_path / "b", netlist=other))


@pytest.mark.parametrize("change", [
    lambda n, h: (n.replace("w=0.5", "w=0.6"), h),          # a reached device
    lambda n, h: (n, h.replace("seed=1", "seed=2")),         # another mismatch sample
    lambda n, h: (n, h.replace("vdd=1.8", "vdd=1.62")),      # another corner
    lambda n, h: (n, h.replace("continuous/models_fet", "continuous/models_x")),
])
def test_a_change_that_the_simulation_reads_gives_a_new_key(tmp_path, change):
    netlist, header = change(NETLIST, HEADER)
    assert key(make_run(tmp_path / "a")) != key(make_run(tmp_path / "b", netlist, header))


def test_the_first_definition_of_a_subcircuit_is_the_one_that_counts(tmp_path):
    twice = NETLIST + ".subckt inv A Y VDD VSS\nM1 Y A VDD VDD pmos w=9\n.ends\n"
    assert key(make_run(tmp_path / "a")) == key(make_run(tmp_path / "b", netlist=twice))


def test_the_simulator_and_its_settings_are_in_the_key(tmp_path):
    deck = make_run(tmp_path / "a")
    assert deckcache.key(deck, "set num_threads=1\n", simulator=SIM) != deckcache.key(
        deck, "set num_threads=2\n", simulator=SIM)
    assert deckcache.key(deck, "", simulator=SIM) != deckcache.key(deck, "", simulator="other")


def test_a_missing_include_fails(tmp_path):
    deck = make_run(tmp_path / "a")
    (tmp_path / "a" / "cells.spice").unlink()
    with pytest.raises(deckcache.CacheError):
        key(deck)


def test_a_subcircuit_without_ends_fails(tmp_path):
    deck = make_run(tmp_path / "a", netlist=".subckt inv A Y\nR1 A Y 1k\n")
    with pytest.raises(deckcache.CacheError):
        key(deck)


def fake_simulation(work, calls, text="v(out) = 1.25\n"):
    def simulate():
        calls.append(work)
        (work / "cco.log").write_text(text)
        (work / "cco.txt").write_text("time out\n0 1.25\n")
        return text
    return simulate


@pytest.fixture
def simulator(monkeypatch):
    monkeypatch.setattr(deckcache, "_simulator", lambda: SIM)


def test_the_second_run_of_a_deck_takes_the_first_runs_files(tmp_path, simulator):
    store, calls = tmp_path / "store", []
    first, second = make_run(tmp_path / "a"), make_run(tmp_path / "b")
    log, kept = deckcache.run(first, first.parent, fake_simulation(first.parent, calls),
                              store=store)
    assert (log, kept) == ("v(out) = 1.25\n", False)
    log, kept = deckcache.run(second, second.parent, fake_simulation(second.parent, calls),
                              store=store)
    assert (log, kept) == ("v(out) = 1.25\n", True)
    assert calls == [first.parent]
    assert (second.parent / "cco.txt").read_text() == "time out\n0 1.25\n"


def test_another_circuit_is_simulated_again(tmp_path, simulator):
    store, calls = tmp_path / "store", []
    first = make_run(tmp_path / "a")
    second = make_run(tmp_path / "b", header=HEADER.replace("seed=1", "seed=2"))
    deckcache.run(first, first.parent, fake_simulation(first.parent, calls), store=store)
    _, kept = deckcache.run(second, second.parent, fake_simulation(second.parent, calls, "x\n"),
                            store=store)
    assert not kept
    assert calls == [first.parent, second.parent]


def test_a_failed_simulation_keeps_nothing(tmp_path, simulator):
    store = tmp_path / "store"
    deck = make_run(tmp_path / "a")

    def fails():
        (deck.parent / "cco.log").write_text("error: singular matrix\n")
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        deckcache.run(deck, deck.parent, fails, store=store)
    calls = []
    _, kept = deckcache.run(deck, deck.parent, fake_simulation(deck.parent, calls), store=store)
    assert not kept and calls == [deck.parent]


def test_kept_results_that_lack_a_listed_file_fail(tmp_path, simulator):
    store, calls = tmp_path / "store", []
    deck = make_run(tmp_path / "a")
    deckcache.run(deck, deck.parent, fake_simulation(deck.parent, calls), store=store)
    entry = store / deckcache.key(deck, "", simulator=SIM)
    os.unlink(entry / "cco.txt")
    with pytest.raises(deckcache.CacheError):
        deckcache.run(deck, deck.parent, fake_simulation(deck.parent, calls), store=store)


def test_a_run_that_writes_no_log_fails(tmp_path, simulator):
    deck = make_run(tmp_path / "a")
    with pytest.raises(deckcache.CacheError):
        deckcache.run(deck, deck.parent, lambda: "", store=tmp_path / "store")


def test_a_claim_is_held_by_one_run_at_a_time(tmp_path):
    first = deckcache.claim("corner", store=tmp_path)
    assert first is not None
    assert deckcache.claim("corner", store=tmp_path) is None
    assert deckcache.claim("other", store=tmp_path) is not None
    first.close()
    assert deckcache.claim("corner", store=tmp_path) is not None


def test_the_corner_label_ignores_the_input(tmp_path):
    def env(folder, header):
        folder.mkdir()
        (folder / "h.spice").write_text(header)
        (folder / "n.spice").write_text(NETLIST)
        return {"SIGNOFF_HEADER": str(folder / "h.spice"),
                "SIGNOFF_NETLIST": str(folder / "n.spice")}

    a = deckcache.corner_label(env(tmp_path / "a", HEADER))
    b = deckcache.corner_label(env(tmp_path / "b", HEADER.replace("tin=0", "tin=-3.6n")))
    c = deckcache.corner_label(env(tmp_path / "c", HEADER.replace("seed=1", "seed=3")))
    assert a == b != c
