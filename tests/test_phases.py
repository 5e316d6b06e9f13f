"""Tests of the phase spacing and duty measurements"""

import re
from pathlib import Path

import numpy as np
import pytest

from ketzo import phases
from ketzo.measure import MeasureError

PERIOD = 1.25e-9
CASES = Path(__file__).parent / "cases"


def ideal_edges(offsets=None, cycles=6, start=1e-9):
    """Rising edges of ten phases at k T / 10, each moved by its offset."""
    offsets = np.zeros(10) if offsets is None else np.asarray(offsets, dtype=float)
    base = start + PERIOD * np.arange(cycles)
    return [base + k * PERIOD / 10 + offsets[k] for k in range(10)]


def square(time, rise, high, period=PERIOD, edge=20e-12):
    """A trapezoid clock from 0 to 1 with its rising edges centred on rise + n period."""
    phase = np.mod(time - rise + edge / 2, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high) / edge, 0, 1)
    return up - down


def test_ideal_spacing_is_zero():
    print("ideal edges")
    errors, period = phases.spacing(ideal_edges())
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert np.max(np.abs(errors)) < 1e-15


def test_one_late_phase_gives_equal_and_opposite_errors():
    print("phase 3 late by 5 ps")
    offsets = np.zeros(10)
    offsets[3] = 5e-12
    errors, _ = phases.spacing(ideal_edges(offsets))
    assert errors[2] == pytest.approx(5e-12, abs=1e-16)
    assert errors[3] == pytest.approx(-5e-12, abs=1e-16)
    assert phases.worst_spacing(errors) == (2, pytest.approx(5e-12, abs=1e-16))


def test_last_pair_wraps_to_the_next_cycle():
    print("phase 9 early by 3 ps")
    offsets = np.zeros(10)
    offsets[9] = -3e-12
    errors, _ = phases.spacing(ideal_edges(offsets))
    assert errors[9] == pytest.approx(3e-12, abs=1e-16)
    assert errors[8] == pytest.approx(-3e-12, abs=1e-16)


@pytest.mark.parametrize("first, second, pairs", [(4e-12, -6e-12, (6, 7)), (-6e-12, 4e-12, (2, 3))])
def test_worst_is_found_in_both_orders(first, second, pairs):
    print(f"phase 3 moved {first * 1e12:+.0f} ps, phase 7 {second * 1e12:+.0f} ps")
    offsets = np.zeros(10)
    offsets[3], offsets[7] = first, second
    errors, _ = phases.spacing(ideal_edges(offsets))
    index, worst = phases.worst_spacing(errors)
    assert worst == pytest.approx(6e-12, abs=1e-16)
    assert index in pairs


def test_period_comes_from_phase_zero():
    print("a slower clock")
    edges = [times * 1.25 for times in ideal_edges()]
    errors, period = phases.spacing(edges)
    assert period == pytest.approx(1.25 * PERIOD, rel=1e-9)
    assert np.max(np.abs(errors)) < 1e-15


def test_early_phase_zero_and_a_late_phase_are_timed():
    print("phase 0 early by 30 ps, phase 6 late by 37 ps, 67 ps from its slot after phase 0")
    offsets = np.zeros(10)
    offsets[0], offsets[6] = -30e-12, 37e-12
    errors, period = phases.spacing(ideal_edges(offsets))
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert errors[0] == pytest.approx(30e-12, abs=1e-16)
    assert errors[5] == pytest.approx(37e-12, abs=1e-16)
    assert errors[6] == pytest.approx(-37e-12, abs=1e-16)
    assert errors[9] == pytest.approx(-30e-12, abs=1e-16)
    assert phases.worst_spacing(errors)[0] in (5, 6)


@pytest.mark.parametrize("late", [70e-12, -70e-12])
def test_a_lone_phase_past_a_twentieth_raises(late):
    print(f"phase 6 alone moved {late * 1e12:+.0f} ps")
    offsets = np.zeros(10)
    offsets[6] = late
    with pytest.raises(MeasureError, match="phase 6"):
        phases.spacing(ideal_edges(offsets))


def test_swapped_phases_raise():
    print("phases 3 and 4 swapped")
    edges = ideal_edges()
    edges[3], edges[4] = edges[4], edges[3]
    with pytest.raises(MeasureError):
        phases.spacing(edges)


def test_missing_phase_raises():
    print("phase 6 missing")
    edges = ideal_edges()
    edges[6] = np.array([])
    with pytest.raises(MeasureError):
        phases.spacing(edges)
    with pytest.raises(MeasureError):
        phases.spacing(edges[:9])


