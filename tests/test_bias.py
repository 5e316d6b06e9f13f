"""Bias path measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from ketzo import bias
from ketzo.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
DIVIDER = CASES / "bias_noise_divider.log"

# 4kT at 27 C, and the divider's 1 kOhm over 3 kOhm
FOUR_KT = 4 * 1.380649e-23 * 300.15
PARALLEL = 1e3 * 3e3 / 4e3

MOSFET_LOG = """\
frequency = 1e6
onoise.m.xringbias.xbase.msky130_fd_pr__pfet_01v8 = 3.0e-12
onoise.m.xringbias.xbase.msky130_fd_pr__pfet_01v8.1overf = 2.9e-12
onoise.m.xringbias.xseg1.msky130_fd_pr__pfet_01v8 = 4.0e-12
onoise.m.xbias.xor.msky130_fd_pr__pfet_01v8 = 1.2e-12
onoise.m.xcell0.xtail.msky130_fd_pr__nfet_01v8 = 9.0e-12
onoise_r.xringbias.xrdeg.rbody = 2.0e-13
onoise_r.xringbias.xrdeg.rhead = 1.5e-13
onoise_r.xringbias.xrdeg.rbody_thermal = 2.0e-13
onoise_spectrum = 1.0e-11
inoise_spectrum = 2.0e-8
"""


# noise contributions

def test_divider_resistors_match_thermal_noise():
    found, totals = bias.contributions(DIVIDER.read_text())
    assert sorted(found) == [1e3, 1e6]
    table = found[1e3]
    assert table["xtop"] == pytest.approx(math.sqrt(FOUR_KT / 1e3) * PARALLEL, rel=0.01)
    assert table["xbottom"] == pytest.approx(math.sqrt(FOUR_KT / 3e3) * PARALLEL, rel=0.01)
    output, referred = totals[1e3]
    assert output / referred == pytest.approx(0.75, rel=1e-3)


def test_device_totals_and_resistor_heads_add_as_powers():
    found, totals = bias.contributions(MOSFET_LOG)
    table = found[1e6]
    assert table["xringbias.xbase"] == pytest.approx(3.0e-12)
    assert table["xringbias.xrdeg"] == pytest.approx(2.5e-13)
    assert "xringbias.xbase.msky130_fd_pr__pfet_01v8" not in table
    assert totals[1e6] == (1.0e-11, 2.0e-8)


def test_groups_sum_powers_and_leave_the_ring_out():
    found, _ = bias.contributions(MOSFET_LOG)
    groups = bias.group(found[1e6])
    assert groups["mirror"] == pytest.approx(5.0e-12)
    assert groups["reference"] == pytest.approx(1.2e-12)
    assert groups["rdeg"] == pytest.approx(2.5e-13)
    assert groups["vbn"] == 0


def test_group_refuses_an_unknown_bias_device():
    with pytest.raises(MeasureError, match="no source group"):
        bias.group({"xringbias.xnew": 1e-12})


def test_group_refuses_overlapping_groups():
    with pytest.raises(MeasureError, match="falls in groups"):
        bias.group({"xa.xb": 1e-12}, {"one": ("xa.",), "two": ("xa.xb",)})


@pytest.mark.parametrize("log, message", [
    ("onoise.m.xbias.xor.msky130_fd_pr__pfet_01v8 = 1e-12\n", "no 'frequency =' line"),
    ("frequency = 1e6\nonoise_spectrum = 1e-11\ninoise_spectrum = 1e-8\n", "no device noise"),
    ("frequency = 1e6\nonoise.m.xbias.xor.msky130_fd_pr__pfet_01v8 = 1e-12\n", "totals"),
    ("frequency = 1e6\nonoise.m.xbias.xor.msky130_fd_pr__pfet_01v8 = 1e-1x\n", "not a number"),
    ("frequency = 1e6\nonoise.m.xbias.xor.msky130_fd_pr__pfet_01v8 = nan\n", "not a noise density"),
    ("frequency = 1e6\nfrequency = 1e6\n", "appears twice"),
])
def test_garbled_noise_logs_raise(log, message):
    with pytest.raises(MeasureError, match=message):
        bias.contributions(log)


# settling

def exponential(tau, start=1e-6, stop=20e-6, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / tau))
    return time, value


def test_exponential_settles_at_tau_log_of_tolerance():
    time, value = exponential(1e-6)
    assert bias.settle_time(time, value, 1e-6, 1.0, 0.01) == pytest.approx(math.log(100) * 1e-6, rel=1e-3)
    assert bias.settle_time(time, value, 1e-6, 1.0, 0.001) == pytest.approx(math.log(1000) * 1e-6, rel=1e-3)


def test_settling_from_above_and_below_alike():
    time, value = exponential(1e-6)
    above = 2.0 - value
    assert bias.settle_time(time, above, 1e-6, 1.0, 0.01) == pytest.approx(
        bias.settle_time(time, value, 1e-6, 1.0, 0.01), rel=1e-6)


def test_late_excursion_sets_the_time():
    time, value = exponential(0.2e-6)
    bump = (time > 8e-6) & (time < 9e-6)
    value = np.where(bump, 1.05, value)
    assert bias.settle_time(time, value, 1e-6, 1.0, 0.01) == pytest.approx(8e-6, abs=2e-9)


def test_inside_from_the_start_is_zero():
    time = np.linspace(0, 1e-6, 11)
    assert bias.settle_time(time, np.full(11, 1.0005), 0.0, 1.0, 0.001) == 0.0


def test_the_stop_bounds_the_window():
    time, value = exponential(1e-6)
    value = np.where(time > 15e-6, 2.0, value)
    assert bias.settle_time(time, value, 1e-6, 1.0, 0.01, stop=14e-6) == pytest.approx(math.log(100) * 1e-6,
                                                                                        rel=1e-3)


def test_unsettled_trace_raises():
    time, value = exponential(10e-6)
    with pytest.raises(MeasureError, match="still outside"):
        bias.settle_time(time, value, 1e-6, 1.0, 0.001)


@pytest.mark.parametrize("time, value", [
    ([0, 1e-6], [0.0]),
    ([0, 1e-6, 0.5e-6], [0.0, 1.0, 1.0]),
    ([0, 1e-6], [0.0, float("nan")]),
    ([0], [1.0]),
])
def test_garbled_traces_raise(time, value):
    with pytest.raises(MeasureError):
        bias.settle_time(time, value, 0.0, 1.0, 0.01)


def test_start_outside_the_trace_raises():
    time, value = exponential(1e-6)
    with pytest.raises(MeasureError, match="outside the trace"):
        bias.settle_time(time, value, 30e-6, 1.0, 0.01)


# band steps

def stepped(tau, low=10.0, high=11.0, start=2e-6, stop=6e-6, points=24001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, low, high + (low - high) * np.exp(-(time - start) / tau))
    return time, value


def test_step_settles_to_its_own_size():
    print("a 10% step, 1% of the step against 0.1% of the level")
    time, value = stepped(100e-9)
    seconds, size = bias.step_settle_time(time, value, 2e-6, 6e-6, 0.2e-6, 0.01)
    assert seconds == pytest.approx(math.log(100) * 100e-9, rel=1e-2)
    assert size == pytest.approx(1.0, rel=1e-6)


def test_step_down_settles_alike_and_keeps_its_sign():
    print("the same step up and down")
    time, rising = stepped(100e-9)
    _, falling = stepped(100e-9, low=11.0, high=10.0)
    up, size_up = bias.step_settle_time(time, rising, 2e-6, 6e-6, 0.2e-6, 0.01)
    down, size_down = bias.step_settle_time(time, falling, 2e-6, 6e-6, 0.2e-6, 0.01)
    assert down == pytest.approx(up, rel=1e-6)
    assert size_up == pytest.approx(1.0, rel=1e-6) and size_down == pytest.approx(-1.0, rel=1e-6)


def test_step_overshoot_sets_the_time():
    print("a step that rings back across the band")
    time, value = stepped(50e-9)
    value = np.where((time > 3e-6) & (time < 3.1e-6), 11.05, value)
    seconds, _ = bias.step_settle_time(time, value, 2e-6, 6e-6, 0.2e-6, 0.01)
    assert seconds == pytest.approx(1.1e-6, abs=1e-9)


def test_step_with_a_drifting_old_level_raises():
    print("a step taken before the line settled")
    time, value = stepped(100e-9)
    value = value + np.where(time < 2e-6, 0.5 * time / 2e-6, 0.5)
    with pytest.raises(MeasureError, match="old level"):
        bias.step_settle_time(time, value, 2e-6, 6e-6, 0.2e-6, 0.01)


def test_step_still_settling_at_the_stop_raises():
    print("a step too slow for its window")
    time, value = stepped(3e-6)
    with pytest.raises(MeasureError, match="new level"):
        bias.step_settle_time(time, value, 2e-6, 6e-6, 0.2e-6, 0.01)


def test_no_step_raises():
    print("a flat line")
    time = np.linspace(0, 6e-6, 601)
    with pytest.raises(MeasureError, match="no step"):
        bias.step_settle_time(time, np.full(601, 0.8), 2e-6, 6e-6, 0.2e-6, 0.01)


@pytest.mark.parametrize("time, value, start, stop", [
    ([0, 1e-6, 2e-6], [0.0, 1.0], 0.5e-6, 2e-6),
    ([0, 1e-6, 2e-6], [0.0, float("nan"), 1.0], 0.5e-6, 2e-6),
    ([0, 1e-6, 2e-6], [0.0, 1.0, 1.0], 0.05e-6, 2e-6),
    ([0, 1e-6, 2e-6], [0.0, 1.0, 1.0], 0.5e-6, 3e-6),
    ([0, 1e-6, 2e-6], [0.0, 1.0, 1.0], 1.5e-6, 1.0e-6),
    ([0, 1e-6, 0.9e-6, 2e-6], [0.0, 1.0, 1.0, 1.0], 0.5e-6, 2e-6),
])
def test_garbled_step_inputs_raise(time, value, start, stop):
    print(f"step window {start:g} to {stop:g} s over {len(time)} times and {len(value)} values")
    with pytest.raises(MeasureError):
        bias.step_settle_time(time, value, start, stop, 0.1e-6, 0.01)


# departure across the band steps

def test_departure_is_the_largest_excursion_either_way():
    print("a 1.0 V line that dips by 3 mV and rises by 5 mV")
    time = np.linspace(0, 4e-6, 4001)
    dip = np.where((time > 2e-6) & (time < 2.1e-6), -0.003, 0.0)
    rise = np.where((time > 3e-6) & (time < 3.1e-6), 0.005, 0.0)
    assert bias.departure(time, 1.0 + dip + rise, 1.5e-6, 4e-6, 0.1e-6) == pytest.approx(0.005, rel=1e-6)
    assert bias.departure(time, 1.0 - dip - rise, 1.5e-6, 4e-6, 0.1e-6) == pytest.approx(0.005, rel=1e-6)
    assert bias.departure(time, 2.0 + dip, 1.5e-6, 4e-6, 0.1e-6) == pytest.approx(0.0015, rel=1e-6)


def test_departure_ignores_what_comes_before_the_start():
    print("an en transient before the window")
    time = np.linspace(0, 4e-6, 4001)
    value = np.where(time < 1e-6, 0.0, 1.0)
    assert bias.departure(time, value, 1.5e-6, 4e-6, 0.1e-6) == 0.0


@pytest.mark.parametrize("time, value, start, stop", [
    ([0, 1e-6, 2e-6], [1.0, 1.0], 1e-6, 2e-6),
    ([0, 1e-6, 2e-6], [1.0, float("nan"), 1.0], 1e-6, 2e-6),
    ([0, 1e-6, 2e-6], [0.0, 0.0, 1.0], 1e-6, 2e-6),
    ([0, 1e-6, 2e-6], [1.0, 1.0, 1.0], 0.05e-6, 2e-6),
    ([0, 1e-6, 2e-6], [1.0, 1.0, 1.0], 1e-6, 3e-6),
])
def test_garbled_departure_inputs_raise(time, value, start, stop):
    print(f"departure from {start:g} to {stop:g} s over {len(time)} times and {len(value)} values")
    with pytest.raises(MeasureError):
        bias.departure(time, value, start, stop, 0.1e-6)


# final level

def test_final_level_is_the_time_weighted_mean():
    print("a line that sits at 0.8 V after a pulse")
    time = np.array([0.0, 1e-6, 2e-6, 10e-6, 12e-6, 20e-6])
    value = np.array([0.0, 0.9, 0.8, 0.8, 0.8002, 0.8])
    assert bias.final_level(time, value, 10e-6, 0.001) == pytest.approx(0.8001, rel=1e-9)


def test_final_level_of_a_drifting_line_raises():
    print("a line 0.02% off its final value and drifting by 0.002% over the last span")
    time = np.linspace(0, 100e-6, 1001)
    value = 0.8 * (1 + 0.002 * np.exp(-time / 40e-6))
    with pytest.raises(MeasureError, match="still moves"):
        bias.final_level(time, value, 5e-6, 1e-6)
    assert bias.final_level(time, value, 5e-6, 1e-4) == pytest.approx(0.8 * (1 + 0.002 * math.exp(-97.5 / 40)),
                                                                      rel=1e-6)


@pytest.mark.parametrize("time, value, span", [
    ([0, 1e-6, 2e-6], [0.8, 0.8], 1e-6),
    ([0, 1e-6, 2e-6], [0.8, float("inf"), 0.8], 1e-6),
    ([0, 2e-6, 1e-6], [0.8, 0.8, 0.8], 1e-6),
    ([0, 1e-6, 2e-6], [0.8, 0.8, 0.8], 3e-6),
    ([0, 1e-6, 2e-6], [0.8, 0.8, 0.8], 0.0),
])
def test_garbled_final_level_inputs_raise(time, value, span):
    print(f"final level over {span:g} s of {len(time)} times and {len(value)} values")
    with pytest.raises(MeasureError):
        bias.final_level(time, value, span, 1e-4)


# worst of several figures

def test_largest_in_either_order():
    print("two settling times in both orders")
    assert bias.largest({"vbs": 92.0, "tail": 84.0}, ["vbs", "tail"]) == 92.0
    assert bias.largest({"vbs": 84.0, "tail": 92.0}, ["vbs", "tail"]) == 92.0
    assert bias.largest({"vbs": 84.0, "tail": 92.0, "vbn": 500.0}, ["tail", "vbs"]) == 92.0


@pytest.mark.parametrize("figures, names", [
    ({"vbs": 92.0}, ["vbs", "tail"]),
    ({"vbs": 92.0, "tail": float("nan")}, ["vbs", "tail"]),
    ({"vbs": 92.0, "tail": "84"}, ["vbs", "tail"]),
    ({"vbs": 92.0, "tail": None}, ["vbs", "tail"]),
    ({"vbs": 92.0}, []),
])
def test_largest_refuses_missing_or_garbled_figures(figures, names):
    print(f"largest of {names} in {figures}")
    with pytest.raises(MeasureError):
        bias.largest(figures, names)


# supply coefficient

def test_relative_change_sign_follows_the_order():
    assert bias.relative_change(0.99, 1.01, 0.05) == pytest.approx(0.2)
    assert bias.relative_change(1.01, 0.99, 0.05) == pytest.approx(-0.2)


@pytest.mark.parametrize("low, high, step", [(1.0, 1.0, 0.0), (1.0, float("inf"), 0.05), (1.0, "1", 0.05),
                                             (1.0, -1.0, 0.05)])
def test_relative_change_refuses_bad_inputs(low, high, step):
    with pytest.raises(MeasureError):
        bias.relative_change(low, high, step)


# temperature ends

def test_temperature_ends_in_either_order():
    print("a line at 0.90 V cold and 1.10 V hot, and the same line reversed")
    rising = bias.temperature_ends("vmid", 0.90, 1.10)
    assert rising == {"vmid_cold_v": 0.90, "vmid_hot_v": 1.10,
                      "vmid_temp_range_mv": pytest.approx(200.0, rel=1e-9)}
    falling = bias.temperature_ends("swing", 0.62, 0.60)
    assert falling["swing_cold_v"] == 0.62 and falling["swing_hot_v"] == 0.60
    assert falling["swing_temp_range_mv"] == pytest.approx(20.0, rel=1e-9)


def test_flat_line_has_no_range():
    print("a line that holds 0.9958 V at both ends")
    assert bias.temperature_ends("vmid", 0.9958, 0.9958)["vmid_temp_range_mv"] == 0.0


@pytest.mark.parametrize("cold, hot", [(None, 1.0), (1.0, float("nan")), ("0.9", 1.0), (1.0, float("inf")),
                                       (True, 1.0)])
def test_temperature_ends_refuse_garbled_values(cold, hot):
    print(f"cold {cold!r}, hot {hot!r}")
    with pytest.raises(MeasureError):
        bias.temperature_ends("vmid", cold, hot)
