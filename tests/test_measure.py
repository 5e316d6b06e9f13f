"""Measurement tests."""

from pathlib import Path

import numpy as np
import pytest

from ketzo import measure
from ketzo.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
PULSE = CASES / "wrdata_pulse.txt"
PERIOD = 1 / 700e6
REF_PERIOD = 20e-9


def sine(frequency, cycles, points=50, phase=0.3):
    t = np.arange(int(cycles * points)) / (frequency * points)
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t + phase)


def reference(count):
    return np.arange(count) * REF_PERIOD


# read_wrdata

def test_read_wrdata_columns():
    data = measure.read_wrdata(PULSE)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(20e-9)
    assert len(data["v(a)"]) == len(data["time"]) == len(data["v(b)"])
    assert data["v(a)"].max() == pytest.approx(1.8)


def test_read_wrdata_pulse_edges():
    data = measure.read_wrdata(PULSE)
    rising = measure.edges(data["time"], data["v(a)"], 0.9)
    falling = measure.edges(data["time"], data["v(a)"], 0.9, rising=False)
    assert rising == pytest.approx([0.5e-9, 10.5e-9], abs=1e-12)
    assert falling == pytest.approx([5.5e-9, 15.5e-9], abs=1e-12)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("damage", ["empty", "header only", "truncated line", "not a number", "nan",
                                    "time backwards", "no time column"])
def test_read_wrdata_garbled(tmp_path, damage):
    lines = PULSE.read_text().splitlines()
    if damage == "empty":
        lines = []
    elif damage == "header only":
        lines = lines[:1]
    elif damage == "truncated line":
        lines[40] = " ".join(lines[40].split()[:2])
    elif damage == "not a number":
        lines[40] = lines[40].replace("e-", "x-", 1)
    elif damage == "nan":
        fields = lines[40].split()
        lines[40] = " ".join(fields[:2] + ["nan"])
    elif damage == "time backwards":
        lines[40], lines[41] = lines[41], lines[40]
    elif damage == "no time column":
        lines = [" ".join(line.split()[1:]) for line in lines]
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


# edges

def test_edges_sine():
    phase = 0.3
    t, v = sine(700e6, 20, phase=phase)
    rising = measure.edges(t, v, 0.9)
    falling = measure.edges(t, v, 0.9, rising=False)
    first_rise = (1 - phase / (2 * np.pi)) * PERIOD
    expected_rising = first_rise + PERIOD * np.arange(rising.size)
    expected_falling = first_rise - PERIOD / 2 + PERIOD * np.arange(falling.size)
    assert rising.size == 20 and falling.size == 20
    assert np.max(np.abs(rising - expected_rising)) < 1e-3 * PERIOD
    assert np.max(np.abs(falling - expected_falling)) < 1e-3 * PERIOD


def test_edges_sample_on_level():
    t = np.arange(9.0)
    v = [0, 1, 3, 1, 0, 1, 0, 0.5, 1]
    assert measure.edges(t, v, 1) == pytest.approx([1])
    assert measure.edges(t, v, 1, rising=False) == pytest.approx([3])


def test_edges_level_between_samples():
    t = [0, 1e-9, 2e-9, 3e-9]
    v = [0, 0.4, 1.6, 1.8]
    assert measure.edges(t, v, 0.9) == pytest.approx([1e-9 + 0.5 / 1.2 * 1e-9], rel=1e-9)


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 1, 2], [0, 1, 0, 1]),
    ([0, 2, 1, 3], [0, 1, 0, 1]),
    ([0, 1, 2, 3], [0, np.nan, 0, 1]),
    ([0, np.inf, 2, 3], [0, 1, 0, 1]),
])
def test_edges_garbled(t, v):
    with pytest.raises(MeasureError):
        measure.edges(t, v, 0.5)


# periods and frequency

def test_periods():
    assert measure.periods([0, 1e-9, 2.5e-9]) == pytest.approx([1e-9, 1.5e-9])


