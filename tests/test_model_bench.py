"""Model bench on stand-in runs"""

import math

import numpy as np
import pytest

from ketzo import measure, model, spice
from ketzo.benches import model as bench
from ketzo.model import Filter, Pump

POINTS = bench.POINTS

# lock band 4 and the top band, each at 0.8, 1.0 and 1.2 V, at the corner's temperature
TABLE = {4: (700e6, 800e6, 880e6), 7: (940e6, 1070e6, 1160e6)}

# changes from 27 C that the stand-in ring makes, unequal at every point so that a swap shows
CHANGES = {-40.0: {4: (-0.10, -0.06, -0.02), 7: (-0.08, -0.05, -0.03)},
           125.0: {4: (0.04, 0.01, -0.01), 7: (0.02, -0.01, -0.04)}}

# supply gain of the stand-in ring at the lock point, Hz/V
KVDD = -100e6


def stand_in(monkeypatch, changes=CHANGES, broken=None):
    """Stand-in oscillator runs that give TABLE moved by changes, and a record of each call."""
    calls = []

    def point(folder, band, vctrl, vdd, temp, label=""):
        calls.append(("point", band, vctrl, vdd, temp, label))
        return 800e6 + KVDD * (vdd - 1.8)

    def points(folder, band, volts, vdd, temp, label=""):
        calls.append(("points", band, tuple(volts), vdd, temp, label))
        found = {v: TABLE[band][POINTS.index(v)] * (1 + changes[temp][band][POINTS.index(v)]) for v in volts}
        return broken(found) if broken else found

    monkeypatch.setattr(bench, "oscillator_point", point)
    monkeypatch.setattr(bench, "band_points", points)
    return calls


# Supply gain and drift table

def test_drift_table_known_answer_at_tt(monkeypatch):
    print("drift of bands 4 and 7 to both ends, supply gain -100 MHz/V")
    calls = stand_in(monkeypatch)
    kvdd, drift = bench.supply_and_drift("folder", 4, 0.98, 1.8, 27.0, TABLE)
    assert kvdd == pytest.approx(KVDD, rel=1e-9)
    assert sorted(drift) == [-40.0, 125.0]
    for end in (-40.0, 125.0):
        assert sorted(drift[end]) == [4, 7]
        for band in (4, 7):
            assert drift[end][band] == pytest.approx(CHANGES[end][band], abs=1e-12)
    supply = sorted(call for call in calls if call[0] == "point")
    assert supply == [("point", 4, 0.98, 1.75, 27.0, "vddlow"), ("point", 4, 0.98, 1.85, 27.0, "vddhigh")]
    ends = sorted((call[1], call[4], call[5]) for call in calls if call[0] == "points")
    assert ends == [(4, -40.0, "cold"), (4, 125.0, "hot"), (7, -40.0, "cold"), (7, 125.0, "hot")]


@pytest.mark.parametrize("temp, end, label", [(125.0, -40.0, "cold"), (-40.0, 125.0, "hot")])
def test_drift_table_at_a_corner_on_one_end(monkeypatch, temp, end, label):
    print(f"corner at {temp:g} C runs {end:g} C only")
    calls = stand_in(monkeypatch)
    _, drift = bench.supply_and_drift("folder", 4, 0.98, 1.8, temp, TABLE)
    assert list(drift) == [end]
    assert drift[end][4] == pytest.approx(CHANGES[end][4], abs=1e-12)
    assert {call[5] for call in calls if call[0] == "points"} == {label}


def test_drift_table_when_the_lock_band_is_the_top(monkeypatch):
    print("lock band 7 measures band 7 alone")
    stand_in(monkeypatch)
    _, drift = bench.supply_and_drift("folder", 7, 1.1, 1.8, 27.0, TABLE)
    assert list(drift[-40.0]) == [7]
    assert drift[-40.0][7] == pytest.approx(CHANGES[-40.0][7], abs=1e-12)


