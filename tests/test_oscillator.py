"""Oscillator measurement tests."""

from pathlib import Path

import numpy as np
import pytest

from ketzo import oscillator
from ketzo.measure import MeasureError

PERIOD = 1.25e-9


def step_edges(old, new, tau, step_time, drift=0.0, stop=40e-9, offset=0.3):
    """Rising edges of a phase whose frequency moves from old to new through one pole at step_time.

    A start-up drift decays from the given fraction with a 3 ns time constant.
    """
    t = np.linspace(0, stop, 400001)
    frequency = np.where(t < step_time, old, new - (new - old) * np.exp(-(t - step_time) / tau))
    frequency = frequency + old * drift * np.exp(-t / 3e-9)
    phase = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))]) + offset
    return np.interp(np.arange(1, int(phase[-1]) + 1), phase, t)


# spacing_errors

def test_spacing_even_ring_is_zero():
    times = 3e-9 + np.arange(10) * PERIOD / 10
    assert oscillator.spacing_errors(times, PERIOD) == pytest.approx(np.zeros(10), abs=1e-18)


def test_spacing_one_late_phase():
    times = 3e-9 + np.arange(10) * PERIOD / 10
    times[4] += 2e-12
    errors = oscillator.spacing_errors(times, PERIOD)
    assert errors[3] == pytest.approx(2e-12) and errors[4] == pytest.approx(-2e-12)
    assert np.delete(errors, [3, 4]) == pytest.approx(np.zeros(8), abs=1e-18)


def test_spacing_phases_from_different_cycles():
    times = 3e-9 + np.arange(10) * PERIOD / 10
    times[7] += PERIOD
    times[2] -= 2 * PERIOD
    assert oscillator.spacing_errors(times, PERIOD) == pytest.approx(np.zeros(10), abs=1e-16)


def test_spacing_rejects_swapped_phases():
    times = 3e-9 + np.arange(10) * PERIOD / 10
    times[[3, 4]] = times[[4, 3]]
    with pytest.raises(MeasureError):
        oscillator.spacing_errors(times, PERIOD)


@pytest.mark.parametrize("times, period", [(np.zeros(9), PERIOD), (np.zeros(10), -PERIOD), (["x"] * 10, PERIOD),
                                           (np.full(10, np.nan), PERIOD)])
def test_spacing_rejects_bad_input(times, period):
    with pytest.raises(MeasureError):
        oscillator.spacing_errors(times, period)


# servo_pole

def runs(new, tau, step_time=10e-9, drift=0.02, stop=40e-9):
    """Edges of a run without the step and of one with it, both with the same start-up drift."""
    return step_edges(800e6, 800e6, tau, step_time, drift, stop), step_edges(800e6, new, tau, step_time, drift, stop)


@pytest.mark.parametrize("new", [812e6, 788e6])
def test_servo_pole_gives_back_its_time_constant(new):
    flat, stepped = runs(new, 2e-9)
    tau, old, moved = oscillator.servo_pole(flat, stepped, 10e-9)
    assert tau == pytest.approx(2e-9, rel=0.03)
    assert old == pytest.approx(800e6, rel=1e-3)
    assert moved / old == pytest.approx(new / 800e6, rel=1e-3)


def test_servo_pole_fast_and_slow_are_told_apart():
    fast = oscillator.servo_pole(*runs(810e6, 0.5e-9), 10e-9)[0]
    slow = oscillator.servo_pole(*runs(810e6, 1e-9), 10e-9)[0]
    assert fast == pytest.approx(0.5e-9, rel=0.05)
    assert slow == pytest.approx(1e-9, rel=0.05)


def test_servo_pole_ignores_start_up_drift():
    flat, stepped = runs(810e6, 1e-9, drift=0.05)
    assert oscillator.servo_pole(flat, stepped, 10e-9)[0] == pytest.approx(1e-9, rel=0.05)


def test_servo_pole_needs_settling_time():
    flat, stepped = runs(810e6, 5e-9, stop=22e-9)
    with pytest.raises(MeasureError):
        oscillator.servo_pole(flat, stepped, 10e-9)


def test_servo_pole_needs_a_step():
    flat, stepped = runs(800e6, 1e-9)
    with pytest.raises(MeasureError):
        oscillator.servo_pole(flat, stepped, 10e-9)


def test_servo_pole_needs_runs_that_agree_before_the_step():
    flat, stepped = runs(810e6, 1e-9)
    stepped = stepped + 5e-12
    with pytest.raises(MeasureError):
        oscillator.servo_pole(flat, stepped, 10e-9)


@pytest.mark.parametrize("first, second, step", [
    (np.arange(40) * PERIOD, np.arange(40) * PERIOD, 1e-9),
    (np.arange(40) * PERIOD, np.arange(40) * PERIOD, 60e-9),
    (np.arange(40)[::-1] * PERIOD, np.arange(40) * PERIOD, 10e-9),
    ([], np.arange(40) * PERIOD, 10e-9),
    (np.arange(40) * PERIOD, np.arange(40) * PERIOD, "late"),
])
def test_servo_pole_rejects_bad_input(first, second, step):
    with pytest.raises(MeasureError):
        oscillator.servo_pole(first, second, step)


# drift

def test_drift_both_ends_and_worst_rate():
    changes = oscillator.drift({27.0: 800e6, -40.0: 776e6, 125.0: 792e6}, 27.0)
    assert changes[-40.0] == pytest.approx(-0.03) and changes[125.0] == pytest.approx(-0.01)
    assert oscillator.drift_per_kelvin(changes, 27.0) == pytest.approx(0.03 / 67)


