"""Supply gain and drift runs of the oscillator bench"""

import math

import pytest

from ketzo.benches.vco import SUPPLY_STEP, supply_and_drift
from ketzo.measure import MeasureError


def linear(calls, per_volt=0.1, per_kelvin=0.001, base=800e6):
    """800 MHz at 1.8 V and 27 C, per_volt of it a volt of supply and per_kelvin of it a kelvin."""
    def frequencies_at(label, vdd, temps):
        calls.append((label, vdd, tuple(temps)))
        return {temp: base * (1 + per_volt * (vdd - 1.8)) * (1 + per_kelvin * (temp - 27)) for temp in temps}
    return frequencies_at


def test_known_gain_and_drift_at_tt():
    print("800 MHz, +80 MHz/V, +0.1 %/K")
    calls = []
    locked, kvdd, drift = supply_and_drift(linear(calls), 1.8, 27.0)
    assert locked == pytest.approx(800e6, rel=1e-12)
    assert kvdd == pytest.approx(80e6, rel=1e-9)
    assert drift == pytest.approx({-40.0: -0.067, 125.0: 0.098}, rel=1e-9)
    assert sorted(calls) == [("lock", 1.8, (27.0, -40.0, 125.0)), ("vddhigh", round(1.8 + SUPPLY_STEP, 4), (27.0,)),
                             ("vddlow", round(1.8 - SUPPLY_STEP, 4), (27.0,))]


def test_a_falling_supply_gain_and_drift_keep_their_signs():
    print("-80 MHz/V, -0.1 %/K")
    _, kvdd, drift = supply_and_drift(linear([], per_volt=-0.1, per_kelvin=-0.001), 1.8, 27.0)
    assert kvdd == pytest.approx(-80e6, rel=1e-9)
    assert drift[-40.0] == pytest.approx(0.067, rel=1e-9) and drift[125.0] == pytest.approx(-0.098, rel=1e-9)


@pytest.mark.parametrize("temp, end", [(-40.0, 125.0), (125.0, -40.0)])
def test_a_corner_at_one_end_runs_only_the_other(temp, end):
    print(f"corner at {temp} C")
    calls = []
    _, _, drift = supply_and_drift(linear(calls), 1.89, temp)
    assert list(drift) == [end]
    assert ("lock", 1.89, (temp, end)) in calls


def test_a_failed_run_fails_the_whole():
    print("the lock runs raise")
    def frequencies_at(label, vdd, temps):
        if label == "lock":
            raise MeasureError("ring did not start")
        return {temp: 800e6 for temp in temps}
    with pytest.raises(MeasureError):
        supply_and_drift(frequencies_at, 1.8, 27.0)


def test_a_garbled_or_missing_frequency_fails():
    print("the lock run gives nan, and one that leaves out the hot end")
    with pytest.raises(MeasureError):
        supply_and_drift(lambda label, vdd, temps: {temp: math.nan if label == "lock" else 800e6 for temp in temps},
                         1.8, 27.0)
    with pytest.raises(MeasureError):
        supply_and_drift(lambda label, vdd, temps: {temp: 800e6 for temp in temps if temp < 100}, 1.8, 27.0)
