"""Runs of one band in one ngspice process, and the bench's choice of bands"""

import re

import numpy as np
import pytest

from ketzo import held, oscillator, spice
from ketzo.benches import vco
from ketzo.measure import MeasureError


def wave_text(hertz, stop, ph0_divide=1, samples=4001):
    """A wrdata table of a ring at hertz from 1 ns on, with ph0 at hertz / ph0_divide."""
    time = np.linspace(0, stop, samples)
    running = time >= 1e-9
    ring = 0.45 * np.sin(2 * np.pi * hertz * time) * running
    phase = np.where(np.sin(2 * np.pi * hertz / ph0_divide * time) > 0, 1.8, 0.0) * running
    rows = [" time v(ph0) v(o0p) v(o0n)"]
    rows += [f" {t:.10e} {p:.10e} {1.35 + r:.10e} {1.35 - r:.10e}" for t, p, r in zip(time, phase, ring)]
    return "\n".join(rows) + "\n"


def fake_run(decks, hertz=800e6, short=None):
    """A stand-in for spice.run that keeps each deck and writes every wave it names."""
    def run(deck, folder, name, points=None):
        decks.append(deck)
        for step, stop, wave in re.findall(r"^tran (\S+) (\S+)\nwrdata (\S+) ", deck, re.M):
            stop = float(stop)
            end = stop / 2 if short and wave.endswith(short) else stop
            with open(wave, "w") as stream:
                stream.write(wave_text(hertz, end))
        return ""
    return run


# control levels

def test_flat_levels_keep_their_corner_past_any_stop():
    print("flat run at 0.8 V")
    values = oscillator.levels(0.8)
    assert values[1] == values[3] == values[5] == 0.8
    assert values[2] >= 1e-3 and values[4] > values[2]


@pytest.mark.parametrize("size", [0.02, -0.02])
def test_stepped_levels_step_by_their_size(size):
    print(f"step of {size} V at 5 ns")
    values = oscillator.levels(1.0, 5e-9, size)
    assert values == pytest.approx((0.0, 1.0, 5e-9, 1.0, 5e-9 + oscillator.SERVO_EDGE, 1.0 + size))
    assert oscillator.pwl(values).startswith("pwl(0 1 5e-09 1 ")


# one process, several runs

def test_sequence_runs_every_transient_in_one_held_deck(signoff_files, monkeypatch):
    print("three runs of band 3 in one deck")
    decks = []
    monkeypatch.setattr(spice, "run", fake_run(decks))
    runs = [("800mv", oscillator.levels(0.8), 12e-9, 25e-12), ("1200mv", oscillator.levels(1.2), 10e-9, 20e-12),
            ("step", oscillator.levels(1.0, 6e-9, 0.02), 20e-9, 22e-12)]
    found = oscillator.sequence(signoff_files, "band3", 3, 1.8, 27.0, runs)
    assert list(found) == ["800mv", "1200mv", "step"]
    (deck,) = decks
    assert len(re.findall(r"^tran ", deck, re.M)) == 3
    assert re.findall(r"^alter @vcontrol\[pwl\] = \[ (.*) \]$", deck, re.M) == [
        "0 1.2 0.001 1.2 0.00100000002 1.2", "0 1 6e-09 1 6.02e-09 1.02"]
    assert re.search(r"^vcontrol vsource 0 pwl\(0 0\.8 ", deck, re.M)
    assert held.held_nodes(deck) >= set(held.ring(1.8))
    assert found["1200mv"]["time"][-1] == pytest.approx(10e-9)


def test_sequence_fails_on_a_wave_that_stops_short(signoff_files, monkeypatch):
    print("the second run's wave ends at half its stop time")
    monkeypatch.setattr(spice, "run", fake_run([], short="_1200mv.txt"))
    runs = [("800mv", oscillator.levels(0.8), 12e-9, 25e-12), ("1200mv", oscillator.levels(1.2), 10e-9, 20e-12)]
    with pytest.raises(spice.SimulationError, match="short"):
        oscillator.sequence(signoff_files, "band3", 3, 1.8, 27.0, runs)


def test_sequence_fails_on_a_missing_wave_or_a_repeated_label(signoff_files, monkeypatch):
    print("a run that writes nothing, and two runs with one label")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, points=None: "")
    runs = [("800mv", oscillator.levels(0.8), 12e-9, 25e-12)]
    with pytest.raises(MeasureError):
        oscillator.sequence(signoff_files, "band3", 3, 1.8, 27.0, runs)
    with pytest.raises(spice.SimulationError, match="label"):
        oscillator.sequence(signoff_files, "band3", 3, 1.8, 27.0, runs + runs)


