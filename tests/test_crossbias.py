"""Crossings bench measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from ketzo import spice
from ketzo.benches import crossbias
from ketzo.benches.crossbias import (LIVE_SWING, SETTLE, WANTED_EDGES, backward_bands, header_text,
                                     highest_worst, longer_guess, lowest_worst, read_corners, ring_point,
                                     swing_ratios)
from ketzo.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def ring(amplitude, hertz=800e6, stop=12e-9, decay=None, vlow=1.14):
    """Stage 0 of a ring with amplitude volts on each side, and a flat vlow."""
    time = np.linspace(0, stop, 24001)
    envelope = np.exp(-time / decay) if decay else 1.0
    wave = amplitude * envelope * np.sin(2 * np.pi * hertz * time + 0.3)
    return {"time": time, "v(o0p)": 1.5 + wave, "v(o0n)": 1.5 - wave, "v(vlow)": np.full(time.size, vlow)}


# ring_point

def test_a_running_ring_gives_its_swing_and_frequency():
    print("ring at 0.2 V a side and 800 MHz: 0.8 V peak to peak across the pair")
    point = ring_point(ring(0.2), "running")
    assert point["swing"] == pytest.approx(0.8, rel=0.01)
    assert point["hertz"] == pytest.approx(800e6, rel=1e-3)
    assert point["vlow"] == pytest.approx(1.14)
    assert longer_guess(point) is None


def test_half_the_frequency_and_the_swapped_pair_are_told_apart():
    print("ring at 400 MHz, and the same ring with o0p and o0n swapped")
    slow = ring_point(ring(0.2, hertz=400e6), "slow")
    assert slow["hertz"] == pytest.approx(400e6, rel=1e-3)
    data = ring(0.2)
    data["v(o0p)"], data["v(o0n)"] = data["v(o0n)"], data["v(o0p)"]
    assert ring_point(data, "swapped")["hertz"] == pytest.approx(800e6, rel=1e-3)


@pytest.mark.parametrize("amplitude", [0.0, 1e-4, LIVE_SWING / 8])
def test_a_stopped_ring_makes_no_cycle(amplitude):
    print(f"ring at {amplitude} V a side")
    point = ring_point(ring(amplitude), "stopped")
    assert point["hertz"] is None
    assert longer_guess(point) is None


def test_a_ring_dying_out_from_its_start_makes_no_cycle():
    print("ring at 0.3 V a side that decays with a 0.8 ns time constant")
    point = ring_point(ring(0.3, decay=0.8e-9), "dying")
    assert point["swing"] < LIVE_SWING
    assert point["hertz"] is None


def test_a_slow_ring_gets_a_longer_run_that_holds_its_edges():
    for hertz in (300e6, 100e6):
        print(f"ring at {hertz / 1e6:.0f} MHz in a 12 ns record")
        point = ring_point(ring(0.6, hertz=hertz), "slow")
        guess = longer_guess(point)
        assert guess is not None
        assert hertz / 3 < guess <= hertz
        # a record of CYCLES at the guess holds at least WANTED_EDGES edges of the real ring
        longer = ring_point(ring(0.6, hertz=hertz, stop=SETTLE + crossbias.oscillator.CYCLES / guess), "longer")
        assert longer["edges"] >= WANTED_EDGES
        assert longer["hertz"] == pytest.approx(hertz, rel=2e-3)


def test_missing_short_or_garbled_waves_fail():
    print("wave without v(vlow), one that ends before SETTLE, and one with columns of two lengths")
    data = ring(0.2)
    del data["v(vlow)"]
    with pytest.raises(MeasureError):
        ring_point(data, "no vlow")
    short = {key: values[ring(0.2)["time"] < SETTLE] for key, values in ring(0.2).items()}
    with pytest.raises(MeasureError):
        ring_point(short, "short")
    data = ring(0.2)
    data["v(o0n)"] = data["v(o0n)"][:-5]
    with pytest.raises(MeasureError):
        ring_point(data, "uneven")
    data = ring(0.2)
    data["time"] = data["time"][::-1]
    with pytest.raises(MeasureError):
        ring_point(data, "backwards in time")


# worst-of picks

def test_swing_ratios_pick_least_and_greatest_in_either_order():
    reference = {(0, 0.8): 0.5, (7, 1.2): 0.8}
    points = {("ss_cold", 0, 0.8): 0.4, ("ff_hot_low", 7, 1.2): 1.2, ("ff_hot_low", 0, 0.8): 0.55}
    print(f"swings {points} against {reference}")
    assert swing_ratios(points, reference) == pytest.approx((0.8, 1.5))
    assert swing_ratios(dict(reversed(list(points.items()))), reference) == pytest.approx((0.8, 1.5))


def test_swing_ratios_refuse_a_missing_or_stopped_reference():
    print("a crossing point with no tt point, a stopped tt ring, no points and a swing that is not a number")
    with pytest.raises(MeasureError):
        swing_ratios({("ss_cold", 7, 0.8): 0.5}, {(0, 0.8): 0.5})
    with pytest.raises(MeasureError):
        swing_ratios({("ss_cold", 0, 0.8): 0.5}, {(0, 0.8): 0.001})
    with pytest.raises(MeasureError):
        swing_ratios({}, {(0, 0.8): 0.5})
    with pytest.raises(MeasureError):
        swing_ratios({("ss_cold", 0, 0.8): "low"}, {(0, 0.8): 0.5})


def test_frequency_ends_pick_the_worst_in_either_order():
    print("low ends 550 and 610 MHz, high ends 950 and 780 MHz, each in both orders")
    assert lowest_worst([550e6, 610e6]) == 610e6
    assert lowest_worst([610e6, 550e6]) == 610e6
    assert highest_worst([950e6, 780e6]) == 780e6
    assert highest_worst([780e6, 950e6]) == 780e6


def test_a_ring_with_no_cycle_fails_both_frequency_rows():
    print("one stopped ring among the crossings")
    assert lowest_worst([550e6, None]) == math.inf
    assert highest_worst([None, 950e6]) == 0.0


def test_frequency_ends_refuse_empty_or_garbled_input():
    print("no frequencies, and a frequency that is not a number")
    for pick in (lowest_worst, highest_worst):
        with pytest.raises(MeasureError):
            pick([])
        with pytest.raises(MeasureError):
            pick([600e6, "fast"])


@pytest.mark.parametrize("pair, count", [
    ((600e6, 700e6), 0), ((700e6, 600e6), 1), ((650e6, 650e6), 1), ((None, 700e6), 1), ((600e6, None), 1)])
def test_backward_bands(pair, count):
    print(f"band with {pair} at 0.8 and 1.2 V")
    assert backward_bands([pair]) == count


def test_backward_bands_add_up_and_refuse_garbled_input():
    print("four bands of which two tune backwards, then a band with one frequency and one below zero")
    assert backward_bands([(600e6, 700e6), (700e6, 600e6), (None, None), (800e6, 900e6)]) == 2
    with pytest.raises(MeasureError):
        backward_bands([(600e6,)])
    with pytest.raises(MeasureError):
        backward_bands([(-600e6, 700e6)])


# corners and headers

def test_the_project_corners_are_read():
    print("tt from the limits and the four crossings from sweeps/crossings.toml")
    corners = read_corners(ROOT / "signoff" / "ketzo.limits.toml", ROOT / "sweeps" / "crossings.toml")
    assert list(corners) == ["tt", "ss_cold", "ff_hot_low", "ss_passives_low", "ff_passives_high"]
    cold = corners["ss_cold"]
    assert (cold["process"], cold["vdd"], cold["temp"], cold["res"]) == ("ss", 1.71, -40, "high")
    assert corners["ff_passives_high"]["vdd"] == 1.89
    assert "res" not in corners["tt"]


def test_a_missing_corner_or_a_garbled_file_fails():
    limits = ROOT / "signoff" / "ketzo.limits.toml"
    print("crossings file without ff_passives_high, and one that is not TOML")
    with pytest.raises(spice.SimulationError, match="ff_passives_high"):
        read_corners(limits, CASES / "crossings_three.toml")
    with pytest.raises(spice.SimulationError):
        read_corners(limits, CASES / "crossings_garbled.toml")
    with pytest.raises(spice.SimulationError):
        read_corners(limits, CASES / "no_such_file.toml")


@pytest.fixture
def kit(tmp_path):
    for pattern in crossbias.KIT_FILES:
        for fields in ({"process": "ss", "res_set": "high", "cap_set": "high", "res": "high", "cap": "high"},
                       {"process": "tt", "res_set": "nom", "cap_set": "nom", "res": "typical", "cap": "typical"}):
            path = tmp_path / pattern.format(**fields)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("* stand-in\n")
    return tmp_path


def test_a_crossing_header_names_its_own_models(kit):
    print("header of ss_cold and of tt from a stand-in kit")
    text = header_text(kit, {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40,
                             "res": "high", "cap": "high"})
    for part in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                 "corners/ss.spice", "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
                 "rescap/res_high__cap_high__lin.spice", ".temp -40", ".param vdd=1.71"):
        assert part in text
    assert "_tt" not in text and "nom" not in text and "typical" not in text
    typical = header_text(kit, {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27})
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def test_a_header_with_a_missing_file_or_odd_passives_fails(kit):
    print("ff, whose files the stand-in kit lacks, then res without cap, then a level that is neither")
    with pytest.raises(spice.SimulationError, match="no "):
        header_text(kit, {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"})
    with pytest.raises(spice.SimulationError):
        header_text(kit, {"name": "odd", "process": "ss", "vdd": 1.71, "temp": 125, "res": "high"})
    with pytest.raises(spice.SimulationError):
        header_text(kit, {"name": "odd", "process": "ss", "vdd": 1.71, "temp": 125, "res": "max", "cap": "max"})
    with pytest.raises(spice.SimulationError):
        header_text(kit, {"name": "odd", "process": "ss", "temp": 125})


# deck

def test_a_band_deck_holds_its_start_and_bounds_a_slow_run_at_the_band_step(signoff_files):
    header = signoff_files / "header_ss_cold.spice"
    header.write_text("* ss_cold\n")
    plan = [("800mv", 0.8, None), ("1200mv", 1.2, 100e6)]
    print(f"band 7 deck at ss_cold with {plan}")
    deck, points, records = crossbias.band_deck(signoff_files, "ss_cold_band7", header, 7, 1.71, -40, plan)
    assert f'.include "{header}"' in deck
    assert ".temp -40" in deck
    assert deck.count("wrdata") == 2 and "v(vlow)" in deck
    assert "alter @vcontrol[pwl] = [ 0 1.2 " in deck
    assert "vband0 band0 0 1.71" in deck and "vband2 band2 0 1.71" in deck
    assert ".ic v(o0p)=" in deck

    # the slow run's count follows the band's own step, not its own coarser one
    slow_stop, slow_step = crossbias.oscillator.record(7, 1.2, 100e6)
    band_step = crossbias.oscillator.record(7, 1.2)[1]
    assert records["1200mv"][1] == slow_stop
    assert points >= 2 * slow_stop / band_step
    assert points > 2 * 2 * slow_stop / slow_step