@pytest.mark.parametrize("cold, hot", [(-0.02, 0.05), (0.05, -0.02)])
def test_drift_rate_picks_the_larger_in_either_order(cold, hot):
    rate = oscillator.drift_per_kelvin({-40.0: cold, 125.0: hot}, 27.0)
    assert abs(rate) == pytest.approx(max(abs(cold / 67), abs(hot / 98)))
    assert rate == pytest.approx(-cold / 67 if abs(cold / 67) > abs(hot / 98) else hot / 98)


def test_drift_from_an_end_has_one_side():
    changes = oscillator.drift({-40.0: 800e6, 125.0: 820e6}, -40.0)
    assert list(changes) == [125.0]
    assert oscillator.drift_per_kelvin(changes, -40.0) == pytest.approx(0.025 / 165)


@pytest.mark.parametrize("frequencies", [{-40.0: 800e6}, {125.0: 800e6}, {27.0: 0.0, 125.0: 1e9}, {27.0: "x", 125.0: 1e9}])
def test_drift_rejects_bad_input(frequencies):
    with pytest.raises(MeasureError):
        oscillator.drift(frequencies, 27.0)


# lock_point

CURVES = {0: (500e6, 580e6, 640e6), 1: (690e6, 790e6, 870e6), 2: (760e6, 870e6, 960e6)}


def test_lock_point_interpolates_in_the_nearest_band():
    band, vctrl = oscillator.lock_point(CURVES, (0.8, 1.0, 1.2), 800e6)
    assert band == 1
    assert vctrl == pytest.approx(1.0 + 0.2 * 10 / 80)


def test_lock_point_below_the_middle():
    band, vctrl = oscillator.lock_point(CURVES, (0.8, 1.0, 1.2), 600e6)
    assert band == 0
    assert vctrl == pytest.approx(1.0 + 0.2 * 20 / 60)


@pytest.mark.parametrize("curves, volts", [({}, (0.8, 1.0, 1.2)), ({1: (790e6, 700e6, 870e6)}, (0.8, 1.0, 1.2)),
                                           ({1: (690e6, 790e6)}, (0.8, 1.0, 1.2)), (CURVES, (1.2, 1.0, 0.8)),
                                           ({1: (820e6, 830e6, 870e6)}, (0.8, 1.0, 1.2))])
def test_lock_point_rejects_bad_input(curves, volts):
    with pytest.raises(MeasureError):
        oscillator.lock_point(curves, volts, 800e6)


def test_servo_pole_too_short_on_the_first_fit_says_so():
    print("record whose second half after the step holds one edge")
    before = np.arange(1, 10) * 1e-9
    after = np.concatenate([10.5e-9 + np.arange(15) * 0.5e-9, [40e-9]])
    flat = np.concatenate([before, after])
    stepped = np.concatenate([before, after - 1e-12 * np.arange(1, after.size + 1)])
    with pytest.raises(MeasureError, match="too soon"):
        oscillator.servo_pole(flat, stepped, 10e-9)


# without_rfcf

NETLIST = Path(__file__).resolve().parent / "cases" / "ring_cell_netlist.spice"


def cell_lines(text, cell):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:end + 1]


def test_without_rfcf_takes_out_exactly_the_four_devices():
    text = NETLIST.read_text()
    bare = oscillator.without_rfcf(text)
    kept = cell_lines(bare, "ring_cell")
    assert [line.split()[0] for line in kept[1:-1]] == ["xinp", "xinn", "xtails", "xloadp", "xloadn"]
    assert len(bare.splitlines()) == len(text.splitlines()) - 5
    assert not any(line.startswith("+") for line in kept)


def test_without_rfcf_leaves_other_cells_alone():
    text = NETLIST.read_text()
    assert cell_lines(oscillator.without_rfcf(text), "filter") == cell_lines(text, "filter")


def test_without_rfcf_finds_upper_case_names():
    text = NETLIST.read_text().replace("xrfp inp", "XRFP inp").replace(".subckt ring_cell", ".SUBCKT RING_CELL")
    assert "fp" not in " ".join(cell_lines(oscillator.without_rfcf(text).lower(), "ring_cell"))


@pytest.mark.parametrize("device, line", [("xrfp", "xrfp inp"), ("xcfp", "xcfp fp"), ("xrfn", "xrfn inn"),
                                          ("xcfn", "xcfn fn")])
def test_without_rfcf_fails_on_a_missing_device(device, line):
    text = NETLIST.read_text().replace(line, "xother" + line[4:])
    with pytest.raises(MeasureError, match=device):
        oscillator.without_rfcf(text)


def test_without_rfcf_fails_on_a_repeated_device():
    text = NETLIST.read_text().replace("xrfn inn fn", "xrfp inn fn")
    with pytest.raises(MeasureError):
        oscillator.without_rfcf(text)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".subckt ring_cell", ".subckt ring_stage"),
    lambda text: text + "\n.subckt ring_cell a b\n.ends ring_cell\n",
    lambda text: text.split(".ends ring_cell")[0],
    lambda text: "",
    lambda text: None,
])
def test_without_rfcf_fails_without_one_whole_cell(change):
    with pytest.raises(MeasureError):
        oscillator.without_rfcf(change(NETLIST.read_text()))


# gain_pct

def test_gain_of_a_faster_ring():
    assert oscillator.gain_pct(1000e6, 800e6) == pytest.approx(25.0)


def test_gain_of_a_slower_ring_is_negative():
    assert oscillator.gain_pct(800e6, 1000e6) == pytest.approx(-20.0)


@pytest.mark.parametrize("faster, bare", [(0.0, 800e6), (800e6, -1.0), ("x", 800e6), (800e6, float("nan")), (None, 1.0)])
def test_gain_rejects_bad_frequencies(faster, bare):
    with pytest.raises(MeasureError):
        oscillator.gain_pct(faster, bare)
