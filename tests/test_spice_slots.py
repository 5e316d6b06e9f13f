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


def test_one_slot_a_core_within_the_memory():
    print("8 cores in 24 GB take 8 slots, 64 cores in 24 GB take 14, and 8 cores in 3 or 1 GB take 1")
    assert spice.slot_count(24679752 * 1024, 8) == 8
    assert spice.slot_count(24679752 * 1024, 2) == 2
    assert spice.slot_count(24679752 * 1024, 64) == 14
    assert spice.slot_count(3.0e9, 8) == 1
    assert spice.slot_count(1.0e9, 8) == 1


def test_a_run_waits_for_a_free_slot_and_fails_after_its_looks(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    with spice.slot(tmp_path, 2) as first, spice.slot(tmp_path, 2) as second:
        assert {first, second} == {0, 1}
        with pytest.raises(spice.SimulationError, match="no ngspice slot"):
            with spice.slot(tmp_path, 2, looks=3):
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
    with spice.slot(tmp_path, 1, looks=500) as index:
        assert index == 0
    thread.join(5)


def test_a_slot_of_a_process_that_ended_is_free(tmp_path):
    code = ("import fcntl, sys; f = open(sys.argv[1], 'a'); fcntl.flock(f, fcntl.LOCK_EX); sys.exit(0)")
    subprocess.run([sys.executable, "-c", code, str(tmp_path / "slot0")], check=True)
    with spice.slot(tmp_path, 1, looks=3) as index:
        assert index == 0
