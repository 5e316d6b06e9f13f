"""Jitter estimate tests."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from ketzo import held, jitter, model, spice
from ketzo.jitter import JitterError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1.25e-9
CHARGE = 1e-15
CLASSES = 10


def edge_train(kicks, gamma, cycles=120, settle_error=2e-12, charges=CHARGE, drift=None):
    """Ten edge classes of a ring at PERIOD, shifted after each kick by -gamma(phase) q T / 2 pi.

    The phase is taken from the last class-0 edge before the kick. The first edge after each kick
    carries an extra error that settles, which the fit must leave out. drift(t) moves every edge.
    """
    edges = [index * PERIOD / CLASSES + PERIOD * np.arange(cycles) for index in range(CLASSES)]
    if drift is not None:
        edges = [times + drift(times) for times in edges]
    charges = np.broadcast_to(charges, np.shape(kicks))
    shifts = []
    for kick, charge in zip(kicks, charges):
        last = edges[0][edges[0] <= kick][-1]
        shift = -gamma((kick - last) / PERIOD) * charge * PERIOD / (2 * np.pi)
        shifts.append(shift)
        for moved in edges:
            after = np.flatnonzero(moved > kick)
            moved[after] += shift
            if after.size:
                moved[after[0]] += settle_error
    return edges, np.array(shifts)


def kick_times(count, spacing=3):
    return PERIOD * (5 + spacing * np.arange(count) + np.arange(count) / count)


def sine_isf(phase):
    return 3e13 * np.sin(2 * np.pi * phase) + 4e12


# Kick fit

def test_kick_shifts_recover_known_steps():
    kicks = kick_times(30)
    edges, shifts = edge_train(kicks, sine_isf)
    found = jitter.kick_shifts(edges, kicks, PERIOD, 1.5 * PERIOD)
    assert found == pytest.approx(shifts, abs=1e-15)


def test_isf_from_kicks_gives_known_sensitivity():
    kicks = kick_times(30)
    edges, _ = edge_train(kicks, sine_isf)
    isf = jitter.isf_from_kicks(edges, edges[0], kicks, CHARGE, PERIOD, 1.5 * PERIOD)
    rms = math.sqrt(3e13 ** 2 / 2 + 4e12 ** 2)
    assert isf["rms"] == pytest.approx(rms, rel=0.01)
    assert isf["dc"] == pytest.approx(4e12, rel=0.02)
    assert isf["curve"][90] == pytest.approx(3.4e13, rel=0.01)
    assert isf["curve"][270] == pytest.approx(-2.6e13, rel=0.01)


def test_isf_with_alternating_kicks_and_drift():
    kicks = kick_times(30)
    charges = CHARGE * (-1.0) ** np.arange(30)
    span = kicks[-1]

    # A slow bend and wobble of a few ps over the run, as from bias lines that still settle
    def drift(times):
        return 3e-12 * (times / span) ** 2 - 2e-12 * (times / span) ** 3 + 0.5e-12 * np.sin(2 * np.pi * times / span)

    edges, shifts = edge_train(kicks, sine_isf, charges=charges, drift=drift)
    assert jitter.kick_shifts(edges, kicks, PERIOD, 1.5 * PERIOD) == pytest.approx(shifts, abs=20e-15)
    isf = jitter.isf_from_kicks(edges, edges[0], kicks, charges, PERIOD, 1.5 * PERIOD)
    assert isf["dc"] == pytest.approx(4e12, rel=0.02)
    assert isf["curve"][90] == pytest.approx(3.4e13, rel=0.01)

    # The wrong sign on every other kick must not pass for the same Γ
    wrong = jitter.isf_from_kicks(edges, edges[0], kicks, CHARGE, PERIOD, 1.5 * PERIOD)
    assert abs(wrong["dc"] - 4e12) > 2e12


def test_estimate_kick_train_recovers_known_sensitivity():
    # Keep the kicks off the edges, so that the first edge after each one falls inside the settling
    kicks = kick_times(jitter.KICKS, spacing=jitter.KICK_CYCLES) + 0.013 * PERIOD
    charges = jitter.KICK_CHARGE * (-1.0) ** np.arange(jitter.KICKS)
    cycles = int(5 + jitter.KICKS * jitter.KICK_CYCLES + 3)

    # The shorter check sees the first edge after a kick, so it gets edges that settle at once
    for settle, error in ((jitter.SETTLE_CYCLES, 2e-12), (jitter.CHECK_CYCLES, 0.0)):
        edges, _ = edge_train(kicks, sine_isf, cycles=cycles, charges=charges, settle_error=error)
        isf = jitter.isf_from_kicks(edges, edges[0], kicks, charges, PERIOD, settle * PERIOD, jitter.ISF_HARMONICS)
        assert isf["rms"] == pytest.approx(math.sqrt(3e13 ** 2 / 2 + 4e12 ** 2), rel=0.01)
        assert isf["dc"] == pytest.approx(4e12, rel=0.02)
        assert isf["curve"][90] == pytest.approx(3.4e13, rel=0.01)


def test_isf_charge_sets_the_scale():
    kicks = kick_times(30)
    edges, _ = edge_train(kicks, sine_isf)
    doubled = jitter.isf_from_kicks(edges, edges[0], kicks, 2 * CHARGE, PERIOD, 1.5 * PERIOD)
    assert doubled["rms"] == pytest.approx(math.sqrt(3e13 ** 2 / 2 + 4e12 ** 2) / 2, rel=0.01)


def test_kick_shifts_refuse_a_missing_edge():
    kicks = kick_times(10)
    edges, _ = edge_train(kicks, sine_isf, cycles=40)
    edges[3] = np.delete(edges[3], 20)
    with pytest.raises(JitterError):
        jitter.kick_shifts(edges, kicks, PERIOD, 1.5 * PERIOD)


def test_isf_refuses_a_zero_charge():
    kicks = kick_times(30)
    edges, _ = edge_train(kicks, sine_isf)
    with pytest.raises(JitterError):
        jitter.isf_from_kicks(edges, edges[0], kicks, np.zeros(30), PERIOD, 1.5 * PERIOD)


def test_kick_shifts_refuse_kicks_with_no_edge_between():
    kicks = np.array([5.1, 5.2, 8.3]) * PERIOD
    edges, _ = edge_train(kicks, sine_isf, cycles=20)
    with pytest.raises(JitterError):
        jitter.kick_shifts(edges, kicks, PERIOD, 1.5 * PERIOD)


def test_kick_phases_follow_the_last_rising_edge():
    rising = np.arange(5) * PERIOD
    phases = jitter.kick_phases(rising, [0.25 * PERIOD, 2.75 * PERIOD], PERIOD)
    assert phases == pytest.approx([0.25, 0.75])
    with pytest.raises(JitterError):
        jitter.kick_phases(rising + PERIOD, [0.5 * PERIOD], PERIOD)


# Cyclostationary sum

def test_cyclostationary_constant_isf_and_noise():
    grid = np.arange(360) / 360
    offsets = np.array([1e5, 1e6])
    density = 2e-12
    result = jitter.cyclostationary(grid, np.full(360, 3e13), np.arange(4) / 4,
                                    lambda index, hertz: np.full(np.size(hertz), density), offsets, 800e6)
    assert result == pytest.approx((3e13 * density) ** 2 / (2 * np.pi * offsets) ** 2, rel=1e-6)


def test_cyclostationary_white_noise_takes_the_rms():
    grid = np.arange(360) / 360
    offsets = np.array([1e6])
    density = 2e-12
    gamma = 3e13 * np.cos(2 * np.pi * grid)
    result = jitter.cyclostationary(grid, gamma, np.arange(4) / 4,
                                    lambda index, hertz: np.full(np.size(hertz), density), offsets, 800e6)
    assert result == pytest.approx((3e13 ** 2 / 2) * density ** 2 / (2 * np.pi * 1e6) ** 2, rel=1e-3)


def test_cyclostationary_noise_only_where_gamma_is_zero():
    grid = np.arange(360) / 360
    gamma = np.where(grid < 0.5, 3e13, 0.0)
    points = np.arange(8) / 8

    # Noise on only in the half where Γ is zero adds nothing
    def late(index, hertz):
        return np.full(np.size(hertz), 2e-12 if points[index] >= 0.5 + 1 / 16 else 0.0)

    def early(index, hertz):
        return np.full(np.size(hertz), 2e-12 if 1 / 16 <= points[index] < 0.5 - 1 / 16 else 0.0)

    quiet = jitter.cyclostationary(grid, gamma, points, late, np.array([1e6]), 800e6)
    loud = jitter.cyclostationary(grid, gamma, points, early, np.array([1e6]), 800e6)
    assert quiet[0] < 0.05 * loud[0]


# Integration and sum

def test_integrate_one_over_f_squared():
    offsets = np.geomspace(1e3, 1e8, 101)
    level = 1e-9
    s_phi = level * (1e6 / offsets) ** 2
    f0 = 800e6
    exact = math.sqrt(level * 1e12 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * f0)
    assert jitter.integrate_jitter(offsets, s_phi, f0) == pytest.approx(exact, rel=1e-3)


def test_integrate_flat_spectrum_scales_with_frequency():
    offsets = np.geomspace(1e3, 1e8, 51)
    flat = np.full(51, 1e-12)
    exact = math.sqrt(1e-12 * (25e6 - 10e3)) / (2 * math.pi * 800e6)
    assert jitter.integrate_jitter(offsets, flat, 800e6) == pytest.approx(exact, rel=1e-3)
    assert jitter.integrate_jitter(offsets, flat, 400e6) == pytest.approx(2 * exact, rel=1e-3)


def test_integrate_refuses_a_short_spectrum():
    offsets = np.geomspace(1e5, 1e8, 31)
    with pytest.raises(JitterError):
        jitter.integrate_jitter(offsets, np.full(31, 1e-12), 800e6)
    with pytest.raises(JitterError):
        jitter.integrate_jitter(offsets[::-1], np.full(31, 1e-12), 800e6)


def test_dbc_is_half_the_phase_spectrum():
    assert jitter.dbc(2e-10) == pytest.approx(-100.0)


def test_total_adds_each_source_in_power():
    assert jitter.total_jitter({"ring": 3.0, "control": 4.0}) == pytest.approx(5.0)
    assert jitter.total_jitter({"control": 4.0, "ring": 3.0}) == pytest.approx(5.0)
    sources = {name: 1.0 for name in jitter.SOURCES}
    base = jitter.total_jitter(sources)
    for name in jitter.SOURCES:
        raised = dict(sources, **{name: 2.0})
        assert jitter.total_jitter(raised) == pytest.approx(math.sqrt(base ** 2 + 3))


@pytest.mark.parametrize("value", [None, float("nan"), -1.0, "3"])
def test_total_refuses_a_source_without_a_figure(value):
    with pytest.raises(JitterError):
        jitter.total_jitter({"ring": 3.0, "divider": value})
    with pytest.raises(JitterError):
        jitter.total_jitter({})


# Noise output

def test_read_spectrum_of_a_resistor():
    frequency, density = jitter.read_spectrum(CASES / "noise_resistor.txt")
    assert frequency[0] == pytest.approx(1e3)
    assert density == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 / 10e3), rel=1e-3)
    _, output = jitter.read_spectrum(CASES / "noise_resistor.txt", "onoise_spectrum")
    assert output == pytest.approx(density * 10e3, rel=1e-6)


def test_read_spectrum_refuses_garbled_and_missing_output(tmp_path):
    with pytest.raises(JitterError):
        jitter.read_spectrum(CASES / "noise_garbled.txt")
    with pytest.raises(JitterError):
        jitter.read_spectrum(tmp_path / "none.txt")
    with pytest.raises(JitterError):
        jitter.read_spectrum(CASES / "noise_resistor.txt", "onoise_total")
    header = tmp_path / "header.txt"
    header.write_text(" frequency       inoise_spectrum\n")
    with pytest.raises(JitterError):
        jitter.read_spectrum(header)
    negative = tmp_path / "negative.txt"
    negative.write_text(" frequency inoise_spectrum\n 1e3 1e-12\n 1e4 -1e-12\n 1e5 1e-12\n")
    with pytest.raises(JitterError):
        jitter.read_spectrum(negative)


def test_interpolate_refuses_to_extrapolate():
    frequency = np.array([1e3, 1e6])
    assert jitter.interpolate(frequency, [1.0, 1e-3], 1e4)[0] == pytest.approx(0.1)
    with pytest.raises(JitterError):
        jitter.interpolate(frequency, [1.0, 1e-3], 1e7)


# Lock point

def test_lock_vctrl_inside_and_outside_the_window():
    table = {2: (690e6, 815e6, 930e6)}
    oscillator = model.Oscillator((0.8, 1.0, 1.2), table, servo_hz=200e6, kvdd=-145e6)
    pump, filter = model.Pump(20e-6, 20e-6), model.Filter(17e3, 30e-12, 0.75e-12)
    loop = model.Loop(oscillator, pump, filter, band=2, n=16)
    vctrl = jitter.lock_vctrl(loop)
    assert oscillator.frequency(2, vctrl) == pytest.approx(800e6, rel=1e-6)
    assert 0.95 < vctrl < 1.0
    with pytest.raises(JitterError):
        jitter.lock_vctrl(model.Loop(oscillator, pump, filter, band=2, n=19))


# Noise summary

def test_largest_devices_of_a_divider_in_both_orders():
    shares = jitter.largest_devices((CASES / "noise_summary.log").read_text())
    assert [name for name, _ in shares] == ["r1", "r2"]
    assert [share for _, share in shares] == pytest.approx([0.75, 0.25], rel=1e-3)
    swapped = jitter.largest_devices((CASES / "noise_summary_swapped.log").read_text())
    assert [name for name, _ in swapped] == ["r2", "r1"]
    assert swapped[0][1] == pytest.approx(0.75, rel=1e-3)


def test_largest_devices_refuses_garbled_or_empty_summary():
    text = (CASES / "noise_summary.log").read_text()
    with pytest.raises(JitterError):
        jitter.largest_devices(text.replace("onoise_r1 = 3", "onoise_r1 = x3"))
    with pytest.raises(JitterError):
        jitter.largest_devices("Circuit: nothing\n")


# Control path gain

def test_low_frequency_gain_is_the_flat_part():
    frequency = np.geomspace(1e3, 1e8, 51)
    gain = 0.2 / np.sqrt(1 + (frequency / 10e6) ** 2)
    assert jitter.low_frequency_gain(frequency, gain) == pytest.approx(0.2, rel=1e-4)


def test_low_frequency_gain_refuses_a_slope_or_too_few_points():
    frequency = np.geomspace(1e3, 1e8, 51)
    with pytest.raises(JitterError):
        jitter.low_frequency_gain(frequency, 0.2 / np.sqrt(1 + (frequency / 2e3) ** 2))
    with pytest.raises(JitterError):
        jitter.low_frequency_gain(frequency[20:], np.full(31, 0.2))


# Held starts of the estimate's decks

def base_settings(vdd=1.8):
    return jitter._base(vdd, 27.0, 3) | {"vctrl": "1.000000"}


def test_kicked_ring_deck_holds_its_start(signoff_files):
    lines, state = jitter.kicked_ring_start(1.8, 3)
    text = jitter.isf_deck(base_settings() | {"kicks": "0 0", "wave": "isf.txt", "step": "6e-12", "stop": "5e-8",
                                              "held": lines})
    assert held.held_nodes(text) >= set(held.ring(1.8)) | {"xconv7.z1b", "xdivload9.mid"}
    assert "uic" not in text.lower()
    assert re.search(r"^\.nodeset .*v\(vbn\)=0\.95", text, re.M)


def test_kicked_ring_deck_without_held_start_fails(signoff_files):
    settings = base_settings() | {"kicks": "0 0", "wave": "isf.txt", "step": "6e-12", "stop": "5e-8",
                                  "held": "* nothing held"}
    with pytest.raises(spice.SimulationError, match="does not hold"):
        jitter.isf_deck(settings)

    # a ring held without its converters is refused too
    settings["held"] = held.lines(".ic", held.ring(1.8))
    with pytest.raises(spice.SimulationError, match="ph0, ph1, ph2, ph3 and 132 more"):
        jitter.isf_deck(settings)


def step_settings(forced):
    return base_settings() | {"swing": "dc 0" if forced else jitter.step_source(0.0, jitter.SWING_STEP),
                              "force": "vforce xring.vpl 0 " + jitter.step_source(0.6, -3e-4) if forced else "",
                              "held": jitter.step_start(1.8, 3, forced)[0], "wave": "step.txt",
                              "step": "2.5e-11", "stop": "8.2e-8"}


@pytest.mark.parametrize("forced", [False, True])
def test_step_deck_holds_its_start_and_guesses_vpl_unless_forced(signoff_files, forced):
    print(f"vpl step deck, {'vpl forced' if forced else 'vlow stepped'}")
    text = jitter.step_deck(step_settings(forced))
    assert held.held_nodes(text) >= set(held.ring(1.8)) | {"xconv7.z1b", "xdivload9.mid"}
    assert "uic" not in text.lower()
    assert bool(re.search(r"^\.nodeset .*v\(xring\.vpl\)", text, re.M)) is not forced
    assert bool(re.search(r"^vforce xring\.vpl 0 pwl\(", text, re.M)) is forced
    assert re.search(r"^xring (\S+ ){12}vlowrep ", text, re.M)


def test_step_deck_without_held_start_fails(signoff_files):
    settings = step_settings(False) | {"held": "* nothing held"}
    with pytest.raises(spice.SimulationError, match="does not hold"):
        jitter.step_deck(settings)


def test_step_levels_rise_after_the_first_window_and_fall_after_the_second():
    spans, rise, fall = jitter.step_times()
    assert rise == spans[0][1] and fall == spans[1][1]
    assert spans[1][0] - rise == pytest.approx(jitter.STEP_SETTLE) and spans[2][0] - fall == pytest.approx(jitter.STEP_SETTLE)
    times, values = zip(*jitter.step_levels(0.6, 0.01))
    assert np.all(np.diff(times) > 0)
    assert np.interp([spans[0][1] - 1e-9, spans[1][0], spans[2][0]], times, values) == pytest.approx([0.6, 0.61, 0.6])


def edges_settings(held_lines):
    return base_settings(1.89) | {"held": held_lines, "clock_edge": "1.25e-10", "clock_high": "5e-10",
                                  "clock_period": "1.25e-9", "ref_delay": "1.2e-8", "ref_high": "9.9e-9",
                                  "ref_period": "2e-8", "step": "6.25e-12", "stop": "3.4e-8", "wave": "edges.txt",
                                  "en_start": "2e-9", "en_high": "2.1e-9"}


def test_edges_deck_holds_divider_pfd_and_filter(signoff_files):
    lines, state = jitter.edges_start(1.89, 1.0)
    text = jitter.edges_deck(edges_settings(lines))
    nodes = held.held_nodes(text)
    assert {"xdivider.xfb", "xdivider.x1", "xpfd.xeu.n1", "xpfd.xed.n1", "vctrl", "xfilter.vc1"} <= nodes
    assert state["vctrl"] == state["xfilter.vc1"] == 1.0


def test_edges_deck_without_held_start_fails(signoff_files):
    with pytest.raises(spice.SimulationError, match="does not hold"):
        jitter.edges_deck(edges_settings("* nothing held"))

    # C1 and C2 alone are not a held start
    with pytest.raises(spice.SimulationError, match="dn, dnb, fb, up and 39 more"):
        jitter.edges_deck(edges_settings(".ic v(vctrl)=1 v(xfilter.vc1)=1"))


def test_pfd_waits_for_both_edges():
    state = jitter.pfd_waiting(1.8)
    for edge, latch, output in (("xeu", "nup", "upi"), ("xed", "ndn", "dni")):
        assert state[f"xpfd.{edge}.n1"] == state[f"xpfd.{edge}.a1"] == 1.8
        assert state[f"xpfd.{latch}"] == 1.8 and state[f"xpfd.{output}"] == 0.0
    assert state["up"] == state["dn"] == 0.0 and state["upb"] == state["dnb"] == 1.8
    assert state["xpfd.rst"] == 0.0 and state["xpfd.rstb0"] == 1.8
    # every error flag reads low
    assert all(state[f"xpfd.{flag}.qb"] == 1.8 for flag in ("xfa", "xfb", "xfs"))


def test_divider_reset_holds_fb_low():
    state = jitter.divider_reset(1.71)
    assert state["fb"] == 0.0 and state["xdivider.xfb"] == 1.71
    # each TSPC output and its inverter disagree
    assert state["xdivider.x1"] != state["xdivider.q1"]
    assert state["xdivider.x2"] != state["xdivider.q2"]
    for stage in range(3):
        assert state[f"xdivider.xj{stage}"] == 1.71 and state[f"xdivider.j{stage}"] == 0.0


def bias_noise_settings(ring):
    return base_settings() | {"vpl_wave": "vpl.txt", "vbn_wave": "vbn.txt", "ring": ring,
                              "guess": jitter.reference_guess(1.8), "summaries": "* no split"}


def test_bias_noise_deck_holds_the_ring_by_sources(signoff_files):
    text = jitter.noise_bias_deck(bias_noise_settings(jitter.ring_sources(1.8)))
    assert re.search(r"^vheld4p o4p 0 1\.35$", text, re.M)
    assert re.search(r"^vheld0p o0p 0 1\.8$", text, re.M)
    # the servo stays free
    assert "v(xring.vpl)=0.55" in text and not re.search(r"^v\w* xring\.vpl ", text, re.M)


def test_bias_noise_deck_without_held_ring_fails(signoff_files):
    with pytest.raises(spice.SimulationError, match="no source holds o0n, o0p"):
        jitter.noise_bias_deck(bias_noise_settings("* ring free"))
    one_short = "\n".join(line for line in jitter.ring_sources(1.8).splitlines() if " o3n " not in line)
    with pytest.raises(spice.SimulationError, match="o3n"):
        jitter.noise_bias_deck(bias_noise_settings(one_short))
    # an .ic does nothing in .noise, so it does not count
    with pytest.raises(spice.SimulationError, match="no source holds"):
        jitter.noise_bias_deck(bias_noise_settings(held.lines(".ic", held.ring(1.8))))


def test_reference_guess_without_the_servo():
    assert "xring.vpl" in jitter.reference_guess(1.8)
    lines = jitter.reference_guess(1.71, bias="xrb", servo=False)
    assert "xring.vpl" not in lines and "v(xrb.vtop)=0.8" in lines and "v(vlow)=1.26" in lines
