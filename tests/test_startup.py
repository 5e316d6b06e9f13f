"""Startup bench measurement and deck tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from ketzo import held, measure, spice
from ketzo.benches import startup
from ketzo.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
RING_WAVE = CASES / "startup_ring_wave.txt"
VDD = 1.8


def exponential(final, tau, start=1e-6, stop=9e-6, begin=0.0, points=8001):
    """A line that sits at begin until start, then moves to final with time constant tau."""
    time = np.linspace(0, stop, points)
    value = np.where(time < start, begin, final + (begin - final) * np.exp(-(time - start) / tau))
    return time, value


# settling from en

def test_rising_line_settles_in_ln100_time_constants():
    print("settling of a rising line")
    time, value = exponential(1.0, 0.2e-6)
    seconds, note = startup.line_start(time, value, 1e-6, (0.6, 1.4))
    assert note == ""
    assert seconds == pytest.approx(0.2e-6 * math.log(100), rel=0.01)


def test_settling_scales_with_the_time_constant():
    print("a time constant twice as long settles twice as late")
    short = startup.line_start(*exponential(1.0, 0.2e-6), 1e-6, (0.6, None))[0]
    long = startup.line_start(*exponential(1.0, 0.4e-6), 1e-6, (0.6, None))[0]
    assert long == pytest.approx(2 * short, rel=0.02)


def test_falling_line_settles_from_above():
    print("settling of vlow falling from vdd")
    time, value = exponential(1.14, 0.1e-6, begin=VDD)
    seconds, note = startup.line_start(time, value, 1e-6, startup.live_range("vlow", VDD))
    assert note == ""
    # 1% of 1.14 V is 11.4 mV, from a step of 0.66 V
    assert seconds == pytest.approx(0.1e-6 * math.log(0.66 / 0.0114), rel=0.01)


def test_settling_counts_from_the_given_start():
    print("the same line timed from a start 0.5 us earlier")
    time, value = exponential(1.0, 0.2e-6)
    later = startup.line_start(time, value, 1e-6, (0.6, None))[0]
    earlier = startup.line_start(time, value, 0.5e-6, (0.6, None))[0]
    assert earlier - later == pytest.approx(0.5e-6, rel=1e-6)


def test_dead_line_gets_the_run_length_and_a_note():
    print("vmid that stays near 10 mV")
    time, value = exponential(0.01, 0.05e-6)
    seconds, note = startup.line_start(time, value, 1e-6, startup.live_range("vmid", VDD))
    assert seconds == pytest.approx(8e-6)
    assert "no start" in note


def test_vlow_at_vdd_is_dead():
    print("vlow that stays at vdd")
    time = np.linspace(0, 9e-6, 901)
    seconds, note = startup.line_start(time, np.full(time.size, VDD), 1e-6, startup.live_range("vlow", VDD))
    assert seconds == pytest.approx(8e-6)
    assert "no start" in note


def test_line_still_moving_at_the_end_gets_the_run_length():
    print("a line that is still rising at the end")
    time, value = exponential(1.0, 3e-6)
    seconds, note = startup.line_start(time, value, 1e-6, (0.6, None))
    assert seconds == pytest.approx(8e-6)
    assert "still moving" in note


@pytest.mark.parametrize("time, value, start", [
    (np.linspace(0, 9e-6, 10), np.ones(9), 1e-6),
    (np.linspace(0, 9e-6, 10), np.ones(10), 8.5e-6),
    (np.linspace(0, 9e-6, 10), np.ones(10), -1e-6),
    (np.array([0.0]), np.array([1.0]), 0.0),
])
def test_garbled_trace_raises(time, value, start):
    print("a trace that does not fit its start")
    with pytest.raises(MeasureError):
        startup.line_start(time, value, start, (None, None))


def test_bias_figures_count_dead_lines_and_need_every_column():
    print("bias figures of a wave with vmid dead")
    time, vmid = exponential(0.01, 0.05e-6)
    live = {line: exponential(level, 0.1e-6)[1]
            for line, level in (("vbn", 0.95), ("vbs", 0.87), ("vpl", 0.57))}
    data = {"time": time, "v(vmid)": vmid, "v(vlow)": exponential(1.14, 0.1e-6, begin=VDD)[1],
            "v(vbn)": live["vbn"], "v(vbs)": live["vbs"], "v(xring.vpl)": live["vpl"]}
    figures = startup.bias_figures(data, "power_on", 1e-6, VDD)
    assert figures["dead_lines_power_on"] == 1
    assert figures["vmid_start_us_power_on"] == pytest.approx(8.0)
    assert figures["vbn_start_us_power_on"] == pytest.approx(0.1 * math.log(100), rel=0.01)
    del data["v(xring.vpl)"]
    with pytest.raises(MeasureError):
        startup.bias_figures(data, "power_on", 1e-6, VDD)


# fb periods in ph0 cycles

def test_fb_periods_count_ph0_edges():
    print("fb every 16 ph0 edges from edge 5")
    ph = 1e-9 * np.arange(1, 80)
    fb = ph[[4, 20, 36, 52]] + 0.2e-9
    periods, number = startup.fb_periods(ph, fb, count=3)
    assert periods == [16, 16, 16]
    assert number == 5


def test_fb_periods_see_a_short_and_a_long_period():
    print("periods of 15 and 17 around one of 16")
    ph = 1e-9 * np.arange(1, 80)
    fb = ph[[5, 20, 36, 53]] + 0.2e-9
    periods, number = startup.fb_periods(ph, fb, count=3)
    assert periods == [15, 16, 17]
    assert number == 6
    assert startup.period_error(periods, 16) == 1


@pytest.mark.parametrize("periods, worst", [([16, 14, 16], 2), ([16, 16, 19], 3), ([19, 16, 16], 3),
                                            ([16, 16, 14], 2), ([8, 16, 16], 8)])
def test_period_error_picks_the_worst_in_either_order(periods, worst):
    print(f"worst of {periods}")
    assert startup.period_error(periods, 16) == worst


def test_fb_periods_use_only_the_first_three():
    print("a fourth, wrong period is left out")
    ph = 1e-9 * np.arange(1, 100)
    fb = ph[[4, 20, 36, 52, 60]] + 0.2e-9
    assert startup.fb_periods(ph, fb, count=3)[0] == [16, 16, 16]


@pytest.mark.parametrize("ph, fb", [
    (1e-9 * np.arange(1, 80), 1e-9 * np.array([5.2, 21.2, 37.2])),
    (1e-9 * np.arange(10, 80), 1e-9 * np.array([5.2, 21.2, 37.2, 53.2])),
    (1e-9 * np.arange(1, 80), 1e-9 * np.array([5.2, 37.2, 21.2, 53.2])),
    (1e-9 * np.arange(1, 20), 1e-9 * np.array([5.2, 21.2, 37.2, 53.2])),
    ([], [1e-9, 2e-9, 3e-9, 4e-9]),
    (["a", "b"], [1e-9, 2e-9, 3e-9, 4e-9]),
])
def test_fb_periods_refuse_missing_or_garbled_edges(ph, fb):
    print("edges that give no three periods")
    with pytest.raises(MeasureError):
        startup.fb_periods(ph, fb, count=3)


def test_fb_periods_default_to_the_bench_count():
    print(f"the bench counts {startup.PERIODS} periods")
    ph = 1e-9 * np.arange(1, 100)
    fb = ph[[4, 20, 37, 52]] + 0.2e-9
    assert startup.fb_periods(ph, fb)[0] == [16, 17][:startup.PERIODS]


def test_period_error_of_nothing_raises():
    with pytest.raises(MeasureError):
        startup.period_error([], 16)


# ring wave

def test_ring_wave_gives_first_edge_and_periods():
    print("ring figures from tests/cases/startup_ring_wave.txt")
    data = measure.read_wrdata(RING_WAVE)
    figures = startup.ring_figures(data, VDD, en=100e-9, kick=140e-9, stop=data["time"][-1])
    # The ph0 rise before en, while the supply ramps, is left out.
    assert figures["ring_first_edge_ns"] == pytest.approx(49.975, abs=0.01)
    assert figures["ring_kick_to_edge_ns"] == pytest.approx(9.975, abs=0.01)
    assert figures["ph0_period_ns"] == pytest.approx(1.0, rel=1e-6)
    assert figures["ring_steps_per_cycle_min"] == 20
    assert [figures[f"fb_period{k}_cycles"] for k in range(1, startup.PERIODS + 1)] == [16] * startup.PERIODS
    assert figures["fb_first_edge_ph0"] == 5
    assert figures["fb_period_error_cycles"] == 0


def test_ring_wave_with_fb_inverted_counts_other_edges():
    print("fb read upside down starts on its falling edges")
    data = measure.read_wrdata(RING_WAVE)
    data["v(fb)"] = VDD - data["v(fb)"]
    data["v(fb)"][data["time"] < 100e-9] = 0.0
    figures = startup.ring_figures(data, VDD, en=100e-9, kick=140e-9, stop=data["time"][-1])
    assert figures["fb_first_edge_ph0"] == 7


def test_ring_that_never_runs_fails_its_figures():
    print("a ring that stays still")
    data = measure.read_wrdata(RING_WAVE)
    data["v(ph0)"] = np.where(data["time"] < 100e-9, data["v(ph0)"], 0.0)
    data["v(fb)"] = np.zeros(data["time"].size)
    figures = startup.ring_figures(data, VDD, en=100e-9, kick=140e-9, stop=data["time"][-1])
    assert figures["fb_period_error_cycles"] == 16
    assert figures["ring_first_edge_ns"] == pytest.approx((data["time"][-1] - 100e-9) * 1e9)


def test_ring_that_runs_without_fb_raises():
    print("a ring that runs while the divider stays still")
    data = measure.read_wrdata(RING_WAVE)
    data["v(fb)"] = np.zeros(data["time"].size)
    with pytest.raises(MeasureError):
        startup.ring_figures(data, VDD, en=100e-9, kick=140e-9, stop=data["time"][-1])


def test_ring_wave_without_fb_column_raises():
    data = measure.read_wrdata(RING_WAVE)
    del data["v(fb)"]
    with pytest.raises(MeasureError):
        startup.ring_figures(data, VDD, en=100e-9, kick=140e-9, stop=data["time"][-1])


# transient length

def test_reached_passes_a_whole_run_and_names_the_count_of_a_short_one():
    print("a transient that stopped short")
    startup.reached(np.linspace(0, 5e-6, 11), 5e-6, "whole")
    with pytest.raises(spice.SimulationError, match="after 7 points"):
        startup.reached(np.linspace(0, 3e-6, 7), 5e-6, "short")
    with pytest.raises(spice.SimulationError):
        startup.reached([], 5e-6, "empty")


# guesses

def test_nodeset_is_refused():
    print("refusing tests/cases/startup_nodeset.sp")
    with pytest.raises(spice.SimulationError, match="nodeset"):
        startup.refuse_guesses((CASES / "startup_nodeset.sp").read_text(), "nodeset")


def test_ic_on_a_bias_line_is_refused_on_a_continuation_line():
    print("refusing tests/cases/startup_ic_bias.sp")
    with pytest.raises(spice.SimulationError, match="xrb.vtop"):
        startup.refuse_guesses((CASES / "startup_ic_bias.sp").read_text(), "ic")


def test_ic_on_the_filter_alone_is_allowed():
    print("allowing tests/cases/startup_ic_filter.sp")
    text = (CASES / "startup_ic_filter.sp").read_text()
    assert startup.refuse_guesses(text, "filter") == text


@pytest.mark.parametrize("line", [".tran 1n 1u uic", "c1 a 0 1p ic=0.5", ".ic v(vmid)=1", ".IC V(VBN)=0.9",
                                  ".ic v(vctrl)=0 v(vlow)=1.2", ".ic vctrl 0"])
def test_other_starting_states_are_refused(line):
    print(f"refusing {line!r}")
    with pytest.raises(spice.SimulationError):
        startup.refuse_guesses(f"title\n{line}\n.end\n", "line")


def test_held_bias_guesses_are_refused():
    print("refusing the guesses that other decks put on the bias lines")
    guesses = held.lines(".nodeset", held.bias_guess(VDD, bias="xrb"))
    with pytest.raises(spice.SimulationError):
        startup.refuse_guesses(f"title\n{guesses}\n.end\n", "guessed")
    guesses = held.lines(".ic", held.bias_guess(VDD, bias="xrb"))
    with pytest.raises(spice.SimulationError):
        startup.refuse_guesses(f"title\n{guesses}\n.end\n", "guessed")


@pytest.mark.parametrize("case", ["power_on", "relock"])
def test_bias_decks_pass_the_refusal_and_hold_the_filter_only_in_relock(signoff_files, case):
    print(f"building the {case} deck")
    settings, start = startup.bias_settings(case, VDD, 27, signoff_files)
    text = startup.bias_deck(settings, case)
    assert (".ic v(vctrl)=0 v(xlf.vc1)=0" in text) == (case == "relock")
    assert ".nodeset" not in text.lower()
    assert "stop after" in text
    assert float(settings["stop"]) - start >= 4e-6


def test_ring_deck_passes_the_refusal_and_sets_the_codes(signoff_files):
    print("building the ring deck")
    settings = startup.ring_settings(VDD, 27, signoff_files)
    text = startup.ring_deck(settings, "ring")
    assert ".ic" not in text.lower().replace(".include", "")
    assert settings["band2"] != 0 and settings["band0"] == settings["band1"] == 0
    assert settings["dtrim3"] != 0 and settings["dtrim0"] == settings["dtrim1"] == settings["dtrim2"] == 0
    assert settings["n4"] != 0 and all(settings[f"n{bit}"] == 0 for bit in range(4))
    assert "stop after" in text


def test_ring_deck_stops_waiting_when_the_ring_starts_on_its_own(signoff_files):
    print("the ring deck's wait for the kick ends at the ring's own start")
    settings = startup.ring_settings(VDD, 27, signoff_files)
    text = startup.ring_deck(settings, "ring")
    detector = next(line for line in text.splitlines() if line.startswith("bstarted "))
    assert f"time > {startup.EN_RISE:.6g}" in detector
    assert f"v(fb) < {VDD / 2:.4g}" in detector
    assert "abs(v(o0p) - v(o0n))" in detector
    control = text[text.index(".control"):]
    kick, started = control.index("stop when time >"), control.index("stop when v(started) > 0.2")
    assert kick < started < control.index("tran ")


def test_deck_with_a_guess_added_is_refused(signoff_files):
    print("a ring deck with a guess on vpl")
    settings = startup.ring_settings(VDD, 27, signoff_files)
    text = startup.ring_deck(settings, "ring").replace(".end\n", ".nodeset v(xring.vpl)=0.55\n.end\n")
    with pytest.raises(spice.SimulationError):
        startup.refuse_guesses(text, "ring")
