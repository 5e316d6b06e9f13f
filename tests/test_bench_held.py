"""Held starts of the bias, detector, divider and duty detector decks"""

import re

import pytest

from ketzo import held, spice
from ketzo.benches import bias, divider, duty_det, pfdcp, pfdflag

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

def bias_settings(tmp_path):
    return bias.common(VDD, 27) | {
        "spectrum": tmp_path / "spectrum.txt", "folder": tmp_path, "wave": tmp_path / "settle.txt",
        "enrise": "1e-07", "enedge": "1.001e-07", "fastfall": "3e-06", "fastedge": "3.0001e-06",
        "step": "1n", "stop": "1.2e-04", "maxstep": "20n"}


@pytest.mark.parametrize("name", ["bias_op.sp", "bias_noise.sp", "bias_settle.sp"])
def test_bias_decks_hold_their_cells(signoff_files, name):
    print(name)
    text = bias.deck(name, bias_settings(signoff_files))
    assert len(re.findall(r"^x\S+ vdd vlow .* ring_cell$", text, re.M)) == bias.CELLS


def test_bias_ring_closed_fails(tmp_path):
    print("a deck whose cells form a ring")
    text = "\n".join(f"xcell{k} c{(k - 1) % 5}p c{(k - 1) % 5}n c{k}p c{k}n vbn vpl vdd 0 ring_cell" for k in range(5))
    with pytest.raises(spice.SimulationError, match="held levels"):
        bias.held_cells(text, "ring")


def test_bias_missing_or_garbled_cells_fail():
    print("four cells, and a cell short of ports")
    four = "\n".join(f"xcell{k} vdd vlow c{k}p c{k}n vbn vpl vdd 0 ring_cell" for k in range(4))
    with pytest.raises(spice.SimulationError, match="4 ring cells"):
        bias.held_cells(four, "four")
    short = four + "\nxcell4 vdd vlow c4p vbn vpl vdd 0 ring_cell"
    with pytest.raises(spice.SimulationError, match="ports"):
        bias.held_cells(short, "short")


def test_bias_settle_with_uic_fails(signoff_files, monkeypatch):
    print("settling deck with uic")
    (signoff_files / "benches").mkdir()
    template = (bias.ROOT / "benches" / "bias_settle.sp").read_text()
    (signoff_files / "benches" / "bias_settle.sp").write_text(template.replace("${maxstep}", "${maxstep} uic"))
    monkeypatch.setattr(bias, "ROOT", signoff_files)
    with pytest.raises(spice.SimulationError, match="uic"):
        bias.deck("bias_settle.sp", bias_settings(signoff_files))
