"""Two-run lock tests"""

import numpy as np
import pytest

from ketzo import lock
from ketzo.measure import MeasureError

PERIOD = 20e-9


def reference(cycles, start=1e-9):
    rising = start + np.arange(cycles + 1) * PERIOD
    return rising, rising + PERIOD / 2


def windows(errors, start=1e-9):
    """Ref rising and falling edges and fb edges with the given errors, one cycle each.

    The first falling edge comes before the first counted rising edge, so cycle k holds rising edge k + 1.
    """
    errors = np.asarray(errors, dtype=float)
    rising = start + np.arange(errors.size + 2) * PERIOD
    falling = rising - PERIOD / 2
    fb = rising[1:errors.size + 1] + errors
    return rising, falling[1:errors.size + 2], fb


# cycle_errors

def test_cycle_errors_known_answer():
    errors = np.array([1e-9, 0.5e-9, 0.0, -0.3e-9, 40e-12])
    rising, falling, fb = windows(errors)
    found, counts = lock.cycle_errors(rising, falling, fb)
    assert found == pytest.approx(errors, abs=1e-15)
    assert list(counts) == [1] * 5


def test_cycle_errors_sign_fb_late_is_positive():
    rising, falling, fb = windows([200e-12])
    found, _ = lock.cycle_errors(rising, falling, fb)
    assert found[0] == pytest.approx(200e-12)


def test_cycle_errors_rising_window_needs_falling_edges():
    # An error near half a period lands on the right side only when the windows are the falling edges.
    errors = [9e-9, -9e-9]
    rising, falling, fb = windows(errors)
    found, counts = lock.cycle_errors(rising, falling, fb)
    assert found == pytest.approx(errors)
    swapped, _ = lock.cycle_errors(falling, rising, fb)
    assert not np.allclose(swapped[:2], errors, atol=1e-9)


def test_cycle_errors_two_edges_and_none():
    rising, falling, fb = windows([0.0, 0.0, 0.0])
    fb = np.sort(np.append(np.delete(fb, 2), rising[1] + 3e-9))
    found, counts = lock.cycle_errors(rising, falling, fb)
    assert list(counts) == [2, 1, 0]
    assert np.isnan(found[0]) and np.isnan(found[2])


@pytest.mark.parametrize("damage", ["nan", "backwards", "empty", "text", "two rising"])
def test_cycle_errors_garbled(damage):
    rising, falling, fb = windows([0.0, 0.0, 0.0])
    if damage == "nan":
        fb[1] = np.nan
    elif damage == "backwards":
        falling = falling[::-1]
    elif damage == "empty":
        falling = []
    elif damage == "text":
        rising = ["early", "late"]
    elif damage == "two rising":
        rising = np.sort(np.append(rising, rising[1] + 1e-9))
    with pytest.raises(MeasureError):
        lock.cycle_errors(rising, falling, fb)


# settled

def test_settled_flat_tail_passes():
    errors = np.full(60, 12e-12) + np.linspace(0, 2e-12, 60)
    assert lock.settled(errors, np.ones(60))


def test_settled_oscillation_fails():
    # a 200 ps oscillation at 2.5 MHz, sampled at 50 MHz
    k = np.arange(100)
    errors = 200e-12 * np.sin(2 * np.pi * 2.5e6 * k * PERIOD)
    assert not lock.settled(errors, np.ones(100))


def test_settled_settling_tail_fails():
    errors = 25e-12 * np.exp(-np.arange(60) / 20)
    assert not lock.settled(errors, np.ones(60))


def test_settled_bound():
    assert not lock.settled(np.full(50, 260e-12), np.ones(50))
    assert not lock.settled(np.full(50, -260e-12), np.ones(50))
    assert lock.settled(np.full(50, -240e-12), np.ones(50))


def test_settled_two_edges_fail():
    counts = np.ones(50)
    counts[30] = 2
    assert not lock.settled(np.zeros(50), counts)


def test_settled_short_raises():
    with pytest.raises(MeasureError):
        lock.settled(np.zeros(40), np.ones(40))
    with pytest.raises(MeasureError):
        lock.settled(np.zeros(50), np.ones(49))


# trend and offset

