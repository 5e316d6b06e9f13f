"""Preset checks of the loop bench: the ring's offset and the band search"""

import math

import numpy as np
import pytest

from ketzo import measure
from ketzo.benches import model

VDD = 1.8
TARGET = 800e6


def ring_wave(hertz, stop=40e-9, step=5e-12):
    """ph0 as a sine about half the supply from time zero, with the keys of a first-edge run."""
    time = np.arange(0.0, stop, step)
    return {"time": time, "v(ph0)": VDD / 2 * (1 + np.sin(2 * math.pi * hertz * time))}


def test_predicted_offset_leaves_out_the_start_up():
    """A ring 1200 ppm slow for its first 10 ns, then 300 ppm fast, is timed at the fast rate."""
    time = np.arange(0.0, model.FIRST_EDGE_STOP, 5e-12)
    slow, fast = TARGET * (1 - 1200e-6), TARGET * (1 + 300e-6)
    phase = np.where(time < 10e-9, slow * time, slow * 10e-9 + fast * (time - 10e-9))
    wave = {"time": time, "v(ph0)": VDD / 2 * (1 + np.sin(2 * math.pi * phase))}
    assert model.predicted_offset(wave, VDD, TARGET) * 1e6 == pytest.approx(300.0, abs=30.0)


@pytest.mark.parametrize("ppm", [+500.0, -500.0, +150.0])
def test_predicted_offset_has_its_sign_and_size(ppm):
    print(f"ring {ppm:+g} ppm from 800 MHz")
    found = model.predicted_offset(ring_wave(TARGET * (1 + ppm * 1e-6)), VDD, TARGET)
    assert found * 1e6 == pytest.approx(ppm, abs=5)


def test_predicted_offset_of_a_ring_at_half_speed():
    print("ring at 400 MHz")
    assert model.predicted_offset(ring_wave(TARGET / 2), VDD, TARGET) == pytest.approx(-0.5, abs=1e-3)


def test_predicted_offset_needs_ph0():
    print("first-edge run without ph0")
    wave = ring_wave(TARGET)
    del wave["v(ph0)"]
    with pytest.raises(measure.MeasureError):
        model.predicted_offset(wave, VDD, TARGET)


def test_predicted_offset_needs_a_running_ring():
    print("ph0 that never rises after the settling time")
    wave = ring_wave(TARGET)
    wave["v(ph0)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        model.predicted_offset(wave, VDD, TARGET)


def test_predicted_offset_refuses_a_zero_target():
    print("zero target frequency")
    with pytest.raises(measure.MeasureError):
        model.predicted_offset(ring_wave(TARGET), VDD, 0.0)


def search_with(centres, monkeypatch):
    """lock_band_search over a table of band centres, and the bands it ran."""
    ran = []

    def point(folder, band, vctrl, vdd, temp, label=""):
        ran.append(band)
        return centres[band]

    monkeypatch.setattr(model, "oscillator_point", point)
    band, found = model.lock_band_search("unused", VDD, 27.0)
    return band, found, ran


def geometric(base):
    return {band: base * 1.1 ** band for band in range(8)}


def test_band_search_stops_at_a_bracket(monkeypatch):
    print("centres from 600 MHz, 800 MHz between bands 2 and 4")
    band, found, ran = search_with(geometric(600e6), monkeypatch)
    assert sorted(ran) == [2, 3, 4]
    assert band == 3


def test_band_search_steps_up_from_slow_bands(monkeypatch):
    print("centres from 450 MHz, 800 MHz near band 6")
    band, found, ran = search_with(geometric(450e6), monkeypatch)
    assert band == 6
    assert sorted(ran) == [2, 3, 4, 5, 6, 7]
    assert min(found.values()) < TARGET <= max(found.values())


def test_band_search_steps_down_from_fast_bands(monkeypatch):
    print("centres from 780 MHz, 800 MHz near band 0")
    band, found, ran = search_with(geometric(780e6), monkeypatch)
    assert band == 0
    assert sorted(ran) == [0, 1, 2, 3, 4]


def test_band_search_ends_at_the_top_band(monkeypatch):
    print("every centre under 800 MHz")
    band, found, ran = search_with(geometric(300e6), monkeypatch)
    assert band == 7
    assert sorted(ran) == list(range(2, 8))


def first_edge_wave(hertz, first_fb, stop=model.FIRST_EDGE_STOP, step=5e-12):
    """ph0 as in ring_wave, with fb rising once at first_fb."""
    wave = ring_wave(hertz, stop=stop, step=step)
    wave["v(fb)"] = np.where(wave["time"] >= first_fb, VDD, 0.0)
    return wave


def test_edge_timing_known_answer():
    print("ring 338 ppm fast, fb first at 19.42 ns")
    vctrl, edge, offset = model.edge_timing(first_edge_wave(TARGET * (1 + 338e-6), 19.42e-9), VDD, 0.943, TARGET, "known")
    assert vctrl == 0.943
    assert edge == pytest.approx(19.42e-9, abs=5e-12)
    assert offset * 1e6 == pytest.approx(338, abs=5)


def test_edge_timing_needs_an_fb_edge():
    print("fb that never rises")
    wave = first_edge_wave(TARGET, 1.0)
    with pytest.raises(measure.MeasureError, match="fb never rose"):
        model.edge_timing(wave, VDD, 1.0, TARGET, "no edge")


@pytest.mark.parametrize("offset, expected, moved", [(338e-6, 0.0, +6.56e-12), (0.0, 338e-6, -6.56e-12),
                                                     (-1e-3, -1e-3, 0.0)])
def test_carried_edge_moves_with_the_ring(offset, expected, moved):
    print(f"first edge at 19.42 ns with the ring at {offset * 1e6:+.0f} ppm, carried to {expected * 1e6:+.0f} ppm")
    assert model.carried_edge((0.94, 19.42e-9, offset), expected) - 19.42e-9 == pytest.approx(moved, abs=0.05e-12)