def test_drift_table_feeds_the_oscillator_at_each_end(monkeypatch):
    print("the drifted table at -40 C is the stand-in ring's own frequencies there")
    stand_in(monkeypatch)
    kvdd, drift = bench.supply_and_drift("folder", 4, 0.98, 1.8, 27.0, TABLE)
    cold = model.Oscillator(POINTS, TABLE, math.inf, kvdd, drift).drifted(-40.0)
    assert cold.hertz[4] == pytest.approx((630e6, 752e6, 862.4e6), rel=1e-12)
    assert cold.hertz[7] == pytest.approx((864.8e6, 1016.5e6, 1125.2e6), rel=1e-12)


@pytest.mark.parametrize("damage", ["nan", "zero", "missing point", "text"])
def test_drift_table_with_a_garbled_run_fails(monkeypatch, damage):
    print(f"a drift run that gives {damage}")

    def broken(found):
        if damage == "missing point":
            return {v: f for v, f in found.items() if v != 1.2}
        key = 0.8
        found[key] = {"nan": math.nan, "zero": 0.0, "text": "fast"}[damage]
        return found

    stand_in(monkeypatch, broken=broken)
    with pytest.raises(measure.MeasureError):
        bench.supply_and_drift("folder", 4, 0.98, 1.8, 27.0, TABLE)


def test_drift_table_with_a_garbled_supply_run_fails(monkeypatch):
    print("a supply run that gives nan")
    stand_in(monkeypatch)
    monkeypatch.setattr(bench, "oscillator_point", lambda *args, **kwargs: math.nan)
    with pytest.raises(measure.MeasureError):
        bench.supply_and_drift("folder", 4, 0.98, 1.8, 27.0, TABLE)


def test_drift_table_without_the_band_in_the_table_fails(monkeypatch):
    print("the table lacks band 7")
    stand_in(monkeypatch)
    with pytest.raises(measure.MeasureError, match="band 7"):
        bench.supply_and_drift("folder", 4, 0.98, 1.8, 27.0, {4: TABLE[4]})


def test_drift_table_when_a_run_fails(monkeypatch):
    print("the cold runs of band 7 raise")
    stand_in(monkeypatch)
    original = bench.band_points

    def failing(folder, band, volts, vdd, temp, label=""):
        if band == 7 and temp < 0:
            raise spice.SimulationError("the ring swings 0.4 V")
        return original(folder, band, volts, vdd, temp, label)

    monkeypatch.setattr(bench, "band_points", failing)
    with pytest.raises(spice.SimulationError):
        bench.supply_and_drift("folder", 4, 0.98, 1.8, 27.0, TABLE)


# Pump currents at the measured vmid

def test_pump_runs_at_the_vmid_of_the_corners_window(monkeypatch):
    print("window deck at 27 C gives vmid 1.037 V")
    asked = []
    monkeypatch.setattr(bench, "window_centre", lambda folder, band, vdd, celsius: (1.037 + celsius / 1e4, -0.001))
    monkeypatch.setattr(bench, "pump_currents", lambda folder, vdd, vctrl: asked.append(vctrl) or Pump(2e-5, 2e-5))
    window, pump = bench.centre_and_pump("folder", 4, 1.8, 27.0)
    assert window == (pytest.approx(1.0397), -0.001)
    assert asked == [pytest.approx(1.0397)]


def test_pump_deck_holds_vctrl_at_the_given_voltage(monkeypatch, signoff_files):
    print("pump deck at 1.0371 V")
    decks = []

    def run(text, folder, name, points=None):
        decks.append(text)
        return "up_current = 1.9e-05\ndown_current = 2.05e-05\n"

    monkeypatch.setattr(spice, "run", run)
    pump = bench.pump_currents(signoff_files, 1.8, 1.0371)
    assert (pump.up, pump.down) == (1.9e-05, 2.05e-05)
    assert "vhold vctrl 0 1.0371\n" in decks[0]


def test_pump_deck_without_a_current_fails(monkeypatch, signoff_files):
    print("pump log without the DN current")
    monkeypatch.setattr(spice, "run", lambda text, folder, name, points=None: "up_current = 1.9e-05\n")
    with pytest.raises(spice.SimulationError, match="down_current"):
        bench.pump_currents(signoff_files, 1.8, 1.0)


# The bench's figures on stand-in runs