def test_frequency_offset_known_answer():
    # fb 0.1 % fast arrives 20 ps earlier each cycle
    slope = -PERIOD * 0.001 / 1.001
    errors = 50e-12 + slope * np.arange(3)
    assert lock.frequency_offset(errors, PERIOD) == pytest.approx(0.001, rel=1e-9)
    assert lock.frequency_offset(-errors, PERIOD) == pytest.approx(-0.001, rel=3e-3)


def test_frequency_offset_short_raises():
    with pytest.raises(MeasureError):
        lock.frequency_offset([1e-12, 2e-12], PERIOD)
    with pytest.raises(MeasureError):
        lock.frequency_offset([1e-12, np.nan, 2e-12], PERIOD)


# step correction

def loop_errors(step, slope, step_cycle=3, cycles=10, settle=0.6):
    """A trend with a step that the loop takes back by the given share each cycle."""
    k = np.arange(cycles)
    errors = 20e-12 + slope * k
    after = k >= step_cycle
    errors[after] += -step * (1 - settle) ** (k[after] - step_cycle)
    return errors


@pytest.mark.parametrize("step", [0.5e-9, -0.5e-9, 1e-9])
@pytest.mark.parametrize("slope", [30e-12, -30e-12])
def test_corrects_step_both_signs(step, slope):
    assert lock.corrects_step(loop_errors(step, slope), step, 3)


@pytest.mark.parametrize("step", [0.5e-9, -0.5e-9])
@pytest.mark.parametrize("slope", [30e-12, -30e-12])
def test_uncorrected_step_fails(step, slope):
    # a loop that pushes the step further away
    assert not lock.corrects_step(loop_errors(step, slope, settle=-0.1), step, 3)


def test_step_of_wrong_sign_fails():
    assert not lock.corrects_step(loop_errors(-0.5e-9, 0.0), 0.5e-9, 3)


def test_trend_alone_does_not_pass():
    # Drift of 100 ps a cycle toward zero with no response to the step must fail.
    errors = -1e-9 + 100e-12 * np.arange(10)
    errors[3:] -= 0.5e-9
    assert not lock.corrects_step(errors, 0.5e-9, 3)


def test_step_correction_known_answer():
    first, final = lock.step_correction(loop_errors(1e-9, 10e-12, settle=0.5), 1e-9, 3)
    assert first == pytest.approx(-1e-9)
    assert final == pytest.approx(-1e-9 * 0.5 ** 6)


def test_step_before_trend_raises():
    with pytest.raises(MeasureError):
        lock.corrects_step(np.zeros(10), 0.5e-9, 2)
    with pytest.raises(MeasureError):
        lock.corrects_step(np.zeros(10), 0.0, 3)


# whole verdict

def settling_run(cycles=135):
    k = np.arange(cycles)
    return 1e-9 * np.exp(-k / 8) * np.cos(k / 6) + 5e-12, np.ones(cycles, dtype=int)


def test_lock_held_passes():
    held, parts = lock.lock_held(settling_run(), (loop_errors(0.5e-9, 5e-12), np.ones(10)), 0.5e-9, 3)
    assert held and all(parts.values())


def test_lock_held_extra_fb_edge_fails():
    errors, counts = settling_run()
    counts[5] = 2
    held, parts = lock.lock_held((errors, counts), (loop_errors(0.5e-9, 5e-12), np.ones(10)), 0.5e-9, 3)
    assert not held and not parts["settling_counts"]
    run_counts = np.ones(10)
    run_counts[7] = 0
    held, parts = lock.lock_held(settling_run(), (loop_errors(0.5e-9, 5e-12), run_counts), 0.5e-9, 3)
    assert not held and not parts["transistor_counts"]


def test_lock_held_oscillating_settling_fails():
    k = np.arange(135)
    errors = 200e-12 * np.sin(2 * np.pi * 2.5e6 * k * PERIOD)
    held, parts = lock.lock_held((errors, np.ones(135)), (loop_errors(0.5e-9, 5e-12), np.ones(10)), 0.5e-9, 3)
    assert not held and not parts["settled"]


# model agreement

def test_step_error_pct_known_answer():
    measured = np.array([-1.0e-9, -0.6e-9, -0.3e-9])
    predicted = np.array([-1.0e-9, -0.5e-9, -0.3e-9])
    assert lock.step_error_pct(measured, predicted, 1e-9) == pytest.approx(10.0)
    assert lock.step_error_pct(predicted, measured, -0.5e-9) == pytest.approx(20.0)


