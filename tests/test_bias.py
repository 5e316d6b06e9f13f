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


# supply coefficient

def test_relative_change_sign_follows_the_order():
    assert bias.relative_change(0.99, 1.01, 0.05) == pytest.approx(0.2)
    assert bias.relative_change(1.01, 0.99, 0.05) == pytest.approx(-0.2)


@pytest.mark.parametrize("low, high, step", [(1.0, 1.0, 0.0), (1.0, float("inf"), 0.05), (1.0, "1", 0.05),
                                             (1.0, -1.0, 0.05)])
def test_relative_change_refuses_bad_inputs(low, high, step):
    with pytest.raises(MeasureError):
        bias.relative_change(low, high, step)
