"""Held start states of the transistor decks"""

import re

import pytest

from ketzo import held, spice
from ketzo import oscillator


def stage_agrees(state, stage, vdd):
    """Whether stage's positive output follows its input as a settled cell would."""
    source = (stage - 1) % held.STAGES
    follows = state[f"o{source}n" if stage == 0 else f"o{source}p"] > vdd - held.SWING / 2
    return (state[f"o{stage}p"] > vdd - held.SWING / 2) == follows


def test_ring_is_one_switched_state():
    state = held.ring(1.8)
    assert len(state) == 10
    assert state["o0p"] == 1.8 and state["o0n"] == pytest.approx(1.35)
    assert state["o4p"] == pytest.approx(1.35) and state["o4n"] == 1.8
    for stage in range(held.STAGES):
        assert abs(state[f"o{stage}p"] - state[f"o{stage}n"]) == pytest.approx(held.SWING)
    # exactly one stage, the switching one, disagrees with its input
    assert [stage for stage in range(held.STAGES) if not stage_agrees(state, stage, 1.8)] == [4]


def test_converter_pairs_are_opposite_and_complementary():
    state = held.converters(1.89)
    for k in range(5):
        assert state[f"xconv{k}.z1"] == state[f"xconv{k + 5}.z1b"]
        assert state[f"ph{k}"] != state[f"ph{k + 5}"]
    for k in range(10):
        assert {state[f"xconv{k}.z1"], state[f"xconv{k}.z1b"]} == {0.0, 1.89}
        assert state[f"xconv{k}.z2"] == state[f"xconv{k}.z1b"]
        assert state[f"tap{k}"] == state[f"ph{k}"] != state[f"xdivload{k}.mid"]
        # the pulled side of the first stage is the one whose input is high
        assert (state[f"xconv{k}.xn"] < state[f"xconv{k}.xp"]) == (state[f"ph{k}"] > 1.0)


def test_lines_round_trip():
    state = {"o0p": 1.8, "xconv3.z1b": 0.0, "xpll.tap2": 1.71}
    text = held.lines(".ic", state, per_line=2)
    assert len(text.splitlines()) == 2
    assert held.held_nodes(text) == {"o0p", "xconv3.z1b", "xpll.tap2"}


def test_oscillator_deck_holds_its_start(signoff_files):
    settings = oscillator.settings_for(signoff_files, "b3", 3, 1.0, 1.8, 27, 5e-9, 20e-12)
    text = oscillator.checked_deck(settings, "b3")
    assert "uic" not in text.lower()
    assert held.held_nodes(text) >= set(held.ring(1.8))
    assert re.search(r"^\.nodeset .*v\(xbias\.vnb\)", text, re.M)


def test_oscillator_deck_without_held_start_fails(signoff_files):
    settings = oscillator.settings_for(signoff_files, "b3", 3, 1.0, 1.8, 27, 5e-9, 20e-12)
    settings["held"] = "* nothing held"
    with pytest.raises(spice.SimulationError, match="does not hold"):
        oscillator.checked_deck(settings, "b3")


def test_missing_node_and_uic_fail():
    state = held.ring(1.8)
    partial = {node: volts for node, volts in state.items() if node != "o2n"}
    with pytest.raises(spice.SimulationError, match="o2n"):
        held.require(held.lines(".ic", partial), state, "deck")
    with pytest.raises(spice.SimulationError, match="uic"):
        held.require(held.lines(".ic", state) + "\ntran 1p 1n uic\n", state, "deck")
    held.require(held.lines(".ic", state) + "\ntran 1p 1n\n", state, "deck")
