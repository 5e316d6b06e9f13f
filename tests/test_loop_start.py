"""Held start of the loop bench's transient runs"""

import math
import re

import pytest

from ketzo import held, spice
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


# edge stages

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


# whole PFD, converters and detector

@pytest.mark.parametrize("fb_high", [False, True])
def test_pfd_start_is_cleared_with_flags_low(fb_high):
    print(f"PFD start with ref low and fb {'high' if fb_high else 'low'}")
    state = loop.pfd_start(False, fb_high, VDD)
    assert state["xpll.up"] == 0.0 and state["xpll.dn"] == 0.0 and state["phase_err"] == 0.0
    assert state["xpll.xpfd.xed.n1"] == (0.0 if fb_high else VDD)
    assert state["xpll.xpfd.xeu.n1"] == VDD
    # a flop clocked by fb has evaluated when fb is high
    assert state["xpll.xpfd.xfb.y"] == (0.0 if fb_high else VDD)
    assert state["xpll.xpfd.xfa.y"] == VDD
    for flop in ("xfa", "xfb", "xfs"):
        assert state[f"xpll.xpfd.{flop}.qb"] == VDD


def test_converter_start_loads_tap_zero_with_the_divider_and_detector():
    print("converter start at 1.8 V")
    state = loop.converter_start(VDD)
    high = held.converter_inputs_high()
    assert state["xpll.tap0"] == (VDD if high[0] else 0.0)
    assert state["xpll.xdiv.xclkin.mid"] == state["xpll.xduty.xin.a"] == VDD - state["xpll.tap0"]
    for k in range(1, 10):
        assert state[f"xpll.xdivload{k}.mid"] == VDD - state[f"xpll.tap{k}"]
        assert state[f"xpll.xdutyload{k}.a"] == VDD - state[f"xpll.tap{k}"]
    assert "xpll.xdivload0.mid" not in state
    assert state["ph0"] != state["ph5"]
    assert state["xpll.xconv3.z1"] == state["xpll.xconv8.z1b"]


def test_duty_detector_waits_with_its_latch_low():
    print("duty detector start")
    state = loop.duty_start(VDD)
    assert state["duty_hi"] == 0.0 and state["xpll.xduty.qb"] == VDD
    assert state["xpll.xduty.vp"] == state["xpll.xduty.vn"] == pytest.approx(0.9)


# raw file of the divider-alone run

