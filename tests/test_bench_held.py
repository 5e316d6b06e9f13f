"""Held starts of the bias, detector, divider and duty detector decks"""

import re

import numpy as np
import pytest

from ketzo import held, spice
from ketzo.benches import bias, divider, duty_det, pfdcp, pfdflag
from ketzo.measure import MeasureError

VDD = 1.8


def ic_value(text, node):
    match = re.search(rf"v\({re.escape(node)}\)=(\S+)", text)
    assert match, f"{node} is not held"
    return float(match[1])


# detector and pump

def test_pfd_starts_cleared_with_no_flag():
    print("PFD between edges, both inputs low")
    state = pfdcp.pfd_cleared(VDD)
    assert state["xpfd.nup"] == state["xpfd.ndn"] == VDD
    assert state["xpfd.upi"] == state["xpfd.dni"] == 0.0
    assert state["up"] == state["dn"] == 0.0 and state["upb"] == state["dnb"] == VDD
    for flop in ("xfa", "xfb", "xfs"):
        assert state[f"xpfd.{flop}.qb"] == VDD
    assert state["phase_err"] == 0.0 and state["xpfd.errb"] == VDD


def test_pfdcp_deck_holds_pfd_and_filter(signoff_files):
    print("pfdcp deck")
    settings = pfdcp.settings_for(VDD, pfdcp.offsets_for(300e-12), ["@c.xlf.xc2.c1[i]"])
    text = pfdcp.checked_deck("pfdcp.sp", settings, VDD, "pfdcp")
    assert held.held_nodes(text) >= {"vctrl", "xlf.vc1", "xpfd.nup", "xpfd.xfs.qb", "ref", "fb"}
    assert ic_value(text, "ref") == ic_value(text, "fb") == 0.0
    assert re.search(r"^\.nodeset .*v\(xrb\.vtop\)", text, re.M)
    assert "xring." not in text


@pytest.mark.parametrize("bench", ["pfdcp", "pfdflag"])
def test_detector_decks_without_held_start_fail(signoff_files, bench):
    print(f"{bench} deck with nothing held")
    if bench == "pfdcp":
        settings = pfdcp.settings_for(VDD, pfdcp.offsets_for(300e-12), ["@c.xlf.xc2.c1[i]"])
    else:
        settings = pfdflag.settings_for(VDD)
    settings["held"] = "* nothing held"
    with pytest.raises(spice.SimulationError, match="does not hold"):
        pfdcp.checked_deck(f"{bench}.sp", settings, VDD, bench)


def test_pfdflag_deck_holds_its_start(signoff_files):
    print("pfdflag deck")
    text = pfdcp.checked_deck("pfdflag.sp", pfdflag.settings_for(VDD), VDD, "pfdflag")
    assert ic_value(text, "xpfd.xfa.qb") == VDD and ic_value(text, "xpfd.flagb") == 0.0


# divider

def test_divider_holds_reset_state(signoff_files):
    print("divider in reset with its clock low")
    text = divider.checked_deck(divider.settings_for("n16", 16, 800e6, VDD), VDD, "n16")
    # x of each flop is the inverse of its output
    for x, q in (("xdut.x1", "xdut.q1"), ("xdut.x2", "xdut.q2"), ("xdut.xj0", "xdut.j0"), ("xdut.xfb", "fb")):
        assert {ic_value(text, x), ic_value(text, q)} == {0.0, VDD}
    assert ic_value(text, "xdut.ck") == 0.0 and ic_value(text, "fb") == 0.0


def test_divider_deck_without_held_start_fails(signoff_files):
    print("divider deck with nothing held")
    settings = divider.settings_for("n12", 12, 1.6e9, VDD)
    settings["held"] = "* nothing held"
    with pytest.raises(spice.SimulationError, match="does not hold"):
        divider.checked_deck(settings, VDD, "n12")


# duty detector

@pytest.mark.parametrize("duty, decided", [(50.5, 0.0), (49.5, VDD)])
def test_duty_det_starts_on_the_other_side(signoff_files, duty, decided):
    print(f"source at {duty} %")
    settings, side = duty_det.settings_for(VDD, duty)
    text = duty_det.checked_deck(settings, VDD, side, "run")
    assert ic_value(text, "duty_hi") == decided and ic_value(text, "xdut.qb") == VDD - decided
    assert ic_value(text, "ph") == ic_value(text, "ref") == 0.0
    # the average of ph starts below the one of its inverse when ph is above 50 %, and the other way
    assert (ic_value(text, "xdut.vp") < ic_value(text, "xdut.vn")) == (duty > 50)
    assert ic_value(text, "xdut.vp") == pytest.approx(VDD * (0.5 - side * duty_det.START_ERROR))


def test_duty_det_deck_without_held_start_fails(signoff_files):
    print("duty_det deck with nothing held")
    settings, side = duty_det.settings_for(VDD, 49.0)
    settings["held"] = "* nothing held"
    with pytest.raises(spice.SimulationError, match="does not hold"):
        duty_det.checked_deck(settings, VDD, side, "run")


# bias decks, held by construction

def bias_settings(tmp_path, name):
    if name == "bias_settle.sp":
        return bias.settle_settings(VDD, 27, tmp_path / "settle.txt")
    return bias.common(VDD, 27) | {"spectrum": tmp_path / "spectrum.txt", "folder": tmp_path}


