"""Operating-point decks run side by side by the ngspice runner"""

import os
import sys
import time

import pytest

from ketzo import spice

# a stand-in for ngspice in one process: sleeps for the seconds its deck names, then prints the
# deck's last line, and fails when the deck says so
FAKE = f"""#!{sys.executable}
import sys, time
text = open(sys.argv[2]).read().splitlines()
time.sleep(float(next(line.split()[2] for line in text if line.startswith("* sleep"))))
print(text[-1])
sys.exit(1 if "* fail" in text else 0)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("KETZO_SLOTS", str(tmp_path / "slots"))
    return tmp_path / "runs"


def deck(seconds, last, fail=False):
    return f"title\n* sleep {seconds}\n{'* fail' if fail else '* ok'}\n{last}\n"


@pytest.mark.parametrize("order", [0, 1])
def test_the_first_to_end_wins_in_either_order(fake_ngspice, order):
    print(f"fast deck placed {'first' if order == 0 else 'second'}")
    decks = [("fast", deck(0.2, "fast done")), ("slow", deck(20, "slow done"))]
    if order:
        decks.reverse()
    began = time.monotonic()
    name, log = spice.race(decks, fake_ngspice)
    assert name == "fast" and "fast done" in log
    assert time.monotonic() - began < 10


def test_a_deck_that_fails_drops_out(fake_ngspice):
    print("the faster deck exits with an error")
    name, log = spice.race([("broken", deck(0.1, "broken", fail=True)), ("good", deck(1, "good done"))],
                           fake_ngspice)
    assert name == "good"


def test_the_race_fails_when_every_deck_fails(fake_ngspice):
    print("both decks exit with an error")
    with pytest.raises(spice.SimulationError):
        spice.race([("one", deck(0.1, "x", fail=True)), ("two", deck(0.2, "y", fail=True))], fake_ngspice)


def test_a_deck_that_meets_its_count_drops_out(fake_ngspice):
    print("the faster deck prints ngspice's note of a transient stopped at its count")
    name, log = spice.race([("short", deck(0.1, "* run simulation interrupted")), ("whole", deck(1, "whole done"))],
                           fake_ngspice)
    assert name == "whole" and "whole done" in log
    print("the same with a transient, which the race bounds itself with a stop after of its own")
    short = deck(0.1, "* run simulation interrupted").replace("* ok\n", "* ok\n.control\ntran 1p 1n\n.endc\n")
    name, log = spice.race([("short", short), ("whole", deck(1, "whole done"))], fake_ngspice)
    assert name == "whole"
    assert "stop after" in (fake_ngspice / "short.sp").read_text()