@pytest.mark.parametrize("times", [[1e-9], [], [0, 2e-9, 1e-9], [0, 1e-9, np.nan]])
def test_periods_garbled(times):
    with pytest.raises(MeasureError):
        measure.periods(times)


def test_frequency_sine():
    t, v = sine(700e6, 30)
    assert measure.frequency(t, v, 0.9) == pytest.approx(700e6, rel=1e-6)


def test_frequency_after_settle():
    t_slow, v_slow = sine(500e6, 10, phase=0)
    t_fast, v_fast = sine(700e6, 20, phase=0)
    t = np.concatenate([t_slow, t_slow[-1] + t_slow[1] + t_fast])
    v = np.concatenate([v_slow, v_fast])
    settle = t_slow[-1] + 0.5 * PERIOD
    assert measure.frequency(t, v, 0.9, settle=settle) == pytest.approx(700e6, rel=1e-3)
    assert measure.frequency(t, v, 0.9) < 650e6


def test_frequency_too_few_edges():
    t, v = sine(700e6, 10)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.9, settle=t[-1] - 1.5 * PERIOD)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 2.0)


# phase_errors

def test_phase_errors_late_and_early():
    ref = reference(12)
    errors, counts = measure.phase_errors(ref, ref + 30e-12)
    assert errors == pytest.approx(np.full(10, 30e-12), abs=1e-15)
    assert list(counts) == [1] * 10
    errors, _ = measure.phase_errors(ref, ref - 45e-12)
    assert errors == pytest.approx(np.full(10, -45e-12), abs=1e-15)


def test_phase_errors_missing_and_extra():
    ref = reference(8)
    fb = list(ref + 10e-12)
    del fb[3]
    fb.append(ref[5] - 4e-9)
    fb.append(ref[5] - 6e-12)
    errors, counts = measure.phase_errors(ref, sorted(fb))
    assert list(counts) == [1, 1, 0, 1, 3, 1]
    assert np.isnan(errors[2])
    assert errors[4] == pytest.approx(-6e-12, abs=1e-15)
    assert errors[5] == pytest.approx(10e-12, abs=1e-15)


def test_phase_errors_edge_on_midpoint():
    ref = reference(5)
    fb = [ref[1], (ref[1] + ref[2]) / 2, ref[3]]
    errors, counts = measure.phase_errors(ref, fb)
    assert list(counts) == [1, 1, 1]
    assert errors[1] == pytest.approx(-REF_PERIOD / 2)


def test_phase_errors_no_feedback():
    errors, counts = measure.phase_errors(reference(6), [])
    assert list(counts) == [0] * 4
    assert np.all(np.isnan(errors))


@pytest.mark.parametrize("ref, fb", [
    ([0, 20e-9], [0, 20e-9]),
    ([0, 20e-9, 20e-9, 40e-9], [10e-12]),
    ([0, 20e-9, 40e-9], [np.nan]),
    ([0, 20e-9, 40e-9], [30e-9, 10e-9]),
])
def test_phase_errors_garbled(ref, fb):
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, fb)


# lock_held

def locked_feedback(count, seed=7):
    generator = np.random.default_rng(seed)
    return reference(count) + 40e-12 + generator.uniform(-5e-12, 5e-12, count)


def test_lock_held_locked():
    ref = reference(80)
    assert measure.lock_held(ref, locked_feedback(80)) is True


def test_lock_held_ignores_early_cycles():
    ref = reference(80)
    fb = locked_feedback(80)
    fb[5] += 3e-9
    fb = np.delete(fb, 10)
    assert measure.lock_held(ref, fb) is True


def test_lock_held_missing_edge():
    ref = reference(80)
    fb = np.delete(locked_feedback(80), 60)
    assert measure.lock_held(ref, fb) is False


def test_lock_held_extra_edge():
    ref = reference(80)
    fb = np.sort(np.append(locked_feedback(80), ref[60] + 5e-9))
    assert measure.lock_held(ref, fb) is False


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_held_large_error(sign):
    ref = reference(80)
    assert measure.lock_held(ref, ref + sign * 300e-12) is False
    assert measure.lock_held(ref, ref + sign * 240e-12) is True


