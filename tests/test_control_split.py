"""Control path split by source group"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from ketzo import bias, jitter
from ketzo.jitter import JitterError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# One table of the control-path deck at 1 MHz, tt, band 3, vctrl 1.0 V (schematic), with the
# device totals and a few parts of xring.xreptailf kept
REAL_TABLE = CASES / "noise_vpl_1mhz.txt"

DEVICES = {
    "replica": "onoise.m.xring.xreptailf.msky130_fd_pr__nfet_01v8",
    "vbn": "onoise.m.xringbias.xvbndiode.msky130_fd_pr__nfet_01v8",
    "vlow": "onoise_r.xringbias.xrvlow2.rbody",
    "servo": "onoise.m.xring.xampinlow.msky130_fd_pr__pfet_01v8",
}


def table(hertz, values, total=None):
    """A 'print all' table with one device a group, values in V/rtHz."""
    lines = [f"frequency = {hertz:.10e}", "inoise_spectrum = 1.0e-07"]
    lines += [f"{DEVICES[name]} = {value:.10e}" for name, value in values.items()]
    whole = math.sqrt(sum(value ** 2 for value in values.values())) if total is None else total
    lines.append(f"onoise_spectrum = {whole:.10e}")
    return "\n".join(lines) + "\n"


# Shares

def test_shares_are_powers_over_the_total():
    print("shares from two synthetic tables")
    summary = table(1e5, {"replica": 3e-9, "vbn": 4e-9}) + table(1e6, {"replica": 1e-9, "vlow": 1e-9, "servo": 2e-9})
    shares = jitter.source_shares(summary, (1e5, 1e6))
    assert shares["replica"] == pytest.approx([9 / 25, 1 / 6], rel=1e-9)
    assert shares["vbn"] == pytest.approx([16 / 25, 0], abs=1e-12)
    assert shares["vlow"] == pytest.approx([0, 1 / 6], abs=1e-12)
    assert shares["servo"] == pytest.approx([0, 4 / 6], rel=1e-9)
    assert sum(shares.values()) == pytest.approx([1, 1], rel=1e-12)


def test_shares_follow_the_devices_in_both_orders():
    print("shares with the replica and vbn values swapped")
    forward = jitter.source_shares(table(1e6, {"replica": 3e-9, "vbn": 1e-9}), (1e6,))
    swapped = jitter.source_shares(table(1e6, {"vbn": 3e-9, "replica": 1e-9}), (1e6,))
    assert forward["replica"][0] == pytest.approx(0.9) and forward["vbn"][0] == pytest.approx(0.1)
    assert swapped["replica"][0] == pytest.approx(0.1) and swapped["vbn"][0] == pytest.approx(0.9)
    largest = max(forward, key=lambda name: forward[name][0])
    assert largest == "replica"
    assert max(swapped, key=lambda name: swapped[name][0]) == "vbn"


def test_real_table_splits_the_whole_total():
    print(f"shares of {REAL_TABLE.name}")
    shares = jitter.source_shares(REAL_TABLE.read_text(), (1e6,))
    assert sum(value[0] for value in shares.values()) == pytest.approx(1, rel=1e-9)
    assert max(shares, key=lambda name: shares[name][0]) == "replica"
    assert shares["replica"][0] == pytest.approx(0.5585, abs=0.001)
    # the reptailf parts in the table are not counted again
    found, _ = bias.contributions(REAL_TABLE.read_text())
    assert found[1e6]["xring.xreptailf"] == pytest.approx(1.1340975001e-08)


def test_shares_interpolate_in_log_frequency_and_hold_at_the_ends():
    print("shares between and beyond the split frequencies")
    shares = {"replica": np.array([1.0, 0.0]), "vbn": np.array([0.0, 1.0])}
    inside = jitter.shares_at(shares, [1e4, math.sqrt(10) * 1e4, 1e5], (1e4, 1e5))
    assert inside["replica"] == pytest.approx([1, 0.5, 0])
    outside = jitter.shares_at(shares, [1e3, 1e6], (1e4, 1e5))
    assert outside["replica"] == pytest.approx([1, 0]) and outside["vbn"] == pytest.approx([0, 1])


# Missing or garbled summaries

@pytest.mark.parametrize("summary, message", [
    ("", "no 'frequency =' line"),
    (table(1e5, {"replica": 1e-9}), "no table at 1e\\+06"),
    (table(1e6, {"replica": 1e-9}).replace("= 1.0000000000e-09", "= 1.0e-0x"), "not a number"),
    (table(1e6, {"replica": 1e-9}).replace("onoise_spectrum", "onoise_total"), "totals"),
    (table(1e6, {"replica": 1e-9, "vbn": 1e-9}, total=2e-9), "carry 50.00%"),
    (table(1e6, {"replica": 1e-9}) + table(2e6, {"replica": 1e-9}), "not asked for"),
])
def test_missing_or_garbled_summary_fails(summary, message):
    print(f"summary that must fail: {message}")
    with pytest.raises(JitterError, match=message):
        jitter.source_shares(summary, (1e6,))


@pytest.mark.parametrize("device", [
    "onoise.m.xring.xnew.msky130_fd_pr__nfet_01v8",
    "onoise.m.xringbias.xnew.msky130_fd_pr__nfet_01v8",
    "onoise.m.xextra.msky130_fd_pr__nfet_01v8",
])
def test_a_device_outside_every_group_fails(device):
    print(f"summary with {device}")
    text = table(1e6, {"replica": 1e-9}, total=math.sqrt(2) * 1e-9)
    text = text.replace("onoise_spectrum", f"{device} = 1.0e-09\nonoise_spectrum")
    with pytest.raises(JitterError, match="in no source group"):
        jitter.source_shares(text, (1e6,))


# Grouping of the noise deck's devices

def subcircuits(text):
    cells, name = {}, None
    for line in text.splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            name = fields[1]
            cells[name] = []
        elif fields[0] == ".ends":
            name = None
        elif name and fields[0].startswith("x"):
            cells[name].append(fields)
    return cells


def cell_of(fields):
    return [field for field in fields[1:] if "=" not in field][-1]


def noisy_devices(prefix, cell, cells):
    """Hierarchical names of the transistors and resistors inside one instance of cell."""
    found = []
    for fields in cells[cell]:
        name, inner = f"{prefix}.{fields[0]}", cell_of(fields)
        if inner in cells:
            found += noisy_devices(name, inner, cells)
        elif not inner.startswith("sky130_fd_pr__cap"):
            found.append(name)
    return found


def deck_devices():
    text = "".join((ROOT / "circuits" / f"{cell}.sp").read_text()
                   for cell in ("ring_bias", "ring_core", "ring_cell", "bias_ref"))
    cells = subcircuits(text)
    devices = []
    for line in (ROOT / "benches" / "noise_bias.sp").read_text().lower().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x"):
            cell = cell_of(fields)
            devices += noisy_devices(fields[0], cell, cells) if cell in cells else [fields[0]]
    return devices


def test_every_device_of_the_noise_deck_falls_in_one_group():
    devices = deck_devices()
    print(f"{len(devices)} noisy devices in the control-path deck")
    assert len(devices) > 150
    names = {device: [name for name, prefixes in bias.CONTROL_GROUPS.items() if device.startswith(prefixes)]
             for device in devices}
    strays = {device: groups for device, groups in names.items() if len(groups) != 1}
    assert not strays
    assert all(device.startswith(bias.CONTROL_BLOCKS) for device in devices)


@pytest.mark.parametrize("device, expected", [
    ("xringbias.xrdeg", "rdeg"),
    ("xringbias.xsinkmid3", "vtoi"),
    ("xringbias.xrefdiode", "vtoi"),
    ("xringbias.xmirrorcasc", "mirror"),
    ("xringbias.xcpsink", "mirror"),
    ("xringbias.xvbncopy5", "vbn"),
    ("xringbias.xstatcasc", "vbs"),
    ("xringbias.xrvbs2", "vbs"),
    ("xringbias.xbypvbsp", "vbs"),
    ("xringbias.xswingon", "vlow"),
    ("xringbias.xrvlow4", "vlow"),
    ("xringbias.xrmidtop1", "vmid"),
    ("xringbias.xrvmid1", "vmid"),
    ("xbias.xrf1", "reference"),
    ("xcpdiode", "reference"),
    ("xring.xreptails", "replica"),
    ("xring.xshiftlowsink", "servo"),
    ("xring.xampmirrorb", "servo"),
    ("xring.xstage3.xrfp", "ring"),
    ("xringbias.xdecode3.xna1", "control"),
    ("xringbias.xfastinv.xp", "control"),
    ("xringbias.xvbsoff", "control"),
])
def test_known_devices_land_in_their_group(device, expected):
    print(f"{device} in {expected}")
    sums = bias.group({device: 2e-9}, bias.CONTROL_GROUPS, bias.CONTROL_BLOCKS)
    assert sums[expected] == pytest.approx(2e-9)
    assert sum(value ** 2 for value in sums.values()) == pytest.approx(4e-18)


def test_bias_groups_keep_their_names():
    print("the bias bench's groups are unchanged by the control groups")
    assert "swing" in bias.GROUPS and "vlow" not in bias.GROUPS
    assert bias.CONTROL_GROUPS["vlow"] == bias.GROUPS["swing"]
    # the bias bench leaves ring devices out of its groups
    assert bias.group({"xring.xreptailf": 1e-9}) == {name: 0 for name in bias.GROUPS}


# Jitter by group

def flat_spectrum(points=2001):
    offsets = np.geomspace(1e3, 1e8, points)
    return offsets, np.full_like(offsets, 1e-12)


def band_jitter(power_per_hertz_f2, f0=800e6):
    """Jitter (s) of a phase spectrum c / f^2 over the band."""
    low, high = jitter.BAND
    return math.sqrt(power_per_hertz_f2 * (1 / low - 1 / high)) / (2 * math.pi * f0)


def test_constant_shares_scale_the_jitter_by_their_root():
    print("constant shares of 0.64 and 0.36, one gain for both")
    offsets, _ = flat_spectrum()
    shares = {"replica": np.array([0.64, 0.64]), "vbn": np.array([0.36, 0.36])}
    parts = jitter.control_phase(offsets, np.full_like(offsets, 1e-9), shares, 3e9, 3e9, alone=("replica",),
                                 frequencies=(1e4, 2.5e7))
    found, whole = jitter.split_jitter(offsets, parts, 800e6)
    assert whole == pytest.approx(band_jitter((3e9 * 1e-9) ** 2), rel=1e-3)
    assert found["replica"] == pytest.approx(0.8 * whole, rel=1e-6)
    assert found["vbn"] == pytest.approx(0.6 * whole, rel=1e-6)


def test_a_share_that_falls_with_frequency():
    print("replica share 1 up to 100 kHz, falling in log frequency to 0 at 1 MHz, on a flat phase spectrum")
    offsets, s_phi = flat_spectrum()
    frequencies = (1e4, 1e5, 1e6, 2.5e7)
    shares = {"replica": np.array([1.0, 1.0, 0.0, 0.0]), "vbn": np.array([0.0, 0.0, 1.0, 1.0])}
    # a density that rises as f gives a flat phase spectrum of 1e-12 at unit gain
    density = 1e-6 * offsets
    parts = jitter.control_phase(offsets, density, shares, 1.0, 1.0, alone=("replica",), frequencies=frequencies)
    found, whole = jitter.split_jitter(offsets, parts, 800e6)

    # 9e4 Hz at share 1, and 1e5 (10 - 9 / ln 10) Hz of log10 falling from 1 to 0 over the next decade
    replica = 9e4 + 9e5 - 1e5 * (10 - 9 / math.log(10))
    expected = math.sqrt(1e-12 * replica) / (2 * math.pi * 800e6)
    assert found["replica"] == pytest.approx(expected, rel=2e-3)
    assert found["vbn"] ** 2 + found["replica"] ** 2 == pytest.approx(whole ** 2, rel=1e-3)
    assert whole == pytest.approx(jitter.integrate_jitter(offsets, s_phi, 800e6), rel=1e-3)


@pytest.mark.parametrize("tail_gain, vpl_gain", [(3.24e9, -5.8e9), (5.8e9, 3.24e9)])
def test_groups_that_move_vpl_alone_take_the_rings_own_gain(tail_gain, vpl_gain):
    print(f"tails at {tail_gain:g} Hz/V, vpl alone at {vpl_gain:g} Hz/V, equal shares")
    offsets, _ = flat_spectrum()
    names = ("replica", "servo", "vlow", "vbn", "vtoi")
    shares = {name: np.full(2, 0.2) for name in names}
    parts = jitter.control_phase(offsets, np.full_like(offsets, 1e-9), shares, tail_gain, vpl_gain,
                                 frequencies=(1e4, 2.5e7))
    found, whole = jitter.split_jitter(offsets, parts, 800e6)
    for name in names:
        gain = vpl_gain if name in jitter.VPL_ALONE else tail_gain
        assert found[name] == pytest.approx(band_jitter(0.2 * (gain * 1e-9) ** 2), rel=1e-3)
    expected = band_jitter(0.6 * (vpl_gain * 1e-9) ** 2 + 0.4 * (tail_gain * 1e-9) ** 2)
    assert whole == pytest.approx(expected, rel=1e-3)


def test_the_groups_that_move_vpl_alone_are_named_in_the_deck_groups():
    assert set(jitter.VPL_ALONE) == {"replica", "servo", "vlow"}
    assert set(jitter.VPL_ALONE) <= set(bias.CONTROL_GROUPS)


@pytest.mark.parametrize("tail_gain, vpl_gain, density, message", [
    (0.0, 5e9, 1e-9, "tail_gain"), (3e9, float("nan"), 1e-9, "vpl_gain"), (3e9, "5e9", 1e-9, "vpl_gain"),
    (3e9, 5e9, -1e-9, "negative"), (3e9, 5e9, None, "length")])
def test_garbled_conversion_fails(tail_gain, vpl_gain, density, message):
    offsets, _ = flat_spectrum()
    values = np.full(10, 1e-9) if density is None else np.full_like(offsets, density)
    shares = {"replica": np.array([0.5, 0.5]), "vbn": np.array([0.5, 0.5])}
    with pytest.raises(JitterError, match=message):
        jitter.control_phase(offsets, values, shares, tail_gain, vpl_gain, alone=("replica",), frequencies=(1e4, 2.5e7))


def test_a_missing_group_fails():
    offsets, _ = flat_spectrum()
    with pytest.raises(JitterError, match="servo"):
        jitter.control_phase(offsets, np.full_like(offsets, 1e-9), {"replica": np.ones(2)}, 3e9, 5e9,
                             frequencies=(1e4, 2.5e7))


def test_a_garbled_part_fails():
    offsets, s_phi = flat_spectrum()
    with pytest.raises(JitterError):
        jitter.split_jitter(offsets, {"replica": s_phi, "vbn": -s_phi / 2}, 800e6)
    with pytest.raises(JitterError):
        jitter.split_jitter(offsets, {}, 800e6)


def test_noise_deck_asks_for_every_split_frequency(signoff_files):
    print("noise deck with the split's summaries")
    tables = [f"noise_split_{index}.txt" for index in range(len(jitter.SPLIT_FREQUENCIES))]
    summaries = jitter.split_runs(tables)
    text = jitter.noise_bias_deck(jitter._base(1.8, 27.0, 3) | {
        "vctrl": "1.000000", "vpl_wave": "vpl.txt", "vbn_wave": "vbn.txt", "ring": jitter.ring_sources(1.8),
        "guess": jitter.reference_guess(1.8), "summaries": summaries})
    runs = re.findall(r"^noise v\(xring\.vpl\) vcontrol dec 1 (\S+) \1 1\nprint all > (\S+)$", text, re.M)
    assert [float(hertz) for hertz, _ in runs] == list(jitter.SPLIT_FREQUENCIES)
    assert [path for _, path in runs] == tables
    with pytest.raises(JitterError, match="10 tables for 11"):
        jitter.split_runs(tables[1:])
    assert jitter.SPLIT_FREQUENCIES[0] <= jitter.BAND[0] and jitter.SPLIT_FREQUENCIES[-1] >= jitter.BAND[1]
