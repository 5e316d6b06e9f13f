"""Slots that bound the ngspice runs of every bench of a checkout by the machine's memory"""

import subprocess
import sys
import threading
from pathlib import Path

import pytest

from ketzo import spice

CASES = Path(__file__).parent / "cases"


def test_memory_is_read_from_memtotal():
    assert spice.memory_bytes(CASES / "meminfo.txt") == 24679752 * 1024


@pytest.mark.parametrize("name", ["meminfo_garbled.txt", "no_such_meminfo.txt"])
def test_a_garbled_or_missing_meminfo_fails(name):
    with pytest.raises(spice.SimulationError):
        spice.memory_bytes(CASES / name)


def test_one_slot_per_one_and_a_half_gigabytes():
    assert spice.slot_count(24679752 * 1024) == 16
    assert spice.slot_count(3.0e9) == 2
    assert spice.slot_count(1.0e9) == 1


def test_a_run_waits_for_a_free_slot_and_fails_in_its_time(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    with spice.slot(tmp_path, 2) as first, spice.slot(tmp_path, 2) as second:
        assert {first, second} == {0, 1}
        with pytest.raises(spice.SimulationError, match="no ngspice slot"):
            with spice.slot(tmp_path, 2, minutes=0.001):
                pass
    print("both freed: the next run takes slot 0")
    with spice.slot(tmp_path, 2) as again:
        assert again == 0


def test_a_slot_frees_when_another_thread_lets_go(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    taken, release = threading.Event(), threading.Event()

    def holder():
        with spice.slot(tmp_path, 1):
            taken.set()
            release.wait(5)

    thread = threading.Thread(target=holder)
    thread.start()
    assert taken.wait(5)
    threading.Timer(0.2, release.set).start()
    with spice.slot(tmp_path, 1, minutes=0.5) as index:
        assert index == 0
    thread.join(5)


def test_a_slot_of_a_process_that_ended_is_free(tmp_path):
    code = ("import fcntl, sys; f = open(sys.argv[1], 'a'); fcntl.flock(f, fcntl.LOCK_EX); sys.exit(0)")
    subprocess.run([sys.executable, "-c", code, str(tmp_path / "slot0")], check=True)
    with spice.slot(tmp_path, 1, minutes=0.001) as index:
        assert index == 0