def raw_text(names, rows):
    head = ["Title: probe", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = ["Values:"]
    for index, row in enumerate(rows):
        body.append(f" {index}\t{row[0]:.6e}")
        body += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(head + body) + "\n"


NAMES = ["time", "v(clk)", "v(fb)", "v(m.xdiv.xp1.msky130_fd_pr__nfet_01v8#body)", "v(xdiv.x1)", "v(xdiv.ck)"]


def test_last_point_takes_the_last_row():
    print("two points, the second differs in every node")
    text = raw_text(NAMES, [[0.0, 0.0, 1.8, 0.3, 0.1, 0.0], [1e-9, 1.8, 0.02, 0.4, 1.7, 1.79]])
    state = loop.last_point(text)
    assert state == pytest.approx({"clk": 1.8, "fb": 0.02, "xdiv.x1": 1.7, "xdiv.ck": 1.79})


@pytest.mark.parametrize("damage", ["short", "no values", "word"])
def test_last_point_refuses_a_garbled_file(damage):
    print(f"raw file: {damage}")
    text = raw_text(NAMES, [[0.0, 0.0, 1.8, 0.3, 0.1, 0.0], [1e-9, 1.8, 0.02, 0.4, 1.7, 1.79]])
    if damage == "short":
        text = "\n".join(text.splitlines()[:-2]) + "\n"
    elif damage == "no values":
        text = text.split("Values:")[0]
    else:
        text = text.replace("1.700000e+00", "oops")
    with pytest.raises(spice.SimulationError):
        loop.last_point(text)


def divider_bench(monkeypatch, tmp_path, clock, fb=1.79):
    """A bench whose divider-alone run writes a raw file ending with the clock and fb at the given volts."""
    def run(text, folder, name, points=None):
        (folder / "divider_start.raw").write_text(raw_text(NAMES, [[1e-9, clock, fb, 0.4, 0.02, clock]]))
        return ""

    monkeypatch.setattr(spice, "run", run)
    return loop.Bench(tmp_path, "h.sp", "n.sp", VDD)


def test_divider_state_is_named_as_in_the_loop_deck(monkeypatch, tmp_path):
    print("divider-alone run ending with the clock high")
    state = divider_bench(monkeypatch, tmp_path, 1.8).divider_state()
    assert state == pytest.approx({"xpll.xdiv.x1": 0.02, "xpll.xdiv.ck": 1.8, "fb": 1.79})


def test_divider_state_with_the_clock_low_fails(monkeypatch, tmp_path):
    print("divider-alone run ending with the clock low")
    with pytest.raises(spice.SimulationError, match="clock is not high"):
        divider_bench(monkeypatch, tmp_path, 0.1).divider_state()


def test_divider_state_with_fb_low_fails(monkeypatch, tmp_path):
    print("divider-alone run ending before fb rose")
    with pytest.raises(spice.SimulationError, match="fb is not high"):
        divider_bench(monkeypatch, tmp_path, 1.8, fb=0.05).divider_state()


# decks

def held_bench(monkeypatch, tmp_path, fb=VDD):
    """A bench with a made-up divider state, whose runs keep their decks and fail for want of a log."""
    decks = []
    monkeypatch.setattr(spice, "run", lambda text, folder, name, points=None: decks.append(text) or "")
    bench = loop.Bench(tmp_path, "h.sp", "n.sp", VDD)
    bench.divider = {"xpll.xdiv.x1": 0.0, "xpll.xdiv.ck": VDD, "xpll.xdiv.xj0": VDD, "fb": fb}
    return bench, decks


def ic_values(deck, keyword=".ic"):
    values = {}
    for line in deck.splitlines():
        if line.startswith(keyword + " "):
            for node, volts in re.findall(r"v\(([^)]+)\)=(\S+)", line):
                values[node] = float(volts)
    return values


def test_the_transient_starts_from_the_held_state(monkeypatch, tmp_path):
    print("first-edge deck with C1 at 0.98 V and C2 at 0.99 V")
    bench, decks = held_bench(monkeypatch, tmp_path)
    with pytest.raises(spice.SimulationError, match="transient iterations"):
        bench.simulate("probe", 3, "0", 1e-9, 0.99, bench.start() | {"xpll.xlf.vc1": 0.98})
    deck = decks[0]
    values = ic_values(deck)
    assert "uic" not in deck.lower()
    assert values["vctrl"] == 0.99 and values["xpll.xlf.vc1"] == 0.98
    assert {node: values[node] for node in held.ring(VDD, prefix="xpll.")} == held.ring(VDD, prefix="xpll.")
    assert values["xpll.xconv0.z1"] == VDD and values["xpll.xdiv.xj0"] == VDD
    assert values["xpll.xpfd.xed.n1"] == 0.0 and values["xpll.xpfd.xeu.n1"] == VDD
    assert values["xpll.xpfd.fbb"] == 0.0 and values["xpll.xpfd.refb"] == VDD
    assert values["ref"] == 0.0 and values["xdriver.mid"] == VDD
    assert not any(node.startswith("xpll.xcp.") or node in loop.DRIVEN for node in values)
    guesses = ic_values(deck, ".nodeset")
    assert guesses["xpll.xbias.vnb"] == 0.8 and "xpll.xrb.vtop" in guesses and "xpll.xring.vpl" in guesses


def test_a_forced_control_voltage_gets_no_ic(monkeypatch, tmp_path):
    print("vctrl forced by a source")
    bench, decks = held_bench(monkeypatch, tmp_path, fb=0.0)
    with pytest.raises(spice.SimulationError, match="transient iterations"):
        bench.simulate("probe", 3, "0", 1e-9, 0.99, bench.start(), forced=0.99)
    values = ic_values(decks[0])
    assert "vctrl" not in values and values["xpll.xlf.vc1"] == 0.99
    assert values["xpll.xpfd.xed.n1"] == VDD and values["xpll.xpfd.fbb"] == VDD
    assert "vforce vctrl 0 0.99" in decks[0]


def test_a_loop_deck_without_its_held_start_fails(monkeypatch, tmp_path):
    print("loop deck with its held lines left out")
    bench, _ = held_bench(monkeypatch, tmp_path)
    settings = bench.settings(3, "0", None) | {"held": "* nothing held", "analysis": ".tran 25p 1n", "output": "run"}
    with pytest.raises(spice.SimulationError, match="does not hold"):
        bench.checked_deck(settings, None, "probe")


def test_a_start_without_a_ring_node_fails(monkeypatch, tmp_path):
    print("start state lacking o2n")
    bench, decks = held_bench(monkeypatch, tmp_path)
    start = {node: volts for node, volts in bench.start().items() if node != "xpll.o2n"}
    with pytest.raises(spice.SimulationError, match="xpll.o2n"):
        bench.simulate("probe", 3, "0", 1e-9, 0.99, start)
    assert not decks


def test_a_uic_start_fails(monkeypatch, tmp_path):
    print("loop deck with uic")
    bench, _ = held_bench(monkeypatch, tmp_path)
    state = bench.start() | {"xpll.xlf.vc1": 0.99, "vctrl": 0.99}
    settings = bench.settings(3, "0", None) | {"held": loop.preset_lines(state, {}), "analysis": ".tran 25p 1n 0 25p uic",
                                                 "output": "run"}
    with pytest.raises(spice.SimulationError, match="uic"):
        bench.checked_deck(settings, None, "probe")


def test_stand_ins_get_only_their_kick(monkeypatch, tmp_path):
    print("behavioural loop without the transistor PFD")
    decks = []
    monkeypatch.setattr(spice, "run", lambda text, folder, name, points=None: decks.append(text) or "")
    bench = loop.StandIns(tmp_path, "h.sp", "n.sp", VDD, {"xpll.xring.x0.state": 0.5}, False)
    with pytest.raises(spice.SimulationError, match="transient iterations"):
        bench.simulate("probe", 3, "0", 1e-9, 0.99, {"xpll.vbn": 0.9, "xpll.xring.x0.state": 0.5})
    values = ic_values(decks[0])
    assert not any(node.startswith("xpll.xpfd.") for node in values)
    assert values["xpll.xring.x0.state"] == 0.5 and values["vctrl"] == 0.99
    assert ".nodeset" not in decks[0]