def test_sweep_gives_each_point_its_frequency(signoff_files, monkeypatch):
    print("band 2 at 0.8 and 1.2 V, a ring at 700 MHz in every run")
    decks = []
    monkeypatch.setattr(spice, "run", fake_run(decks, hertz=700e6))
    found, pole = oscillator.sweep(signoff_files, "band2", 2, [0.8, 1.2], 1.8, 27.0)
    assert len(decks) == 1 and pole is None
    for vctrl in (0.8, 1.2):
        assert found[vctrl][0] == pytest.approx(700e6, rel=1e-3) and found[vctrl][1]


# frequency of one run

def test_frequency_of_a_ring_and_its_phase():
    print("ring and ph0 at 810 MHz over 12 ns")
    data = spice_data(810e6, 12e-9)
    hertz, followed = oscillator.frequency_of(data, "run", 1.8)
    assert hertz == pytest.approx(810e6, rel=1e-3) and followed


def test_frequency_of_a_phase_that_falls_behind_is_the_ring():
    print("ring at 1.2 GHz, ph0 at half of it")
    hertz, followed = oscillator.frequency_of(spice_data(1.2e9, 12e-9, ph0_divide=2), "run", 1.8)
    assert hertz == pytest.approx(1.2e9, rel=1e-3) and not followed


def test_frequency_of_a_short_run_asks_for_another():
    print("ring at 400 MHz with 3 cycles after the settling time")
    hertz, guess = oscillator.frequency_of(spice_data(400e6, oscillator.SETTLE + 8e-9), "run", 1.8)
    assert hertz is None and guess == pytest.approx(0.9 * 400e6, rel=1e-2)


def test_frequency_of_a_garbled_wave_fails():
    print("wave without ph0, and one with a single ring cycle")
    data = spice_data(800e6, 12e-9)
    del data["v(ph0)"]
    with pytest.raises(MeasureError):
        oscillator.frequency_of(data, "run", 1.8)
    with pytest.raises(spice.SimulationError):
        oscillator.frequency_of(spice_data(200e6, oscillator.SETTLE + 6e-9), "run", 1.8)


def spice_data(hertz, stop, ph0_divide=1):
    lines = wave_text(hertz, stop, ph0_divide, samples=20001).splitlines()
    names = lines[0].split()
    table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    return {name: table[:, index] for index, name in enumerate(names)}


# the bench's bands

def test_lock_candidates_keep_only_a_near_tie():
    print("eight bands 8% apart, middles of bands 3 and 4 at 756 and 817 MHz, then 770 and 831 MHz")
    low = [560e6 * 1.08 ** band for band in range(8)]
    high = [value * 1.15 for value in low]
    assert vco.lock_candidates(low, high) == [4]
    tie = 769.8 / 756.5
    assert vco.lock_candidates([value * tie for value in low], [value * tie for value in high]) == [3, 4]
    assert vco.lock_candidates(low[::-1], high[::-1]) == [3]


def test_lock_candidates_reject_a_garbled_end():
    print("a band with a low end of 0")
    low = [600e6 * 1.08 ** band for band in range(8)]
    high = [value * 1.15 for value in low]
    low[2] = 0.0
    with pytest.raises(ValueError):
        vco.lock_candidates(low, high)


def test_servo_bands_are_the_ends_unless_all_are_asked(monkeypatch):
    print("KETZO_SERVO_BANDS unset, all, and garbled")
    monkeypatch.delenv("KETZO_SERVO_BANDS", raising=False)
    assert vco.servo_bands() == (0, 7)
    monkeypatch.setenv("KETZO_SERVO_BANDS", "all")
    assert vco.servo_bands() == tuple(range(8))
    monkeypatch.setenv("KETZO_SERVO_BANDS", "7")
    with pytest.raises(spice.SimulationError):
        vco.servo_bands()


def test_sequence_sets_each_run_temperature(signoff_files, monkeypatch):
    print("runs at 27, 125 and -40 C in one deck")
    decks = []
    monkeypatch.setattr(spice, "run", fake_run(decks))
    found = oscillator.temperatures(signoff_files, "lock", 4, 0.95, 1.8, [27.0, 125.0, -40.0])
    assert found == pytest.approx({27.0: 800e6, 125.0: 800e6, -40.0: 800e6}, rel=1e-3)
    (deck,) = decks
    assert re.search(r"^\.temp 27(\.0)?$", deck, re.M)
    assert re.findall(r"^option temp=(\S+)$", deck, re.M) == ["125", "-40"]
    assert deck.index("option temp=125") < deck.index("lock_1.txt") < deck.index("option temp=-40")
