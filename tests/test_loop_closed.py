"""Judgement of the whole-transistor closed run"""

import math

import numpy as np
import pytest

from ketzo import lock, measure, spice
from ketzo.benches import loop

VDD = 1.8
PERIOD = 1 / loop.REFERENCE_HZ
DELAY = 20e-9
EDGE = 50e-12


def pulses(starts, width):
    """Corner times and levels of 0 to VDD pulses that start at starts."""
    times, levels = [0.0], [0.0]
    for start in starts:
        times += [start, start + EDGE, start + width, start + width + EDGE]
        levels += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(levels)


def closed_wave(errors, cycles):
    """ref as the closed run drives it from DELAY, and fb rising errors[k] after each ref edge."""
    ref_starts = DELAY + PERIOD * np.arange(cycles)
    ref_time, ref_level = pulses(ref_starts, PERIOD / 2 - EDGE)
    fb_time, fb_level = pulses(ref_starts + np.asarray(errors), PERIOD / 4)
    stop = DELAY + cycles * PERIOD
    time = np.unique(np.concatenate([ref_time, fb_time, [stop]]))
    return time, np.interp(time, ref_time, ref_level), np.interp(time, fb_time, fb_level)


def decaying(cycles, tau=21):
    """fb 1 ns early at the first edge, settling with the slow mode's time constant in cycles."""
    return -1e-9 * np.exp(-np.arange(cycles) / tau)


def test_closed_errors_known_answer():
    print("errors of -1 ns, -0.5 ns, 10 ps and 3 ps")
    errors = np.array([-1e-9, -0.5e-9, 10e-12, 3e-12] + [0.0] * 56)
    found, counts, rising = loop.closed_errors(*closed_wave(errors, 60), VDD, 60)
    assert found.size == 60 and np.all(counts == 1)
    assert found[:4] == pytest.approx(errors[:4], abs=1e-15)
    assert rising[0] == pytest.approx(DELAY + EDGE / 2)


def test_closed_errors_short_run_fails():
    print("a run that gives 59 cycles of 60")
    time, ref, fb = closed_wave(np.zeros(59), 59)
    with pytest.raises(measure.MeasureError, match="59 reference cycles of 60"):
        loop.closed_errors(time, ref, fb, VDD, 60)


def test_closed_errors_count_a_missing_fb_edge():
    print("fb misses cycle 30")
    time, ref, fb = closed_wave(np.zeros(60), 60)
    gap = (time > DELAY + 30 * PERIOD - 1e-9) & (time < DELAY + 31 * PERIOD - 1e-9)
    fb[gap] = 0.0
    errors, counts, _ = loop.closed_errors(time, ref, fb, VDD, 60)
    assert counts[30] == 0 and math.isnan(errors[30])
    assert np.count_nonzero(counts != 1) == 1


@pytest.mark.parametrize("cycles, held", [(110, False), (loop.CLOSED_CYCLES, True)])
def test_the_slow_mode_needs_the_longer_run(cycles, held):
    # The last 50 of 110 cycles span 1 ns (exp(-60 / 21) - exp(-109 / 21)) = 51.8 ps, and of 185
    # cycles 1 ns (exp(-135 / 21) - exp(-184 / 21)) = 1.45 ps, against 5 ps.
    print(f"{cycles} cycles of a 21-cycle slow mode")
    errors, counts, _ = loop.closed_errors(*closed_wave(decaying(cycles), cycles), VDD, cycles)
    span = np.ptp(errors[-lock.HELD_CYCLES:])
    print(f"last 50 span {span * 1e12:.2f} ps")
    assert span == pytest.approx(1e-9 * (math.exp(-(cycles - 50) / 21) - math.exp(-(cycles - 1) / 21)), rel=1e-6)
    assert lock.settled(errors, counts) is held


def test_the_closed_deck_is_bounded_by_a_count(monkeypatch, tmp_path):
    print(f"closed deck of {loop.CLOSED_CYCLES} cycles")
    decks = []
    monkeypatch.setattr(spice, "run", lambda text, folder, name, points=None: decks.append(text) or "")
    bench = loop.Bench(tmp_path, "h.sp", "n.sp", VDD)
    bench.divider = {"xpll.xdiv.x1": 0.0, "xpll.xdiv.ck": VDD, "xpll.xdiv.xj0": VDD, "fb": VDD}
    stop = DELAY + loop.CLOSED_CYCLES * PERIOD
    ref = f"pulse(0 {VDD:g} {DELAY:.6g} 50p 50p {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})"
    with pytest.raises(spice.SimulationError, match="transient iterations"):
        bench.simulate("closed", 3, ref, stop, 0.99, bench.start())
    text, points = spice.bounded(decks[0])
    assert "stop after" in text
    assert stop / loop.STEP < points <= 2 * stop / loop.STEP + 1000