def test_step_error_pct_takes_the_worst_in_either_order():
    first = np.array([0.0, 0.2e-9, 0.0])
    second = np.array([0.05e-9, 0.0, 0.0])
    assert lock.step_error_pct(first, second, 1e-9) == pytest.approx(20.0)
    assert lock.step_error_pct(first[::-1], second[::-1], 1e-9) == pytest.approx(20.0)


def test_step_error_pct_garbled():
    with pytest.raises(MeasureError):
        lock.step_error_pct([0.0, 1.0], [0.0], 1e-9)
    with pytest.raises(MeasureError):
        lock.step_error_pct([0.0, np.nan], [0.0, 0.0], 1e-9)
    with pytest.raises(MeasureError):
        lock.step_error_pct([0.0], [0.0], 0.0)


# power

def test_mean_power_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    current = -np.where(t < 50e-9, 2e-3, 4e-3)
    assert lock.mean_power(t, current, 50e-9, 100e-9, 1.8) == pytest.approx(7.2e-3, rel=1e-3)
    assert lock.mean_power(t, current, 0, 40e-9, 1.8) == pytest.approx(3.6e-3, rel=1e-3)


def test_mean_power_empty_window_raises():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        lock.mean_power(t, -np.ones(11), 20e-9, 30e-9, 1.8)
    with pytest.raises(MeasureError):
        lock.mean_power(t, -np.ones(10), 0, 10e-9, 1.8)


# filter fit

def admittances(r1, c1, c2, hertz):
    s = 2j * np.pi * np.asarray(hertz)
    return s * c2 + s * c1 / (1 + s * r1 * c1)


HERTZ = (1e3, 300e3, 3e6, 100e6)


@pytest.mark.parametrize("values", [(17e3, 30e-12, 0.75e-12), (34e3, 15e-12, 1.5e-12)])
def test_filter_values_known_answer(values):
    found = lock.filter_values(HERTZ, admittances(*values, HERTZ))
    assert found == pytest.approx(values, rel=2e-3)


def test_filter_values_garbled():
    good = admittances(17e3, 30e-12, 0.75e-12, HERTZ)
    with pytest.raises(MeasureError):
        lock.filter_values(HERTZ[:3], good)
    with pytest.raises(MeasureError):
        lock.filter_values(HERTZ[::-1], good)
    with pytest.raises(MeasureError):
        lock.filter_values(HERTZ, -good)
    with pytest.raises(MeasureError):
        lock.filter_values(HERTZ, np.where(np.arange(4) == 2, np.nan, good))


# bench helpers

def test_fitted_curve_matches_the_model():
    from ketzo import model
    from ketzo.benches import model as bench
    oscillator = model.Oscillator((0.8, 1.0, 1.2), {3: (600e6, 790e6, 930e6)}, 200e6, 0.0)
    f0, f1, f2 = bench.fitted_curve(oscillator, 3)
    for volts in (0.8, 0.93, 1.2):
        dv = volts - model.VMID
        assert f0 + f1 * dv + f2 * dv * dv == pytest.approx(oscillator.frequency(3, volts), rel=1e-9)


def test_reference_steps_from_the_step_cycle():
    from ketzo import measure
    from ketzo.benches import model as bench
    text = bench.reference_pwl(17e-9, 1.8)
    values = [float(item) for item in text[4:-1].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    rising = measure.edges(t, v, 0.9)
    intervals = np.diff(rising)
    assert rising[0] == pytest.approx(17e-9)
    assert intervals[bench.STEP_CYCLE - 1] == pytest.approx(PERIOD + bench.REF_STEP)
    assert np.delete(intervals, bench.STEP_CYCLE - 1) == pytest.approx(PERIOD)


def test_subcircuit_extraction():
    from ketzo import spice
    from ketzo.benches import model as bench
    text = bench.subcircuit("ring_core.sp", "ring_fitted")
    assert text.startswith(".subckt ring_fitted") and text.rstrip().endswith(".ends ring_fitted")
    with pytest.raises(spice.SimulationError):
        bench.subcircuit("ring_core.sp", "nothing_here")