def smooth(band, volts):
    x = volts - 1.0
    return 560e6 * math.exp(band * math.log(1.1) + 0.002 * band ** 2 + (0.7 - 0.02 * band) * x - 0.4 * x * x)


def test_model_bench_takes_the_corners_vmid_for_the_pump_and_margin(monkeypatch, tmp_path):
    print("vmid 0.99, 1.03 and 1.07 V at -40, 27 and 125 C")
    vmids = {-40.0: 0.99, 27.0: 1.03, 125.0: 1.07}
    asked = {}

    def centres(folder, vdd, temp):
        return 4, {band: smooth(band, 1.0) for band in (2, 3, 4)}

    def points(folder, band, volts, vdd, temp, label=""):
        return {v: smooth(band, v) for v in volts}

    def pump(folder, vdd, vctrl):
        asked["pump"] = vctrl
        return Pump(20e-6, 20e-6)

    def sweep(oscillator, pump, filt, fref=model.REFERENCE_HZ, vmid=model.VMID):
        asked["margin"] = vmid
        return 60.0, 4, vmid

    monkeypatch.setattr(bench, "lock_band_search", centres)
    monkeypatch.setattr(bench, "band_points", points)
    monkeypatch.setattr(bench, "servo_pole", lambda folder, band, vctrl, vdd, temp: 90e6)
    monkeypatch.setattr(bench, "filter_values", lambda folder: Filter(17e3, 30e-12, 0.75e-12))
    monkeypatch.setattr(bench, "window_centre", lambda folder, band, vdd, celsius: (vmids[celsius], -0.001))
    monkeypatch.setattr(bench, "pump_currents", pump)
    monkeypatch.setattr(bench, "supply_and_drift",
                        lambda folder, band, vctrl, vdd, temp, table, workers: (-50e6, {-40.0: -0.01, 125.0: 0.01}))
    monkeypatch.setattr(bench, "jitter_figures", lambda loop, vlock, folder: {})
    monkeypatch.setattr(model, "margin_sweep", sweep)
    *_, figures = bench.model_bench(tmp_path, bench.Clock(), 1.8, 27.0)
    assert asked == {"pump": 1.03, "margin": 1.03}
    assert (figures["vmid_cold_v"], figures["vmid_v"], figures["vmid_hot_v"]) == (0.99, 1.03, 1.07)
    assert figures["table_points_run"] == 14


def test_margin_sweep_at_the_measured_vmid(monkeypatch):
    print("margin at 0.8, 1.1 and 1.2 V in every band")
    table = {band: tuple(800e6 * 1.1 ** (band - 3) * (1 + 0.75 * (v - 1.0)) for v in POINTS) for band in (2, 3)}
    oscillator = model.Oscillator(POINTS, table, 90e6, 0.0)
    pump, filt = Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12)
    asked, original = [], model.phase_margin

    def margin(loop, vctrl):
        asked.append((loop.band, vctrl, loop.n))
        return original(loop, vctrl)

    monkeypatch.setattr(model, "phase_margin", margin)
    degrees, band, vctrl = model.margin_sweep(oscillator, pump, filt, vmid=1.1)
    assert sorted((b, v) for b, v, _ in asked) == [(b, v) for b in (2, 3) for v in (0.8, 1.1, 1.2)]
    assert all(n == pytest.approx(oscillator.frequency(b, v) / 50e6) for b, v, n in asked)
    each = {(b, v): original(model.Loop(oscillator, pump, filt, b, n), v)[0] for b, v, n in asked}
    assert degrees == pytest.approx(min(each.values()), abs=1e-9)
    assert each[band, vctrl] == pytest.approx(degrees, abs=1e-9)


@pytest.mark.parametrize("vmid", [0.8, 1.25, "mid", math.nan])
def test_margin_sweep_with_a_vmid_outside_the_window_fails(vmid):
    table = {band: tuple(800e6 * 1.1 ** (band - 3) * (1 + 0.75 * (v - 1.0)) for v in POINTS) for band in (2, 3)}
    with pytest.raises(model.ModelError):
        model.margin_sweep(model.Oscillator(POINTS, table, 90e6, 0.0), Pump(20e-6, 20e-6),
                           Filter(17e3, 30e-12, 0.75e-12), vmid=vmid)
