"""Start state of the PFD in the loop bench's transient runs"""

import math

import pytest

from ketzo import spice
from ketzo.benches import loop

VDD = 1.8


def op_state(refi, fbi):
    """Node voltages as an operating point prints them: edge stages precharged, DN set."""
    state = {f"xpll.xpfd.{name}": 0.9 for name in loop.PFD_HIGH + loop.PFD_LOW}
    state |= {"xpll.xpfd.refi": refi, "xpll.xpfd.fbi": fbi, "xpll.xpfd.ndn": 0.0, "xpll.xpfd.dni": VDD}
    for stage in ("xeu", "xed"):
        state |= {f"xpll.xpfd.{stage}.n1": 1.77, f"xpll.xpfd.{stage}.a1": 1.77}
    state |= {"xpll.up": 0.0, "xpll.dn": VDD, "xpll.upb": VDD, "xpll.dnb": 0.0, "xpll.xcp.dump": 0.98}
    return state


def test_fb_high_means_its_edge_was_taken():
    print("ref low, fb high: ref's stage precharged, fb's stage reset")
    edges = loop.pfd_edges(op_state(0.0, VDD), VDD)
    assert edges["xpll.xpfd.xeu.n1"] == VDD and edges["xpll.xpfd.xeu.a1"] == VDD
    assert edges["xpll.xpfd.xed.n1"] == 0.0 and edges["xpll.xpfd.xed.a1"] == 0.0


def test_ref_high_and_fb_low_swap_the_stages():
    print("ref high, fb low")
    edges = loop.pfd_edges(op_state(VDD, 0.0), VDD)
    assert edges["xpll.xpfd.xeu.n1"] == 0.0 and edges["xpll.xpfd.xed.n1"] == VDD


@pytest.mark.parametrize("level", [0.89, 0.91])
def test_the_threshold_is_half_the_supply(level):
    print(f"fb at {level} V")
    edges = loop.pfd_edges(op_state(0.0, level), VDD)
    assert edges["xpll.xpfd.xed.n1"] == (0.0 if level > 0.9 else VDD)


@pytest.mark.parametrize("bad", [None, math.nan])
def test_a_missing_or_garbled_input_level_fails(bad):
    print(f"fbi {bad}")
    state = op_state(0.0, VDD)
    if bad is None:
        del state["xpll.xpfd.fbi"]
    else:
        state["xpll.xpfd.fbi"] = bad
    with pytest.raises(spice.SimulationError):
        loop.pfd_edges(state, VDD)


def preset_of(monkeypatch, tmp_path, start, cleared=None):
    """The .ic values that Bench.simulate writes for start, read back from its deck."""
    decks = []
    monkeypatch.setattr(spice, "run", lambda text, folder, name, minutes: decks.append(text) or "")
    bench = loop.Bench(tmp_path, "h.sp", "n.sp", VDD, {"xpll.o0p": VDD}, cleared)
    with pytest.raises(spice.SimulationError):
        bench.simulate("probe", 3, "0", 1e-9, 0.99, start)
    values = {}
    for line in decks[0].splitlines():
        if line.startswith(".ic "):
            for card in line[4:].split():
                node, volts = card[2:].split(")=")
                values[node] = float(volts)
    return values


def test_the_transient_starts_cleared_with_fb_high(monkeypatch, tmp_path):
    print("operating point with DN set and fb high")
    values = preset_of(monkeypatch, tmp_path, op_state(0.0, VDD))
    assert values["xpll.xpfd.ndn"] == VDD and values["xpll.xpfd.dni"] == 0.0
    assert values["xpll.dn"] == 0.0 and values["xpll.dnb"] == VDD
    assert values["xpll.xpfd.xed.n1"] == 0.0 and values["xpll.xpfd.xeu.n1"] == VDD
    assert values["vctrl"] == 0.99 and values["xpll.o0p"] == VDD
    assert "xpll.xcp.dump" not in values


def test_a_behavioural_pfd_gets_no_preset(monkeypatch, tmp_path):
    print("mixed loop without the transistor PFD")
    values = preset_of(monkeypatch, tmp_path, {"xpll.vbn": 0.9}, cleared={})
    assert not any(node.startswith("xpll.xpfd.") for node in values)


def test_a_start_without_the_pfd_fails(monkeypatch, tmp_path):
    print("start state lacking the PFD's nodes")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: "")
    bench = loop.Bench(tmp_path, "h.sp", "n.sp", VDD, {})
    with pytest.raises(spice.SimulationError):
        bench.simulate("probe", 3, "0", 1e-9, 0.99, {"xpll.vbn": 0.9})