def test_lock_held_wander():
    ref = reference(80)
    swing = np.where(np.arange(80) % 2, 30e-12, -30e-12)
    assert measure.lock_held(ref, ref + swing) is False
    assert measure.lock_held(ref, ref + swing / 2) is True


def test_lock_held_too_few_cycles():
    ref = reference(51)
    with pytest.raises(MeasureError):
        measure.lock_held(ref, ref + 10e-12)
    assert measure.lock_held(reference(52), reference(52) + 10e-12) is True


# zero_charge_offset

def test_zero_charge_offset_rising():
    offsets = np.array([20, -20, 0, 10, -10]) * 1e-12
    charges = 2e3 * (offsets - 3e-12)
    assert measure.zero_charge_offset(offsets, charges) == pytest.approx(3e-12, abs=1e-18)


def test_zero_charge_offset_falling():
    offsets = np.array([-20, -10, 0, 10, 20]) * 1e-12
    charges = [5e-15, 3e-15, 1e-15, -3e-15, -8e-15]
    assert measure.zero_charge_offset(offsets, charges) == pytest.approx(2.5e-12, abs=1e-18)


def test_zero_charge_offset_sample_at_zero():
    offsets = [-2, -1, 0, 1, 2]
    assert measure.zero_charge_offset(offsets, [-4, -1, 0, 2, 3]) == 0
    assert measure.zero_charge_offset(offsets, [0, 1, 2, 3, 4]) == -2


def test_zero_charge_offset_not_monotonic_elsewhere():
    assert measure.zero_charge_offset([0, 1, 2, 3], [-1, -3, 1, 0.5]) == pytest.approx(1.75)


@pytest.mark.parametrize("offsets, charges", [
    ([0, 1, 2], [1, 2, 3]),
    ([0, 1, 2], [-1, -2, -3]),
    ([0, 1, 2, 3], [-1, 1, -1, 1]),
    ([0, 1, 2], [-1, 0, 0]),
    ([0], [0]),
    ([0, 1, 2], [-1, 1]),
    ([0, 1, 1], [-1, 1, 2]),
    ([0, 1, 2], [-1, np.nan, 1]),
])
def test_zero_charge_offset_garbled(offsets, charges):
    with pytest.raises(MeasureError):
        measure.zero_charge_offset(offsets, charges)


# band_figures

def test_band_figures_worst_pair_first():
    figures = measure.band_figures([560e6, 650e6, 720e6], [690e6, 770e6, 850e6])
    assert figures["fmin_mhz"] == pytest.approx(560)
    assert figures["fmax_mhz"] == pytest.approx(850)
    assert figures["overlap_min_pct"] == pytest.approx(40 / 1.2)
    assert figures["fine_ratio_min"] == pytest.approx(850 / 720)


def test_band_figures_worst_pair_last():
    figures = measure.band_figures([560e6, 630e6, 730e6], [680e6, 760e6, 880e6])
    assert figures["overlap_min_pct"] == pytest.approx(30 / 1.3)
    assert figures["fmin_mhz"] == pytest.approx(560)
    assert figures["fmax_mhz"] == pytest.approx(880)


def test_band_figures_gap_is_negative():
    figures = measure.band_figures([560e6, 700e6], [680e6, 820e6])
    assert figures["overlap_min_pct"] == pytest.approx(-20 / 1.2)


@pytest.mark.parametrize("low, high", [
    ([650e6, 560e6, 720e6], [770e6, 680e6, 850e6]),
    ([560e6, 650e6], [680e6, 640e6]),
    ([560e6, 650e6], [680e6, 770e6, 850e6]),
    ([560e6], [680e6]),
    ([560e6, np.nan], [680e6, 770e6]),
])
def test_band_figures_garbled(low, high):
    with pytest.raises(MeasureError):
        measure.band_figures(low, high)


# worst_magnitude

@pytest.mark.parametrize("values, worst", [
    ([-80, 50], -80),
    ([50, -80], -80),
    ([80, -50], 80),
    ([-50, 80], 80),
    ([3], 3),
])
def test_worst_magnitude(values, worst):
    assert measure.worst_magnitude(values) == worst


