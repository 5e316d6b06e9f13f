"""Divider bench measurement tests."""

import numpy as np
import pytest

from ketzo.benches import divider
from ketzo.measure import MeasureError

PERIOD = 1.25e-9
DELAY = 180e-12


def clock(cycles):
    return np.arange(cycles) * PERIOD


# clock_counts

def test_counts_known_ratio():
    fb = clock(80)[[3, 19, 35, 51]] + DELAY
    assert list(divider.clock_counts(clock(80), fb)) == [16, 16, 16]


def test_counts_unequal_periods():
    fb = clock(80)[[3, 15, 29, 45]] + DELAY
    assert list(divider.clock_counts(clock(80), fb)) == [12, 14, 16]


def test_counts_reject_swapped_order():
    fb = clock(80)[[3, 19, 35]] + DELAY
    with pytest.raises(MeasureError):
        divider.clock_counts(clock(80), fb[::-1])


def test_counts_reject_fb_outside_clock_run():
    with pytest.raises(MeasureError):
        divider.clock_counts(clock(20), [5e-9, 40e-9])


def test_counts_reject_missing_edges():
    with pytest.raises(MeasureError):
        divider.clock_counts(clock(20), [5e-9])
    with pytest.raises(MeasureError):
        divider.clock_counts([], [1e-9, 2e-9])


# edge_delay

def test_delay_known_value():
    fb = clock(80)[[3, 19, 35]] + DELAY
    assert divider.edge_delay(clock(80), fb) == pytest.approx(DELAY)


def test_delay_reject_fb_before_clock():
    with pytest.raises(MeasureError):
        divider.edge_delay(clock(20) + 1e-9, [0.5e-9, 5e-9])


# charge

def test_charge_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, -100e-6)
    assert divider.charge(time, current, 2e-9, 6e-9) == pytest.approx(400e-15)


def test_charge_sign_follows_current():
    time = np.linspace(0, 10e-9, 101)
    assert divider.charge(time, np.full(time.size, 50e-6), 0, 10e-9) == pytest.approx(-500e-15)


def test_charge_reject_short_window():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        divider.charge(time, np.zeros(time.size), 5e-9, 5.05e-9)
    with pytest.raises(MeasureError):
        divider.charge(time, np.zeros(time.size - 1), 0, 10e-9)
