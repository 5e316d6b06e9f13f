"""The oscillator bench's check that the ring runs at full swing"""

import numpy as np
import pytest

from ketzo import spice
from ketzo.oscillator import SETTLE, SWING, check_started
from ketzo.measure import MeasureError


def ring(amplitude, start=0.0, hertz=800e6):
    """Stage 0 of a ring with amplitude volts on each side, running from start."""
    time = np.linspace(0, 15e-9, 15001)
    wave = amplitude * np.sin(2 * np.pi * hertz * time) * (time >= start)
    return {"time": time, "v(o0p)": 1.35 + wave, "v(o0n)": 1.35 - wave}


def test_a_running_ring_passes():
    print("ring at 0.45 V a side, 1.8 V peak to peak across the pair")
    check_started(ring(0.45), "running")


@pytest.mark.parametrize("amplitude", [0.0, 1e-6, 0.1])
def test_a_ring_below_the_swing_fails(amplitude):
    print(f"ring at {amplitude} V a side")
    with pytest.raises(spice.SimulationError):
        check_started(ring(amplitude), "off")


def test_a_swing_at_half_the_limit_fails_and_just_above_it_passes():
    print("differential swing of SWING / 2 and of 1.05 SWING peak to peak")
    with pytest.raises(spice.SimulationError):
        check_started(ring(SWING / 8), "half")
    check_started(ring(SWING / 4 * 1.05), "above")


def test_a_swing_only_before_settling_fails():
    print("ring that runs before the settling time and then stops")
    data = ring(0.45)
    data["v(o0p)"] = np.where(data["time"] > SETTLE, 1.35, data["v(o0p)"])
    data["v(o0n)"] = np.where(data["time"] > SETTLE, 1.35, data["v(o0n)"])
    with pytest.raises(spice.SimulationError):
        check_started(data, "stopped")


def test_a_ring_that_starts_late_passes():
    print("ring that starts at the settling time")
    check_started(ring(0.45, start=SETTLE), "late")


def test_missing_or_short_input_fails():
    print("wave without o0n, and one that ends before the settling time")
    data = ring(0.45)
    del data["v(o0n)"]
    with pytest.raises(MeasureError):
        check_started(data, "garbled")
    data = ring(0.45)
    short = {key: values[data["time"] < SETTLE] for key, values in data.items()}
    with pytest.raises(MeasureError):
        check_started(short, "short")