@pytest.mark.parametrize("values", [[], [1, np.nan], [np.inf], ["x"]])
def test_worst_magnitude_garbled(values):
    with pytest.raises(MeasureError):
        measure.worst_magnitude(values)


def test_positive_hertz_takes_a_frequency_and_refuses_the_rest():
    print("a frequency passes, and a missing, garbled, zero or negative one fails")
    assert measure.positive_hertz("band 3", "8.001e8") == pytest.approx(800.1e6)
    assert measure.positive_hertz("band 3", 4e8) == pytest.approx(4e8)
    for bad in (None, "", "fast", float("nan"), float("inf"), 0.0, -8e8):
        with pytest.raises(measure.MeasureError):
            measure.positive_hertz("band 3", bad)


# Frequency against a stepped line

SPANS = ((20e-9, 32e-9), (45e-9, 57e-9), (70e-9, 82e-9))


def stepped_ring(slope, drift=0.0, base=800e6, level=0.6, size=-3e-3, settle=2e-9):
    """A ring whose frequency follows a line stepped by size from 32 to 57 ns with a first-order settle."""
    t = np.arange(0, 82e-9, 25e-12)
    line = level + drift * t
    for edge, sign in ((32e-9, 1), (57e-9, -1)):
        after = t > edge
        line[after] += sign * size * (1 - np.exp(-(t[after] - edge) / settle))
    hertz = base + slope * (line - level)
    phase = 2 * np.pi * np.cumsum(hertz) * 25e-12
    return t, np.sin(phase), line


@pytest.mark.parametrize("slope", [-5.8e9, 2.3e9])
def test_step_slope_gives_known_slope_and_sign(slope):
    t, ring, line = stepped_ring(slope)
    change, moved, found, level = measure.step_slope(t, ring, line, SPANS)
    assert found == pytest.approx(slope, rel=0.01)
    assert moved == pytest.approx(-3e-3, rel=0.01)
    assert level == pytest.approx(0.6, abs=1e-5)
    assert np.sign(change) == np.sign(slope * moved)


def test_step_slope_takes_out_a_linear_drift():
    # 10 mV/us of drift in the line moves the ring by 58 kHz from window to window
    t, ring, line = stepped_ring(-5.8e9, drift=1e4)
    assert measure.step_slope(t, ring, line, SPANS)[2] == pytest.approx(-5.8e9, rel=0.01)


def test_step_slope_line_that_does_not_move():
    t = np.arange(0, 82e-9, 25e-12)
    with pytest.raises(MeasureError, match="did not move"):
        measure.step_slope(t, np.sin(2 * np.pi * 800e6 * t), np.full(t.size, 0.6), SPANS)


@pytest.mark.parametrize("spans", [SPANS[:2], ((20e-9, 32e-9), (30e-9, 57e-9), (70e-9, 82e-9)), "spans",
                                   ((20e-9, 32e-9), (45e-9, float("nan")), (70e-9, 82e-9))])
def test_step_slope_garbled_spans(spans):
    t, ring, line = stepped_ring(-5.8e9)
    with pytest.raises(MeasureError):
        measure.step_slope(t, ring, line, spans)


def test_step_slope_too_few_cycles():
    t, ring, line = stepped_ring(-5.8e9)
    with pytest.raises(MeasureError, match="ring cycles"):
        measure.step_slope(t, ring, line, ((20e-9, 22e-9), (45e-9, 57e-9), (70e-9, 82e-9)))


def test_step_slope_garbled_inputs():
    t, ring, line = stepped_ring(-5.8e9)
    with pytest.raises(MeasureError):
        measure.step_slope(t, ring[:-1], line, SPANS)
    with pytest.raises(MeasureError):
        measure.step_slope(t, ring, np.where(t > 40e-9, np.nan, line), SPANS)
    with pytest.raises(MeasureError):
        measure.step_slope(t[::-1], ring, line, SPANS)