def test_garbled_edges_raise():
    print("a NaN among the edges")
    edges = ideal_edges()
    edges[2] = edges[2].copy()
    edges[2][1] = np.nan
    with pytest.raises(MeasureError):
        phases.spacing(edges)


def test_duty_of_a_known_clock():
    print("40% clock and its inverse")
    time = np.linspace(0, 10 * PERIOD, 20001)
    clock = square(time, 0.3e-9, 0.4 * PERIOD)
    assert phases.duty(time, clock, 0.5, 1e-9) == pytest.approx(40.0, abs=0.05)
    assert phases.duty(time, 1 - clock, 0.5, 1e-9) == pytest.approx(60.0, abs=0.05)


def test_figures_from_waveforms():
    print("ten waveforms with phase 5 late by 4 ps and duties from 48 to 52%")
    time = np.linspace(0, 12 * PERIOD, 120001)
    duties = np.linspace(0.48, 0.52, 10)
    offsets = np.zeros(10)
    offsets[5] = 4e-12
    outputs = [1.8 * square(time, 0.2e-9 + k * PERIOD / 10 + offsets[k], duties[k] * PERIOD) for k in range(10)]
    ring = [0.9 * square(time, 0.2e-9 - 0.3e-9 + k * PERIOD / 10, 0.5 * PERIOD) - 0.45 for k in range(10)]
    result = phases.figures(time, outputs, ring, 1.8, 1e-9)
    assert result["spacing_err_ps"] == pytest.approx(4.0, abs=0.05)
    assert result["worst_pair"] in (4, 5)
    assert result["frequency_mhz"] == pytest.approx(800.0, rel=1e-4)
    assert result["duty_min_pct"] == pytest.approx(48.0, abs=0.05)
    assert result["duty_max_pct"] == pytest.approx(52.0, abs=0.05)
    assert result["duty_spread_pct"] == pytest.approx(4.0, abs=0.05)
    assert result["ring_spacing_err_ps"] < 0.05
    assert result["converter_delay_ps"] == pytest.approx(300.4, abs=0.1)


def test_wave_file_without_a_phase_raises():
    print("wrdata file with no ph6 column")
    with pytest.raises(MeasureError):
        phases.read_phases(CASES / "phases_missing_ph6.txt")


def test_search_moves_vctrl_inside_the_window():
    print("760 MHz at 1.0 V with 400 MHz/V")
    from ketzo.benches.phases import next_point
    band, vctrl = next_point(3, 1.0, 760e6, 400e6, 1.1)
    assert band == 3
    assert vctrl == pytest.approx(1.1, abs=1e-9)


@pytest.mark.parametrize("frequency, band", [(600e6, 6), (1100e6, 0)])
def test_search_changes_band_both_ways(frequency, band):
    print(f"{frequency / 1e6:.0f} MHz in band 3")
    from ketzo.benches.phases import next_point
    new_band, vctrl = next_point(3, 1.0, frequency, 0.5 * frequency, 1.1)
    assert new_band == band
    assert 0.8 <= vctrl <= 1.2


def test_band_ratio_from_two_bands():
    print("band 2 and band 4 at one control voltage")
    from ketzo.benches.phases import band_ratio
    assert band_ratio([(2, 1.0, 700e6), (4, 1.0, 700e6 * 1.21)], 0.5) == pytest.approx(1.1, rel=1e-9)
    assert band_ratio([(4, 1.0, 847e6), (2, 1.0, 700e6)], 0.5) == pytest.approx(1.1, rel=1e-3)


def linear_ring(calls, base=700e6, per_volt=0.5):
    """A ring at base in band 3 and 1.0 V, 1.10 a band, with per_volt of its frequency a volt."""
    def run(name, band, vctrl):
        calls.append((name, band, vctrl))
        return base * 1.1 ** (band - 3) * (1 + per_volt * (vctrl - 1.0))
    return run


def test_search_stops_at_a_first_run_inside_the_tolerance():
    print("ring at 790 MHz on the first run")
    from ketzo.benches.phases import search
    calls = []
    assert search(linear_ring(calls, base=790e6), (3, 1.0)) == (3, 1.0, "try0")
    assert calls == [("try0", 3, 1.0)]


def test_search_lands_on_the_second_run():
    print("ring at 700 MHz on the first run, one band low")
    from ketzo.benches.phases import search
    calls = []
    band, vctrl, name = search(linear_ring(calls), (3, 1.0))
    assert (band, name) == (4, "try1")
    assert vctrl == pytest.approx(1.0 + 30 / 385, abs=1e-6)
    assert len(calls) == 2


def test_search_moves_down_from_a_fast_start():
    print("ring at 840 MHz on the first run")
    from ketzo.benches.phases import search
    calls = []
    band, vctrl, name = search(linear_ring(calls, base=840e6), (3, 1.0))
    assert (band, name) == (3, "try1")
    assert vctrl == pytest.approx(1.0 - 40 / 420, abs=1e-6)


