"""Transients bounded by a count of time points rather than by a deadline"""

import shutil

import pytest

from ketzo import spice

RC = """count test: an RC low pass driven by a pulse
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 100n 0 0.1n
wrdata rc.txt v(b)
.endc
.end
"""


def test_spice_numbers_with_their_scales():
    assert spice.spice_number("20p") == pytest.approx(20e-12)
    assert spice.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice.spice_number("3ns") == pytest.approx(3e-9)
    assert spice.spice_number("2e-9") == pytest.approx(2e-9)
    for garbled in ("", "p20", "fast"):
        with pytest.raises(spice.SimulationError):
            spice.spice_number(garbled)


def test_a_transient_is_bounded_by_twice_its_steps():
    print("100 ns at a largest step of 0.1 ns is 1000 points, bounded at 2 * 1000 + 1000")
    assert spice.tran_points("10p 100n 0 0.1n") == 3000
    print("without a largest step, the step itself bounds it")
    assert spice.tran_points("1n 100n") == 2 * 100 + 1000
    for garbled in ("10p", "10p -5n", "0 100n"):
        with pytest.raises(spice.SimulationError):
            spice.tran_points(garbled)


def test_the_bound_goes_before_each_transient_command():
    deck = "t\n.control\nlet k = 0\nwhile k < 2\n  reset\n  tran 1p 1n 0 1p\n  let k = k + 1\nend\n.endc\n.end\n"
    text, points = spice.bounded(deck, 77)
    assert points == 77
    lines = text.splitlines()
    assert lines[lines.index("  tran 1p 1n 0 1p") - 1] == "  stop after 77"
    print("a .tran card is bounded before its run")
    text, points = spice.bounded("t\n.tran 1p 2n\n.control\nrun\n.endc\n.end\n")
    assert points == 2 * 2000 + 1000 and "stop after 5000\nrun" in text
    print("a deck with no transient is left alone")
    assert spice.bounded("t\n.control\nop\n.endc\n.end\n") == ("t\n.control\nop\n.endc\n.end\n", None)
    print("a deck that sets its own bound keeps it")
    own = "t\n.control\nstop after 9\ntran 1p 1n\n.endc\n.end\n"
    assert spice.bounded(own)[0] == own


def test_a_transient_that_cannot_be_bounded_fails():
    with pytest.raises(spice.SimulationError, match="bounded"):
        spice.bounded("t\n.tran 1p 1n\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.bounded("t\n.control\ntran 1p 1n\n.endc\n.end\n", 0)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_deck_given_too_few_points_fails_with_its_count(tmp_path, monkeypatch):
    monkeypatch.setenv("KETZO_SLOTS", str(tmp_path / "slots"))
    print("the whole run takes about 1100 points; 300 stop it short")
    with pytest.raises(spice.SimulationError, match="count of 300 time points"):
        spice.run(RC, tmp_path, "short", points=300)
    print("its own bound lets it end")
    spice.run(RC, tmp_path, "whole")
    assert (tmp_path / "rc.txt").is_file()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_deck_with_its_own_bound_stops_and_resumes(tmp_path, monkeypatch):
    monkeypatch.setenv("KETZO_SLOTS", str(tmp_path / "slots"))
    print("a deck that stops at 20 ns and resumes prints ngspice's interruption and still runs")
    own = RC.replace("tran 10p 100n 0 0.1n\n", "stop when time > 20n\ntran 10p 100n 0 0.1n\nresume\n")
    own = own.replace(".control\n", ".control\nstop after 5000\n")
    log = spice.run(own, tmp_path, "resumed")
    assert "interrupted" in log
    assert (tmp_path / "rc.txt").is_file()
