"""Gain of the RF-CF network in the oscillator bench"""

from pathlib import Path

import pytest

from ketzo import oscillator, spice
from ketzo.benches import vco
from ketzo.measure import MeasureError

NETLIST = Path(__file__).resolve().parent / "cases" / "ring_cell_netlist.spice"


def fake_runs(monkeypatch, netlist, with_hz, without_hz):
    """Replace the bench's netlist and the oscillator runs, and record each run's netlist text."""
    calls = []

    def simulate(folder, name, band, vctrl, vdd, temp, netlist=None):
        text = Path(netlist).read_text() if netlist else None
        calls.append((name, band, vctrl, text))
        return (with_hz if netlist is None else without_hz), True

    monkeypatch.setattr(spice, "netlist", lambda: netlist)
    monkeypatch.setattr(oscillator, "simulate", simulate)
    return calls


def test_gain_runs_both_rings_at_band_4_and_vmid(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, NETLIST, 1000e6, 800e6)
    assert vco.rfcf_gain(tmp_path, 1.8, 27.0) == pytest.approx(25.0)
    assert sorted(name for name, *_ in calls) == ["rfcf_with", "rfcf_without"]
    assert all(band == 4 and vctrl == oscillator.VMID for _, band, vctrl, _ in calls)
    bare = next(text for name, _, _, text in calls if name == "rfcf_without")
    assert bare == oscillator.without_rfcf(NETLIST.read_text())


def test_gain_of_a_network_that_slows_the_ring_is_negative(monkeypatch, tmp_path):
    fake_runs(monkeypatch, NETLIST, 800e6, 1000e6)
    assert vco.rfcf_gain(tmp_path, 1.8, 27.0) == pytest.approx(-20.0)


def test_gain_reuses_a_known_frequency(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, NETLIST, 1.0, 800e6)
    assert vco.rfcf_gain(tmp_path, 1.8, 27.0, with_network=920e6) == pytest.approx(15.0)
    assert [name for name, *_ in calls] == ["rfcf_without"]


def test_gain_fails_before_running_when_the_cell_is_missing(monkeypatch, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(NETLIST.read_text().replace("ring_cell", "ring_stage"))
    calls = fake_runs(monkeypatch, other, 1000e6, 800e6)
    with pytest.raises(MeasureError):
        vco.rfcf_gain(tmp_path, 1.8, 27.0)
    assert calls == []