def test_search_uses_the_corner_gain():
    print("ring at 840 MHz with a gain of 0.8 of its frequency a volt")
    from ketzo.benches.phases import search
    calls = []
    band, vctrl, name = search(linear_ring(calls, base=840e6, per_volt=0.8), (3, 1.0), gain=0.8)
    assert (band, name) == (3, "try1")
    assert vctrl == pytest.approx(1.0 - 40 / 672, abs=1e-6)
    calls = []
    search(linear_ring(calls, base=840e6, per_volt=0.8), (3, 1.0), gain=0.4)
    assert len(calls) == 3


def test_search_is_bounded_by_its_tries():
    print("ring stuck at 500 MHz")
    from ketzo.benches.phases import TRIES, search
    calls = []
    with pytest.raises(MeasureError):
        search(lambda name, band, vctrl: calls.append(name) or 500e6, (3, 1.0))
    assert 1 <= len(calls) <= TRIES


@pytest.mark.parametrize("frequency", [float("nan"), -800e6, 0.0])
def test_search_rejects_a_garbled_frequency(frequency):
    print(f"ring frequency {frequency}")
    from ketzo.benches.phases import search
    with pytest.raises(MeasureError):
        search(lambda name, band, vctrl: frequency, (3, 1.0))


def test_ring_frequency_of_a_known_wave():
    print("ring at 800 MHz, and one with too few cycles")
    from ketzo.benches.phases import ring_frequency
    time = np.linspace(0, 14e-9, 14001)
    data = {"time": time}
    for stage in range(5):
        wave = 0.45 * np.sin(2 * np.pi * 800e6 * time - stage * np.pi / 5)
        data[f"v(o{stage}p)"], data[f"v(o{stage}n)"] = wave, -wave
    assert ring_frequency(data, "known") == pytest.approx(800e6, rel=1e-4)
    short = {name: values[time < 6e-9] for name, values in data.items()}
    with pytest.raises(MeasureError):
        ring_frequency(short, "short")
    del data["v(o0n)"]
    with pytest.raises(MeasureError):
        ring_frequency(data, "garbled")


def test_every_corner_starts_inside_the_window():
    print("start points")
    from ketzo.benches.phases import GAIN, START, WINDOW
    for corner in ("tt", "ss", "ff"):
        band, vctrl = START[corner]
        assert 0 <= band <= 7
        assert WINDOW[0] <= vctrl <= WINDOW[1]
        assert 0.2 < GAIN[corner] < 1.5


def test_phases_deck_holds_its_start(signoff_files):
    print("phases deck at ff, band 2, 1.008 V")
    from ketzo import held
    from ketzo.benches.phases import checked_deck, point_settings
    settings = point_settings(signoff_files / "try0.txt", 2, 1.008, 1.89, -40)
    text = checked_deck("phases.sp", settings, "try0")
    nodes = held.held_nodes(text)
    assert nodes >= set(held.ring(1.89)) | {"xconv7.z1b", "xconv0.xn", "tap9", "xdutyload4.a"}
    assert "v(o0p)=1.89" in text and "v(o4p)=1.44" in text
    assert re.search(r"^\.nodeset .*v\(vbn\)=0\.95", text, re.M)
    assert not re.search(r"\buic\b", text, re.I)
    assert "${" not in text


def test_phases_deck_without_held_start_fails(signoff_files):
    print("phases deck with its held start left out, then with uic")
    from ketzo import spice
    from ketzo.benches.phases import checked_deck, point_settings
    settings = point_settings(signoff_files / "try0.txt", 2, 1.008, 1.89, -40)
    with pytest.raises(spice.SimulationError, match="does not hold"):
        checked_deck("phases.sp", settings | {"held": "* nothing held"}, "try0")
    kicked = settings | {"held": ".ic v(o0p)=1.89 v(o0n)=1.44"}
    with pytest.raises(spice.SimulationError, match="does not hold"):
        checked_deck("phases.sp", kicked, "try0")
    with pytest.raises(spice.SimulationError, match="uic"):
        checked_deck("phases.sp", settings | {"step": "10p uic"}, "try0")


def filled(text, vdd):
    """A signoff deck's {vdd} expressions worked out at one supply."""
    return re.sub(r"\{vdd(?:-([0-9.]+))?\}", lambda match: f"{vdd - float(match[1] or 0):.6g}", text)


