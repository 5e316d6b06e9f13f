"""Held starts of the oscillator and converter decks"""

import re

import pytest

from ketzo import held, oscillator, spice
from ketzo.benches import cml2cmos


def test_converter_outputs_follow_the_held_ring():
    state = oscillator.converter_outputs(1.89)
    assert len(state) == 20
    phases = held.converters(1.89)
    for k in range(10):
        # y falls when the converter's input is high, and z1 inverts y
        high = phases[f"ph{k}"] > 1.0
        assert state[f"xconv{k}.y"] == (0.2 if high else 1.89)
        assert state[f"xconv{k}.yb"] == (1.89 if high else 0.2)
        assert (state[f"xconv{k}.y"] < 1.0) == (phases[f"xconv{k}.z1"] > 1.0)
    assert state["xconv0.y"] != state["xconv5.y"]


def test_servo_guess_tracks_the_supply():
    low, high = oscillator.servo_guess(1.71), oscillator.servo_guess(1.89)
    assert high["xring.repn"] == pytest.approx(1.44)
    assert high["xring.amptail"] - low["xring.amptail"] == pytest.approx(0.18)
    assert high["xring.shiftrep"] < high["xring.repn"] < high["xring.repp"]
    assert oscillator.servo_guess(1.8, prefix="xpll.")["xpll.xring.ampdiode"] == 0.7


def converter_settings(tmp_path, code=8, vdd=1.8):
    return {"header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": vdd, "low": vdd - 0.45, "temp": 27,
            "vctrl": "1.0", "wave": tmp_path / "w", "stop": "5n", "step": "10p",
            "band0": vdd, "band1": vdd, "band2": 0} | cml2cmos.point_settings(code, 3, vdd)


def test_converter_deck_holds_its_start(tmp_path):
    text = cml2cmos.checked_deck(converter_settings(tmp_path), "code8")
    assert "uic" not in text.lower()
    assert held.held_nodes(text) >= set(held.ring(1.8)) | {"xconv7.z2b", "xconv3.yb", "xdutyload9.a"}
    assert re.search(r"^\.nodeset .*v\(xring\.amptail\)=1\.6", text, re.M)
    cml2cmos.check_start(1.8, 27)


def test_converter_deck_without_held_start_fails(tmp_path):
    settings = converter_settings(tmp_path)
    settings["held"] = held.lines(".ic", held.ring(1.8))
    with pytest.raises(spice.SimulationError, match="does not hold"):
        cml2cmos.checked_deck(settings, "code8")
    del settings["held"]
    with pytest.raises(KeyError):
        cml2cmos.checked_deck(settings, "code8")


def test_decoder_state_follows_the_band():
    # band 7 turns every thermometer output low and leaves the NOR stacks floating at vdd
    seven = oscillator.decoder_state(1.8, 7)
    assert all(seven[f"xringbias.therm{k}b"] == 0.0 for k in (1, 2, 3, 5, 6, 7))
    assert seven["xringbias.xdecode1.mid2"] == 1.8
    # band 2 passes the low output up through the NOR's on PMOS, a threshold above vss
    two = oscillator.decoder_state(1.8, 2)
    assert [two[f"xringbias.therm{k}b"] for k in (1, 2, 3, 5, 6, 7)] == [0.0, 0.0, 1.8, 1.8, 1.8, 1.8]
    assert two["xringbias.xdecode2.mid"] == pytest.approx(0.45)
    assert two["xringbias.xdecode3.stack"] == pytest.approx(1.35)
    assert oscillator.band_of({"vdd": 1.8, "band0": 0, "band1": 1.8, "band2": 0}) == 2
    assert oscillator.band_of({"vdd": 1.8, "band0": 1.8, "band1": 0, "band2": 1.8}) == 5
