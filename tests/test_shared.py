"""The deck store that runs a deck once for every bench of a build"""

import os
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from ketzo import shared

CELLS = """* cells
.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b
xi a b
+ inner
.ends outer
.subckt other a b
r1 a b 2k
.ends other
"""


@pytest.fixture
def setup(tmp_path, monkeypatch):
    monkeypatch.setenv(shared.STORE_ENV, str(tmp_path / "store"))
    monkeypatch.setattr(shared, "POLL", 0.02)
    header = tmp_path / "h" / "header.spice"
    netlist = tmp_path / "h" / "cells.spice"
    header.parent.mkdir()
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text(CELLS)
    return tmp_path, header, netlist


def deck_in(folder, output, header, netlist, value="1"):
    return (f"title\n.include \"{header}\"\n.include \"{netlist}\"\nxo n1 0 outer\nv1 n1 0 {value}\n"
            f".control\nrun\nwrdata {folder / output} v(n1)\n.endc\n")


def writer(folder, output, text, calls):
    def simulate():
        calls.append(output)
        (Path(folder) / output).write_text(text)
        return f"log of {output}"
    return simulate


def test_the_key_leaves_out_folder_and_output_names(setup):
    tmp, header, netlist = setup
    one = shared.key(deck_in(tmp / "a", "x.txt", header, netlist), tmp / "a", ["x.txt"], header, netlist)
    two = shared.key(deck_in(tmp / "b", "y.txt", header, netlist), tmp / "b", ["y.txt"], header, netlist)
    assert one == two
    print("another source value gives another key")
    three = shared.key(deck_in(tmp / "a", "x.txt", header, netlist, "2"), tmp / "a", ["x.txt"], header, netlist)
    assert three != one


def test_the_key_follows_the_cells_the_deck_reaches(setup):
    tmp, header, netlist = setup
    deck = deck_in(tmp / "a", "x.txt", header, netlist)
    before = shared.key(deck, tmp / "a", ["x.txt"], header, netlist)
    print("a cell the deck does not reach changes: same key")
    netlist.write_text(CELLS.replace("2k", "3k"))
    assert shared.key(deck, tmp / "a", ["x.txt"], header, netlist) == before
    print("a cell reached through outer, on a + line, changes: another key")
    netlist.write_text(CELLS.replace("1k", "1.5k"))
    assert shared.key(deck, tmp / "a", ["x.txt"], header, netlist) != before
    print("the header changes: another key")
    netlist.write_text(CELLS)
    header.write_text("* ff\n.temp 27\n")
    assert shared.key(deck, tmp / "a", ["x.txt"], header, netlist) != before


def test_reached_cells():
    cells = shared.subcircuits(CELLS)
    assert sorted(cells) == ["inner", "other", "outer"]
    assert shared.reached("xo a b outer\nxq a b other\n", cells) == ["inner", "other", "outer"]
    assert shared.reached("xq a b other\n", cells) == ["other"]
    assert shared.reached("* no instance of outer\nr1 a b 1\n", cells) == []


def test_a_second_bench_copies_the_first_run(setup):
    tmp, header, netlist = setup
    calls = []
    first, second = tmp / "vco", tmp / "model"
    first.mkdir()
    second.mkdir()
    log, how = shared.run(writer(first, "band3.txt", "wave 3", calls), deck_in(first, "band3.txt", header, netlist),
                          first, "band3", ["band3.txt"], header, netlist, 1, tmp)
    assert (how, log, calls) == ("ran", "log of band3.txt", ["band3.txt"])
    log, how = shared.run(writer(second, "osc_b3.txt", "other", calls), deck_in(second, "osc_b3.txt", header, netlist),
                          second, "osc_b3", ["osc_b3.txt"], header, netlist, 1, tmp)
    assert (how, log, calls) == ("copied", "log of band3.txt", ["band3.txt"])
    assert (second / "osc_b3.txt").read_text() == "wave 3"


def test_a_bench_that_asks_during_the_run_waits(setup):
    tmp, header, netlist = setup
    started, release = threading.Event(), threading.Event()

    def slow():
        started.set()
        release.wait(5)
        (tmp / "a" / "w.txt").write_text("slow wave")
        return "slow log"

    (tmp / "a").mkdir()
    (tmp / "b").mkdir()
    results = {}
    owner = threading.Thread(target=lambda: results.update(a=shared.run(
        slow, deck_in(tmp / "a", "w.txt", header, netlist), tmp / "a", "w", ["w.txt"], header, netlist, 1, tmp)))
    owner.start()
    assert started.wait(5)
    waiter = threading.Thread(target=lambda: results.update(b=shared.run(
        writer(tmp / "b", "v.txt", "never", []), deck_in(tmp / "b", "v.txt", header, netlist),
        tmp / "b", "v", ["v.txt"], header, netlist, 1, tmp)))
    waiter.start()
    release.set()
    owner.join(5)
    waiter.join(5)
    assert results["a"] == ("slow log", "ran")
    assert results["b"] == ("slow log", "waited")
    assert (tmp / "b" / "v.txt").read_text() == "slow wave"


def test_a_failed_run_fails_the_next_bench(setup):
    tmp, header, netlist = setup
    (tmp / "a").mkdir()

    def broken():
        raise RuntimeError("timestep too small")

    deck = deck_in(tmp / "a", "w.txt", header, netlist)
    with pytest.raises(RuntimeError):
        shared.run(broken, deck, tmp / "a", "w", ["w.txt"], header, netlist, 1, tmp)
    with pytest.raises(shared.StoreError, match="timestep too small"):
        shared.run(writer(tmp / "a", "w.txt", "x", []), deck, tmp / "a", "w", ["w.txt"], header, netlist, 1, tmp)


def test_a_missing_output_fails_the_owner_and_the_next_bench(setup):
    tmp, header, netlist = setup
    (tmp / "a").mkdir()
    deck = deck_in(tmp / "a", "w.txt", header, netlist)
    with pytest.raises(FileNotFoundError):
        shared.run(lambda: "log without its wave", deck, tmp / "a", "w", ["w.txt"], header, netlist, 1, tmp)
    with pytest.raises(shared.StoreError):
        shared.run(writer(tmp / "a", "w.txt", "x", []), deck, tmp / "a", "w", ["w.txt"], header, netlist, 1, tmp)


def test_a_claim_whose_process_is_gone_is_taken_over(setup):
    tmp, header, netlist = setup
    (tmp / "a").mkdir()
    deck = deck_in(tmp / "a", "w.txt", header, netlist)
    entry = shared.store(tmp) / shared.key(deck, tmp / "a", ["w.txt"], header, netlist)
    entry.mkdir(parents=True)
    gone = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    (entry / "claim").write_text(gone.stdout.strip())
    calls = []
    log, how = shared.run(writer(tmp / "a", "w.txt", "fresh", calls), deck, tmp / "a", "w", ["w.txt"],
                          header, netlist, 1, tmp)
    assert (how, calls) == ("ran", ["w.txt"])


def test_a_claim_that_never_ends_fails_in_its_time(setup, monkeypatch):
    tmp, header, netlist = setup
    (tmp / "a").mkdir()
    deck = deck_in(tmp / "a", "w.txt", header, netlist)
    entry = shared.store(tmp) / shared.key(deck, tmp / "a", ["w.txt"], header, netlist)
    entry.mkdir(parents=True)
    (entry / "claim").write_text(str(os.getppid()))
    with pytest.raises(shared.StoreError, match="had not ended"):
        shared.run(writer(tmp / "a", "w.txt", "x", []), deck, tmp / "a", "w", ["w.txt"], header, netlist, 0.001, tmp)