def levels(text, keyword):
    """{node: volts} of a deck's lines that begin with keyword."""
    found = {}
    for line in text.splitlines():
        if line.split(" ", 1)[0] == keyword:
            found.update((node, float(volts)) for node, volts in re.findall(r"v\(([^)]+)\)=([-+0-9.e]+)", line))
    return found


def test_mismatch_deck_holds_the_bench_start():
    print("ring_mismatch.sp against the phases deck's held start at 1.71 and 1.89 V")
    from ketzo import held
    from ketzo.benches.phases import held_state, mismatch_held
    from ketzo.oscillator import servo_guess
    deck = (Path(__file__).parent.parent / "benches" / "ring_mismatch.sp").read_text()
    assert mismatch_held() in deck
    for vdd in (1.71, 1.89):
        text = filled(deck, vdd)
        held.require(text, held_state(vdd, 5)[1], "ring_mismatch")
        assert levels(text, ".ic") == pytest.approx(held_state(vdd, 5)[1], abs=1e-9)
        assert levels(text, ".nodeset") == pytest.approx(held.bias_guess(vdd) | servo_guess(vdd), abs=1e-9)
    assert levels(filled(deck, 1.71), ".ic")["o4p"] == pytest.approx(1.26)
    assert levels(filled(deck, 1.89), ".ic")["xconv4.xp"] == pytest.approx(1.09)


def test_mismatch_deck_without_held_start_fails():
    print("ring_mismatch.sp with its .ic lines left out")
    from ketzo import held, spice
    from ketzo.benches.phases import held_state
    deck = (Path(__file__).parent.parent / "benches" / "ring_mismatch.sp").read_text()
    bare = "\n".join(line for line in filled(deck, 1.8).splitlines() if not line.startswith(".ic"))
    with pytest.raises(spice.SimulationError, match="does not hold"):
        held.require(bare, held_state(1.8, 5)[1], "ring_mismatch")


def test_mismatch_held_refuses_a_level_that_scales(monkeypatch):
    print("a guess at half of vdd")
    from ketzo import held
    from ketzo.benches.phases import mismatch_held
    monkeypatch.setattr(held, "bias_guess", lambda vdd: {"vmid": vdd / 2})
    with pytest.raises(ValueError, match="vmid"):
        mismatch_held()


def test_search_lands_within_a_wider_reach():
    print("ring at 818 MHz, 2.25% high, with landings of 1.5% and 3%")
    from ketzo.benches.phases import LANDING, REACH, search
    calls = []
    assert search(linear_ring(calls, base=818e6), (3, 1.0), landing=REACH) == (3, 1.0, "try0")
    assert len(calls) == 1
    calls = []
    band, vctrl, name = search(linear_ring(calls, base=818e6), (3, 1.0), landing=LANDING)
    assert (band, name) == (3, "try1")
    assert vctrl == pytest.approx(1.0 - 18 / 409, abs=1e-6)
    calls = []
    band, vctrl, name = search(linear_ring(calls, base=782e6), (3, 1.0), landing=REACH)
    assert name == "try0"


def test_land_holds_each_try_at_its_own_band(monkeypatch, tmp_path):
    print("ring at 700 MHz in band 3, settings asked for each band tried")
    from ketzo.benches import phases as bench
    asked = []
    ring = linear_ring([])
    monkeypatch.setattr(bench, "run_point", lambda template, folder, name, band, vctrl, vdd, temp, extra=None:
                        ((name, band, vctrl), extra))
    monkeypatch.setattr(bench, "ring_frequency", lambda data, name: ring(*data))
    band, vctrl, name = bench.land("cml2cmos.sp", tmp_path, 1.8, 27.0, "nowhere",
                                   lambda band: asked.append(band) or {"band": band})
    assert (band, name) == (4, "try1")
    assert asked == [3, 4]


def test_land_raises_its_start_by_an_offset(monkeypatch, tmp_path):
    print("start at tt raised by 1% of its frequency, ring stuck at 790 MHz")
    from ketzo.benches import phases as bench
    tried = []
    monkeypatch.setattr(bench, "run_point", lambda template, folder, name, band, vctrl, vdd, temp, extra=None:
                        (tried.append((band, vctrl)), extra))
    monkeypatch.setattr(bench, "ring_frequency", lambda data, name: 790e6)
    band, vctrl, name = bench.land("cml2cmos.sp", tmp_path, 1.8, 27.0, "tt", offset=0.01)
    start_band, start_vctrl = bench.START["tt"]
    assert name == "try0"
    assert tried == [(start_band, pytest.approx(start_vctrl + 0.01 / bench.GAIN["tt"], abs=1e-9))]
    tried.clear()
    bench.land("cml2cmos.sp", tmp_path, 1.8, 27.0, "tt", offset=-0.01)
    assert tried[0][1] < start_vctrl