@pytest.mark.parametrize("name", ["bias_op.sp", "bias_noise.sp", "bias_settle.sp"])
def test_bias_decks_hold_their_cells(signoff_files, name):
    print(name)
    text = bias.deck(name, bias_settings(signoff_files, name))
    assert len(re.findall(r"^x\S+ vdd vlow .* ring_cell$", text, re.M)) == bias.CELLS


def band_points(text):
    """Breakpoints of each band source in a deck, as (time, volts) pairs."""
    points = {}
    for bit in range(3):
        match = re.search(rf"^vband{bit} band{bit} 0 pwl\((.*)\)$", text, re.M)
        assert match, f"band{bit} has no pwl source"
        values = [float(value) for value in match[1].split()]
        points[bit] = list(zip(values[::2], values[1::2]))
    return points


def test_bias_settle_deck_steps_the_band(signoff_files):
    print("band code of the settling deck: 3, then 4, 5, 4, 7 and 3 with 100 ps edges")
    points = band_points(bias.deck("bias_settle.sp", bias_settings(signoff_files, "bias_settle.sp")))

    def code(moment):
        levels = [np.interp(moment, *zip(*points[bit])) for bit in range(3)]
        assert all(level in (0.0, VDD) for level in levels), f"a band bit is between levels at {moment:g} s"
        return sum(1 << bit for bit, level in enumerate(levels) if level == VDD)

    moments = (0.0, 2.4e-6, 2.6e-6, 3.3e-6, 4.0e-6, 4.7e-6, 5.4e-6, 6.1e-6)
    assert [code(moment) for moment in moments] == [3, 3, 4, 5, 4, 7, 3, 3]
    for bit in range(3):
        times = [moment for moment, _ in points[bit]]
        assert times[1::2] == pytest.approx([2.5e-6, 3.2e-6, 3.9e-6, 4.6e-6, 5.3e-6])
        assert [after - before for before, after in zip(times[1::2], times[2::2])] == pytest.approx([100e-12] * 5)


def test_bias_settle_decks_split_after_fast_falls(signoff_files):
    print("fast settling deck to just past fast falling at 5 ns, slow deck to the end at 100 ns")
    fast = bias.deck("bias_settle.sp", bias.settle_settings(VDD, 27, signoff_files / "a.txt", bias.FAST_STOP))
    slow = bias.deck("bias_settle.sp", bias.settle_settings(VDD, 27, signoff_files / "b.txt", bias.STOP,
                                                            bias.SLOW_MAX_STEP))
    assert bias.FAST_FALL + bias.LEVEL_SPAN < bias.FAST_STOP < bias.STOP - bias.FINAL_SPAN
    assert re.search(r"^tran 1n 6\.2e-06 0 5n$", fast, re.M)
    assert re.search(r"^tran 1n 0\.0003 0 100n$", slow, re.M)


def test_bias_settle_deck_probes_cell_0(signoff_files):
    print("settling deck's tail probe")
    text = bias.deck("bias_settle.sp", bias_settings(signoff_files, "bias_settle.sp"))
    assert re.search(r"^xcell0 vdd vlow c0p c0n vbn vbs vpl vdd tail0 ring_cell$", text, re.M)
    assert re.search(r"^vtail tail0 0 0$", text, re.M)
    assert re.search(r"^wrdata .* i\(vtail\)", text, re.M)


@pytest.mark.parametrize("steps", [((1.5e-6, 4), (2.2e-6, 7)), ((2.2e-6, 4), (1.5e-6, 3)),
                                   ((1.5e-6, 4), (7e-6, 3)), ((0.05e-6, 4), (1.5e-6, 3))])
def test_bias_settle_steps_out_of_place_fail(signoff_files, monkeypatch, steps):
    print(f"band steps {steps}")
    monkeypatch.setattr(bias, "BAND_STEPS", steps)
    with pytest.raises(MeasureError, match="band steps"):
        bias.settle_settings(VDD, 27, signoff_files / "settle.txt")


def test_bias_ring_closed_fails(tmp_path):
    print("a deck whose cells form a ring")
    text = "\n".join(f"xcell{k} c{(k - 1) % 5}p c{(k - 1) % 5}n c{k}p c{k}n vbn vbs vpl vdd 0 ring_cell" for k in range(5))
    with pytest.raises(spice.SimulationError, match="held levels"):
        bias.held_cells(text, "ring")


def test_bias_missing_or_garbled_cells_fail():
    print("four cells, and a cell short of ports")
    four = "\n".join(f"xcell{k} vdd vlow c{k}p c{k}n vbn vbs vpl vdd 0 ring_cell" for k in range(4))
    with pytest.raises(spice.SimulationError, match="4 ring cells"):
        bias.held_cells(four, "four")
    short = four + "\nxcell4 vdd vlow c4p vbn vbs vpl vdd 0 ring_cell"
    with pytest.raises(spice.SimulationError, match="ports"):
        bias.held_cells(short, "short")


def test_bias_settle_with_uic_fails(signoff_files, monkeypatch):
    print("settling deck with uic")
    (signoff_files / "benches").mkdir()
    template = (bias.ROOT / "benches" / "bias_settle.sp").read_text()
    (signoff_files / "benches" / "bias_settle.sp").write_text(template.replace("${maxstep}", "${maxstep} uic"))
    monkeypatch.setattr(bias, "ROOT", signoff_files)
    with pytest.raises(spice.SimulationError, match="uic"):
        bias.deck("bias_settle.sp", bias_settings(signoff_files, "bias_settle.sp"))
