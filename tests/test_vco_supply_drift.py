"""Supply gain and drift runs of the oscillator bench"""

import math

import pytest

from ketzo import spice
from ketzo.benches.vco import SUPPLY_STEP, supply_and_drift
from ketzo.measure import MeasureError

# lock band at 27 C: 700 MHz at 0.8 V and 880 MHz at 1.2 V
WINDOW_HZ = {0.8: 700e6, 1.2: 880e6}

# relative change of each window end per kelvin, unequal so that a swap or a doubling shows
LOW_PER_KELVIN, HIGH_PER_KELVIN = 0.0015, 0.0004


def linear(calls, per_volt=0.1, per_kelvin=0.001, base=800e6):
    """800 MHz at 1.8 V and 27 C, per_volt of it a volt of supply and per_kelvin of it a kelvin."""
    def frequencies_at(label, vdd, temps):
        calls.append((label, vdd, tuple(temps)))
        return {temp: base * (1 + per_volt * (vdd - 1.8)) * (1 + per_kelvin * (temp - 27)) for temp in temps}
    return frequencies_at


def window_ends(calls, low=LOW_PER_KELVIN, high=HIGH_PER_KELVIN, reference=27.0):
    """Both window ends of the lock band at one temperature, each moving by its own share a kelvin."""
    def window_at(label, temp):
        calls.append((label, temp))
        return {0.8: WINDOW_HZ[0.8] * (1 + low * (temp - reference)),
                1.2: WINDOW_HZ[1.2] * (1 + high * (temp - reference))}
    return window_at


def run(frequencies_at=None, vdd=1.8, temp=27.0, window=WINDOW_HZ, window_at=None):
    return supply_and_drift(frequencies_at or linear([]), vdd, temp, window, window_at or window_ends([]))


def test_known_gain_and_drift_at_tt():
    print("800 MHz, +80 MHz/V, +0.1 %/K at the lock point")
    calls = []
    locked, kvdd, drift = run(linear(calls))
    assert locked == pytest.approx(800e6, rel=1e-12)
    assert kvdd == pytest.approx(80e6, rel=1e-9)
    assert drift["lock"] == pytest.approx({-40.0: -0.067, 125.0: 0.098}, rel=1e-9)
    assert sorted(calls) == [("lock", 1.8, (27.0, -40.0, 125.0)), ("vddhigh", round(1.8 + SUPPLY_STEP, 4), (27.0,)),
                             ("vddlow", round(1.8 - SUPPLY_STEP, 4), (27.0,))]


def test_known_drift_at_both_window_ends():
    # 0.8 V moves 0.15 %/K: -10.05 % to -40 C and +14.7 % to 125 C. 1.2 V moves 0.04 %/K: -2.68 % and +3.92 %.
    print("window ends at 0.15 and 0.04 %/K")
    calls = []
    _, _, drift = run(window_at=window_ends(calls))
    assert drift["low"] == pytest.approx({-40.0: -0.1005, 125.0: 0.147}, rel=1e-9)
    assert drift["high"] == pytest.approx({-40.0: -0.0268, 125.0: 0.0392}, rel=1e-9)
    assert sorted(calls) == [("ends_cold", -40.0), ("ends_hot", 125.0)]


def test_window_drift_takes_the_corners_own_frequencies():
    # The stand-in's window ends are 5 % above the corner's frequencies at every temperature, so the change is
    # 1.05 times the one of the test above, plus 5 %.
    print("window ends 5 % above the corner's table")
    def window_at(label, temp):
        return {v: 1.05 * f for v, f in window_ends([])(label, temp).items()}
    _, _, drift = run(window_at=window_at)
    assert drift["low"][-40.0] == pytest.approx(1.05 * (1 - 0.1005) - 1, rel=1e-9)
    assert drift["high"][125.0] == pytest.approx(1.05 * 1.0392 - 1, rel=1e-9)


def test_a_falling_supply_gain_and_drift_keep_their_signs():
    print("-80 MHz/V, -0.1 %/K")
    _, kvdd, drift = run(linear([], per_volt=-0.1, per_kelvin=-0.001), window_at=window_ends([], -0.002, -0.001))
    assert kvdd == pytest.approx(-80e6, rel=1e-9)
    assert drift["lock"][-40.0] == pytest.approx(0.067, rel=1e-9)
    assert drift["lock"][125.0] == pytest.approx(-0.098, rel=1e-9)
    assert drift["low"][-40.0] == pytest.approx(0.134, rel=1e-9)
    assert drift["high"][125.0] == pytest.approx(-0.098, rel=1e-9)


@pytest.mark.parametrize("temp, end", [(-40.0, 125.0), (125.0, -40.0)])
def test_a_corner_at_one_end_runs_only_the_other(temp, end):
    print(f"corner at {temp} C")
    calls, ends = [], []
    _, _, drift = run(linear(calls), vdd=1.89, temp=temp, window_at=window_ends(ends, reference=temp))
    assert list(drift["lock"]) == [end] and list(drift["low"]) == [end] and list(drift["high"]) == [end]
    assert ("lock", 1.89, (temp, end)) in calls
    assert ends == [("ends_cold" if end < temp else "ends_hot", end)]
    assert drift["low"][end] == pytest.approx(LOW_PER_KELVIN * (end - temp), rel=1e-9)


def test_a_failed_run_fails_the_whole():
    print("the lock runs raise")
    def frequencies_at(label, vdd, temps):
        if label == "lock":
            raise MeasureError("ring did not start")
        return {temp: 800e6 for temp in temps}
    with pytest.raises(MeasureError):
        run(frequencies_at)


def test_a_failed_window_run_leaves_out_its_end(capsys):
    print("the cold window runs raise")
    def window_at(label, temp):
        if temp < 0:
            raise spice.SimulationError("ends_cold_800mv: the ring swings 0.41 V after start-up, less than 0.45 V")
        return window_ends([])(label, temp)
    _, _, drift = run(window_at=window_at)
    assert list(drift["low"]) == [125.0] and list(drift["high"]) == [125.0]
    assert sorted(drift["lock"]) == [-40.0, 125.0]
    assert "no window-end figures to -40 C, because ends_cold_800mv: the ring swings 0.41 V" in capsys.readouterr().out


def test_a_garbled_or_missing_frequency_fails():
    print("the lock run gives nan, and one that leaves out the hot end")
    with pytest.raises(MeasureError):
        run(lambda label, vdd, temps: {temp: math.nan if label == "lock" else 800e6 for temp in temps})
    with pytest.raises(MeasureError):
        run(lambda label, vdd, temps: {temp: 800e6 for temp in temps if temp < 100})


@pytest.mark.parametrize("damage", ["nan", "negative", "missing", "text"])
def test_a_garbled_window_run_fails(damage):
    print(f"a window run that gives {damage}")
    def window_at(label, temp):
        found = window_ends([])(label, temp)
        if damage == "missing":
            found.pop(1.2)
        else:
            found[0.8] = {"nan": math.nan, "negative": -7e8, "text": "slow"}[damage]
        return found
    with pytest.raises(MeasureError):
        run(window_at=window_at)


@pytest.mark.parametrize("window", [{0.8: 700e6}, {0.8: 0.0, 1.2: 880e6}, {0.8: math.nan, 1.2: 880e6}])
def test_a_garbled_corner_window_fails(window):
    print(f"corner window {window}")
    with pytest.raises(MeasureError):
        run(window=window)
