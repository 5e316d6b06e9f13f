"""Loop model tests"""

import math
import string

import numpy as np
import pytest

from ketzo import held, jitter, measure, model, spice
from ketzo.benches import model as bench
from ketzo.benches.bias import held_cells
from ketzo.model import Filter, Loop, ModelError, Oscillator, Pump, State

POINTS = (0.8, 1.0, 1.2)


def straight(gain, centre=800e6, bands=(3,)):
    """Bands of one gain in Hz/V, each 1.1 times the one below at VMID."""
    return {band: tuple(centre * 1.1 ** (band - 3) + gain * 1.1 ** (band - 3) * (v - 1.0) for v in POINTS)
            for band in bands}


def oscillator(gain=600e6, servo=math.inf, kvdd=0.0, drift=None, bands=(3,)):
    return Oscillator(POINTS, straight(gain, bands=bands), servo, kvdd, drift or {})


def first_cut(servo=300e6):
    """The plan's first cut: Icp 20 uA, R1 17 kOhm, C1 30 pF, C2 0.75 pF, Kvco / f 0.75 per V."""
    return Loop(oscillator(0.75 * 800e6, servo), Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12), 3, 16)


# Phase margin

def test_margin_by_hand():
    # R1 10 kOhm, C1 100 pF and C2 0.01 pF put the third pole far beyond fref (R1 Cs = 0.1 ns), and
    # the servo pole is infinite. With T = 20 ns, tau = R1 (C1 - Cs) = 0.9999 us, the samples of
    # the kernel are K (n T + tau) for n >= 1, so L(z) = K (T z / (z - 1)^2 + tau / (z - 1)).
    # On the unit circle, with theta = 2 pi f T, the margin is atan(tau sin(theta) / (T + tau (1 - cos(theta)))).
    # At 2 MHz, theta = 0.251327, sin = 0.248690, 1 - cos = 0.031417, so
    # atan(0.248665 us / (20 ns + 31.414 ns)) = atan(4.8365) = 78.32 degrees (85.45 continuous).
    # |L| / K = |(-318.31 ns - 499.95 ns) - j 3957.5 ns| = 4.0412 us, so K = 247,451 per s and
    # Icp Kvco = K (C1 + C2) N fref = 19,798, which is Icp = 32.997 uA with Kvco = 600 MHz/V.
    loop = Loop(oscillator(600e6), Pump(32.997e-6, 32.997e-6), Filter(10e3, 100e-12, 0.01e-12), 3, 16)
    degrees, crossover = model.phase_margin(loop, 1.0)
    print(f"hand case: {degrees:.2f} degrees at {crossover / 1e6:.3f} MHz")
    assert degrees == pytest.approx(78.32, abs=1.0)
    assert crossover == pytest.approx(2e6, rel=0.01)


def test_first_cut_margin():
    # Continuous margin of the plan's first cut at 2 MHz, by hand: zero at 0.312 MHz adds
    # atan(2 / 0.312) = 81.13 degrees and the third pole at 12.8 MHz takes atan(2 / 12.8) = 8.88,
    # so 180 - 180 + 81.13 - 8.88 = 72.25. Sampling and the servo pole may only take some away.
    for servo in (math.inf, 60e6):
        degrees, crossover = model.phase_margin(first_cut(servo), 1.0)
        print(f"first cut, servo pole {servo / 1e6:g} MHz: {degrees:.2f} degrees at {crossover / 1e6:.3f} MHz")
        assert 62 < degrees < 72.25
        assert crossover == pytest.approx(2e6, rel=0.05)


def test_margin_moves_with_pump_current():
    loop = Loop(oscillator(600e6), Pump(2 * 32.997e-6, 2 * 32.997e-6), Filter(10e3, 100e-12, 0.01e-12), 3, 16)
    degrees, crossover = model.phase_margin(loop, 1.0)
    assert crossover > 3.5e6
    assert degrees < 76


def test_open_loop_is_the_alias_sum():
    loop = first_cut()
    orders = np.arange(-100000, 100001)
    for hertz in (2e5, 2e6, 2.4e7):
        aliases = model.continuous_loop(loop, 1.0, hertz + orders * loop.fref).sum()
        assert model.open_loop(loop, 1.0, hertz)[0] == pytest.approx(aliases, rel=1e-4)


def test_margin_unstable_loop_is_zero():
    loop = Loop(oscillator(600e6), Pump(2e-3, 2e-3), Filter(17e3, 30e-12, 0.75e-12), 3, 16)
    assert model.closed_loop_radius(loop, 1.0) > 1
    assert model.phase_margin(loop, 1.0)[0] == 0.0


@pytest.mark.parametrize("steep", [0, 7])
def test_margin_sweep_finds_the_worst_band(steep):
    # Give one band three times the gain of the others, which lowers its margin
    table = straight(600e6, bands=range(8))
    table[steep] = tuple(800e6 * 1.1 ** (steep - 3) + 1800e6 * 1.1 ** (steep - 3) * (v - 1.0) for v in POINTS)
    sweep = model.margin_sweep(Oscillator(POINTS, table, math.inf, 0.0), Pump(20e-6, 20e-6),
                               Filter(17e3, 30e-12, 0.75e-12))
    print(f"worst band {sweep[1]} at {sweep[2]} V: {sweep[0]:.2f} degrees")
    assert sweep[1] == steep
    others = min(model.phase_margin(Loop(Oscillator(POINTS, table, math.inf, 0.0), Pump(20e-6, 20e-6),
                                         Filter(17e3, 30e-12, 0.75e-12), band, table[band][index] / 50e6), v)[0]
                 for band in table if band != steep for index, v in enumerate(POINTS))
    assert sweep[0] < others - 3


# Transfers and noise sums

def test_pump_transfer_low_frequency():
    # The loop holds the mean pump current at zero, so e = -i / (Icp fref) and the output phase is
    # 2 pi N i / Icp. The ripple between edges moves the continuous output by the alias sum, 3% here.
    loop = first_cut()
    assert model.pump_transfer(loop, 1.0, [1e3])[0] == pytest.approx(2 * math.pi * 16 / 20e-6, rel=0.05)


def test_transfer_limits():
    loop = first_cut()
    assert model.reference_transfer(loop, 1.0, [1e3])[0] == pytest.approx(16, rel=1e-3)
    assert model.error_transfer(loop, 1.0, [1e3])[0] < 1e-3
    assert model.error_transfer(loop, 1.0, [2.4e7])[0] == pytest.approx(1, abs=0.1)


def test_integrate_single_pole():
    hertz = np.geomspace(1, 1e12, 2001)
    assert model.integrate(hertz, 1 / (1 + (hertz / 1e5) ** 2)) == pytest.approx(math.pi / 2 * 1e5, rel=1e-3)


def test_white_reference_noise_through_slow_loop():
    # A slow first-order loop (C1 far larger than the rest) has Lc = K / s with K = Icp R1 Kvco / N,
    # so white reference phase of density S gives N^2 S K / 4 at the output.
    gain = 2 * math.pi * 2e5
    current = gain * 16 / (10e3 * 600e6)
    loop = Loop(oscillator(600e6), Pump(current, current), Filter(10e3, 1.0, 0.1e-12), 3, 16)
    hertz = np.geomspace(1, loop.fref / 2, 4001)
    density = 1e-12 * model.reference_transfer(loop, 1.0, hertz) ** 2
    assert model.integrate(hertz, density) == pytest.approx(256 * 1e-12 * gain / 4, rel=0.02)


@pytest.mark.parametrize("damage", [[1, 2, 3], [[1, 2], [3, 4]], [1, -1], [1, float("nan")]])
def test_integrate_garbled(damage):
    with pytest.raises(ModelError):
        model.integrate([1e3, 1e4], damage)


@pytest.mark.parametrize("hertz", [[0.0], [-1e6], [float("nan")], [], "fast"])
def test_transfer_garbled(hertz):
    with pytest.raises(ModelError):
        model.error_transfer(first_cut(), 1.0, hertz)


def test_transfer_at_reference_multiples():
    # L(z) is infinite at z = 1, so the loop passes no reference phase there
    values = model.reference_transfer(first_cut(), 1.0, [5e7, 1e8])
    assert np.all(np.isfinite(values)) and np.all(values < 1e-6)


def test_supply_jitter_slow_loop():
    # With a 10 kHz loop the error transfer is 1 at 1 MHz, so 100 MHz/V and 20 mV swing the phase by
    # 2 MHz / 1 MHz = 2 cycles, 2 x 2 / 800 MHz = 5 ns peak to peak
    current = 2 * math.pi * 1e4 * 16 / (10e3 * 600e6)
    loop = Loop(oscillator(600e6, kvdd=-100e6), Pump(current, current), Filter(10e3, 1.0, 0.1e-12), 3, 16)
    assert model.supply_jitter(loop, 1.0) == pytest.approx(5e-9, rel=0.01)


# Step response

@pytest.mark.parametrize("step, factor", [(-10e-12, 0.70), (10e-12, 0.85)])
def test_step_first_order(step, factor):
    # C1 of 1 uF holds vc1, so each pulse moves fb by Icp R1 Kvco e / (N fref): a fraction
    # 40 uA x 10 kOhm x 600 MHz/V / 800 MHz = 0.30 on UP (fb late) and 0.15 on DN (fb early)
    loop = Loop(oscillator(600e6), Pump(40e-6, 20e-6), Filter(10e3, 1e-6, 0.1e-12), 3, 16)
    errors = model.step_response(loop, State(0.0, 1.0, 1.0, 0.0), step, 6)
    print("ratios", np.round(errors / errors[0], 4))
    assert errors[0] == pytest.approx(-step, abs=1e-16)
    assert errors / errors[0] == pytest.approx(factor ** np.arange(6), rel=0.01)


def test_step_slow_second_order():
    # zeta 0.5 and fn 200 kHz in the continuous limit: E(s) = -D s / (s^2 + 2 zeta wn s + wn^2)
    omega, zeta = 2 * math.pi * 2e5, 0.5
    c1 = 100e-12
    r1 = 2 * zeta / omega / c1
    current = omega ** 2 * 16 * (c1 + 0.5e-12) / 600e6
    loop = Loop(oscillator(600e6), Pump(current, current), Filter(r1, c1, 0.5e-12), 3, 16)
    errors = model.step_response(loop, State(0.0, 1.0, 1.0, 0.0), 100e-12, 250)
    t = np.arange(250) / loop.fref
    damped = omega * math.sqrt(1 - zeta ** 2)
    expected = -100e-12 * np.exp(-zeta * omega * t) * (np.cos(damped * t) - zeta / math.sqrt(1 - zeta ** 2)
                                                        * np.sin(damped * t))
    print(f"largest difference {np.max(np.abs(errors - expected)) * 1e12:.2f} ps of 100")
    assert np.max(np.abs(errors - expected)) < 3e-12


@pytest.mark.parametrize("up, down, expected", [(18e-6, 20e-6, 200e-12 * 2 / 18),
                                                (20e-6, 18e-6, -200e-12 * 2 / 18)])
def test_step_static_offset(up, down, expected):
    # With a 200 ps reset pulse the net charge is zero where up (e + t) = down t for fb late
    loop = Loop(oscillator(600e6, servo=300e6), Pump(up, down, 200e-12), Filter(17e3, 30e-12, 0.75e-12), 3, 16)
    errors = model.step_response(loop, State(0.0, 1.0, 1.0, 0.0), 0.0, 300)
    assert errors[-1] == pytest.approx(expected, abs=0.5e-12)


@pytest.mark.parametrize("start, vctrl, step", [((0.0, 0.0), 1.0, 10e-12), ((-1e-3, 0.0), 1.001, 0.0)])
def test_step_matches_linear_loop(start, vctrl, step):
    # Iterate the sampled linear loop x(n+1) = Ad (x(n) + b Icp e(n)) beside the cycle-by-cycle run,
    # once for a ref step and once for C1 1 mV below vctrl
    loop = first_cut()
    a, b, c = model._state_space(loop, vctrl)
    advance = model._expm(a / loop.fref)
    state = np.zeros(len(a))
    state[0], state[1] = start
    state[-1] = -step
    linear = []
    for _ in range(120):
        linear.append(c @ state)
        state = advance @ (state + b * loop.pump.mean * linear[-1])
    errors = model.step_response(loop, State(0.0, vctrl, vctrl + start[0], 0.0), step, 120)
    print(f"largest error {np.max(np.abs(linear)) * 1e12:.1f} ps, "
          f"largest difference {np.max(np.abs(errors - np.array(linear))) * 1e12:.4f} ps")
    assert np.max(np.abs(errors - np.array(linear))) < 0.02e-12


def test_step_frequency_offset():
    # fb 0.1% fast drifts 20 ps early a cycle before the loop turns it
    errors = model.step_response(first_cut(), State(0.0, 1.0, 1.0, 0.001), 0.0, 3)
    assert errors[1] == pytest.approx(-20e-12, rel=0.05)


def test_step_first_cut_crosses_zero():
    errors = model.step_response(first_cut(), State(0.0, 1.0, 1.0, 0.0), 1e-9, 120)
    crossing = np.flatnonzero(errors > 0)[0]
    print(f"first cut: zero crossed at cycle {crossing}, peak {errors.max() * 1e12:.1f} ps")
    assert 6 <= crossing <= 11
    assert abs(errors[-1]) < 5e-12


# Calibration as the logic does it

def at_vmid(centres):
    """Bands of slope 0.75 per V about 1.0 V with the given frequencies there."""
    return Oscillator(POINTS, {band: tuple(hertz * (1 + 0.75 * (v - 1.0)) for v in POINTS)
                               for band, hertz in centres.items()}, math.inf, 0.0)


def spread(centres):
    """Eight bands, 1.1 apart, around the given ones."""
    table = {band: 800e6 * 1.1 ** (band - 3) for band in range(8)}
    return table | centres


def test_count_is_whole_edges():
    # 64 x 812.4 / 800 = 64.99 edges, of which 64 are whole
    assert model.window_count(at_vmid({4: 812.4e6}), 4, 1.0, 16) == 64
    assert model.window_count(at_vmid({4: 800e6}), 4, 1.0, 16) == 64
    assert model.window_count(at_vmid({4: 799e6}), 4, 1.0, 16) == 63


def test_count_can_hold_one_edge_more():
    # 64.99 edges count 64 or 65 by the window's phase against fb, and exactly 64 edges only 64
    print("largest counts of 812.4, 800 and 799 MHz")
    assert model.window_count(at_vmid({4: 812.4e6}), 4, 1.0, 16, most=True) == 65
    assert model.window_count(at_vmid({4: 800e6}), 4, 1.0, 16, most=True) == 64
    assert model.window_count(at_vmid({4: 799e6}), 4, 1.0, 16, most=True) == 64


def test_search_on_the_largest_counts_keeps_another_band():
    # Band 3 at 780 MHz counts 62 or 63 and band 4 at 815 MHz 65 or 66, so the least counts keep
    # band 4 (one from 64 against two) and the largest keep band 3
    oscillator = at_vmid(spread({3: 780e6, 4: 815e6}))
    assert model.band_search(oscillator, 1.0, 16) == (4, {2: 58, 3: 62, 4: 65})
    assert model.band_search(oscillator, 1.0, 16, most=True) == (3, {2: 59, 3: 63, 4: 66})


def test_search_keeps_the_nearer_count_not_the_nearer_frequency():
    # Band 3 is 12 MHz below 800 MHz and band 4 12.4 MHz above, but they count 63 and 64
    oscillator = at_vmid(spread({3: 788e6, 4: 812.4e6}))
    band, counts = model.band_search(oscillator, 1.0, 16)
    nearest = min(oscillator.hertz, key=lambda b: abs(oscillator.frequency(b, 1.0) - 800e6))
    print(f"search kept band {band} with counts {counts}, nearest frequency band {nearest}")
    assert nearest == 3
    assert band == 4
    assert counts[4] == 64 and model.window_count(oscillator, 3, 1.0, 16) == 63


def test_search_keeps_the_lower_band_when_nearer():
    # 797 MHz counts 63 and 830 MHz counts 66
    band, counts = model.band_search(at_vmid(spread({3: 797e6, 4: 830e6})), 1.0, 16)
    assert band == 3
    assert counts[3] == 63 and counts[4] == 66


def test_search_tie_keeps_the_lower_band():
    # 790 MHz counts 63 and 815 MHz counts 65, one from 64 each
    band, counts = model.band_search(at_vmid(spread({3: 790e6, 4: 815e6})), 1.0, 16)
    assert (counts[3], counts[4]) == (63, 65)
    assert band == 3


def test_search_path_measures_the_neighbour():
    # Band 4 counts 65 and band 3 62: the search runs 4, 2, 3 and keeps 4 only because it then
    # compares 3 with 4
    band, counts = model.band_search(at_vmid(spread({3: 780e6, 4: 815e6})), 1.0, 16)
    assert sorted(counts) == [2, 3, 4]
    assert band == 4
    # One band up: the search runs 4, 6, 5 and compares 4 (62) with 5 (65)
    band, counts = model.band_search(at_vmid(spread({4: 780e6, 5: 815e6})), 1.0, 16)
    assert sorted(counts) == [4, 5, 6]
    assert band == 5


def test_search_counts_at_vmid():
    # At 1.1 V band 2 runs at 781.8 MHz (62 counts) and band 3 at 860 MHz (68), so band 2 is kept
    oscillator = Oscillator(POINTS, straight(600e6, bands=range(8)), math.inf, 0.0)
    assert model.band_search(oscillator, 1.0, 16)[0] == 3
    assert model.band_search(oscillator, 1.1, 16)[0] == 2


# Calibration room

def flat_table(table=None):
    table = table or straight(600e6, bands=range(8))
    oscillator = Oscillator(POINTS, table, math.inf, 0.0)
    return {-40.0: oscillator, 125.0: oscillator}


def test_room_by_hand():
    # At 125 C vmid is 1.08 V, where a band runs at 1.06 of its 1.0 V frequency and 1.15 at 1.2 V.
    # Above: 1.15 / 1.06 - 1 = 8.4906 %, less half of 10 %, 1.5625 % and 0.2 % leaves 1.7281 %.
    # At -40 C below 0.9 V: 1 - 0.85 / 0.925 = 8.1081 %, less 4.5455 %, 1.5625 % and 0.2 % is 1.8002 %.
    room = model.calibration_room(flat_table(), {-40: 0.9, 125: 1.08}, 0.002)
    print(f"room {room['room_pct']:.4f} % at {room['celsius']:g} C {room['side']} vmid")
    assert room["room_pct"] == pytest.approx(1.7281, abs=1e-3)
    assert (room["celsius"], room["side"]) == (125.0, "above")
    cold = min((row for row in room["rows"] if row["celsius"] == -40), key=lambda row: row["room_pct"])
    assert cold["room_pct"] == pytest.approx(1.8002, abs=1e-3)
    assert cold["side"] == "below"


def test_room_cold_end_worst():
    # vmid 0.88 V at -40 C: 1 - 0.85 / 0.91 = 6.5934 %, so 6.5934 - 4.5455 - 1.5625 - 0.2 = 0.2855 %
    room = model.calibration_room(flat_table(), {-40: 0.88, 125: 1.06}, -0.002)
    assert room["room_pct"] == pytest.approx(0.2855, abs=1e-3)
    assert (room["celsius"], room["side"]) == (-40.0, "below")


def test_room_names_the_band():
    # Band 6 tunes at half the slope. At -40 C (0.9 V) it runs at 0.95 of its 1.0 V frequency and
    # 0.9 at 0.8 V, and band 5 at 0.925 / (1.1 x 0.95) of it, so the room below is
    # 5.2632 - 5.7416 - 1.5625 - 0.2 = -2.2410 %.
    table = straight(600e6, bands=range(8))
    table[6] = tuple(800e6 * 1.1 ** 3 * (1 + 0.5 * (v - 1.0)) for v in POINTS)
    room = model.calibration_room(flat_table(table), {-40: 0.9, 125: 1.08}, 0.002)
    assert room["room_pct"] == pytest.approx(-2.2410, abs=1e-3)
    assert (room["band"], room["celsius"], room["side"]) == (6, -40.0, "below")


def sloped(slope):
    """Eight bands 1.1 apart, each tuning by slope per volt about 1.0 V."""
    return Oscillator(POINTS, {band: tuple(800e6 * 1.1 ** (band - 3) * (1 + slope * (v - 1.0)) for v in POINTS)
                               for band in range(8)}, math.inf, 0.0)


def least_by_end(room):
    return {celsius: min((row for row in room["rows"] if row["celsius"] == celsius), key=lambda row: row["room_pct"])
            for celsius in (-40.0, 125.0)}


@pytest.mark.parametrize("table", [{-40.0: sloped(0.75), 125.0: sloped(0.5)}, {125.0: sloped(0.5), -40.0: sloped(0.75)}])
def test_room_takes_each_ends_own_oscillator(table):
    # Cold, vmid 0.95 V and 0.75 per V: below vmid 1 - 0.85 / 0.9625 = 11.6883 %, less 4.5455 %,
    # 1.5625 % and 0.1 % leaves 5.4803 %. Hot, vmid 1.05 V and 0.5 per V: above vmid
    # 1.1 / 1.025 - 1 = 7.3171 %, less 5 %, 1.5625 % and 0.1 % leaves 0.6546 %.
    print("0.75 per V at -40 C and 0.5 per V at 125 C, in either order of the table")
    room = model.calibration_room(table, {-40: 0.95, 125: 1.05}, 0.001)
    ends = least_by_end(room)
    assert ends[-40.0]["room_pct"] == pytest.approx(5.4803, abs=1e-3) and ends[-40.0]["side"] == "below"
    assert ends[125.0]["room_pct"] == pytest.approx(0.6546, abs=1e-3) and ends[125.0]["side"] == "above"
    assert (room["room_pct"], room["celsius"]) == (pytest.approx(0.6546, abs=1e-3), 125.0)


def test_room_with_the_oscillators_swapped():
    # Cold, 0.5 per V: below 1 - 0.9 / 0.975 = 7.6923 %, so 1.4843 %. Hot, 0.75 per V: above
    # 1.15 / 1.0375 - 1 = 10.8434 %, so 4.1809 %. The cold end now sets the room.
    print("0.5 per V at -40 C and 0.75 per V at 125 C")
    room = model.calibration_room({-40.0: sloped(0.5), 125.0: sloped(0.75)}, {-40: 0.95, 125: 1.05}, 0.001)
    ends = least_by_end(room)
    assert ends[-40.0]["room_pct"] == pytest.approx(1.4843, abs=1e-3) and ends[-40.0]["side"] == "below"
    assert ends[125.0]["room_pct"] == pytest.approx(4.1809, abs=1e-3) and ends[125.0]["side"] == "above"
    assert (room["room_pct"], room["celsius"]) == (pytest.approx(1.4843, abs=1e-3), -40.0)


def test_room_vmid_outside_the_window():
    room = model.calibration_room(flat_table(), {-40: 0.9, 125: 1.25}, 0.0)
    assert room["room_pct"] < -5
    assert (room["celsius"], room["side"]) == (125.0, "above")


@pytest.mark.parametrize("vmids, shift", [({-40: 0.9}, 0.0), ({-40: 0.9, 27: 1.0}, 0.0), ({}, 0.0), (None, 0.0),
                                          ({-40: 0.9, 125: "high"}, 0.0), ({-40: 0.9, 125: float("nan")}, 0.0),
                                          ({-40: 0.9, 125: 1.1}, "small"), ({-40: 0.9, 125: 1.1}, None)])
def test_room_garbled(vmids, shift):
    with pytest.raises(ModelError):
        model.calibration_room(flat_table(), vmids, shift)


def test_room_needs_two_bands_and_both_ends():
    with pytest.raises(ModelError):
        model.calibration_room(flat_table(straight(600e6)), {-40: 0.9, 125: 1.1}, 0.0)
    oscillator = Oscillator(POINTS, straight(600e6, bands=range(8)), math.inf, 0.0)
    with pytest.raises(ModelError):
        model.calibration_room({27: oscillator, 125: oscillator}, {-40: 0.9, 125: 1.1}, 0.0)


@pytest.mark.parametrize("arguments", [("band table", 1.0, 16), (None, 1.0, 16)])
def test_search_garbled(arguments):
    with pytest.raises(ModelError):
        model.band_search(*arguments)


def test_search_garbled_numbers():
    oscillator = Oscillator(POINTS, straight(600e6, bands=range(8)), math.inf, 0.0)
    for vmid, n in (("mid", 16), (1.0, 0), (1.0, "sixteen"), (float("nan"), 16)):
        with pytest.raises(ModelError):
            model.band_search(oscillator, vmid, n)


# Temperature ramp

FLAT_VMID = {-40: 1.0, 125: 1.0}


def test_temperature_ramp_held():
    # At -40 C band 3 sits at 776 MHz, so 800 MHz needs 1 + (800 / 776 - 1) / 0.75 = 1.0412 V, and
    # at 125 C 0.9365 V. Calibrated at 125 C band 2 (763.6 MHz, 61 counts) ties with band 3 (840 MHz,
    # 67 counts), so band 2 is kept, and at -40 C it runs at 705.5 MHz at 1.0 V, so vctrl reaches
    # 1 + (800 / 705.45 - 1) / 0.75 = 1.1787 V.
    table = model.over_temperature(oscillator(600e6, drift={-40: -0.03, 125: 0.05}, bands=range(8)), 27)
    result = model.temperature_ramp(table, FLAT_VMID, Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12), 16)
    print(result["worst_case"])
    assert result["held"]
    assert result["vctrl_min"] == pytest.approx(0.93651, abs=1e-4)
    assert result["vctrl_max"] == pytest.approx(1.17869, abs=1e-4)
    hot = result["cases"][1]
    assert (hot["calibrated_c"], hot["band"]) == (125.0, 2)
    assert "125 C" in result["worst_case"] and "band 2" in result["worst_case"]
    assert all(60 < case["pm_min_deg"] < 72.25 for case in result["cases"])


def test_temperature_ramp_calibrates_at_the_measured_vmid():
    # Hot, vmid is 1.1 V: band 2 counts 62 and band 3 68, so band 2 is kept and the lock point is
    # 1 + (800 / 727.27 - 1) / 0.75 = 1.1333 V. At 1.0 V band 3 would run at 800 MHz exactly.
    table = flat_table()
    pump, filt = Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12)
    result = model.temperature_ramp(table, {-40: 1.0, 125: 1.1}, pump, filt, 16)
    cold, hot = result["cases"]
    assert (cold["band"], hot["band"]) == (3, 2)
    assert hot["vmid_v"] == pytest.approx(1.1)
    assert result["vctrl_max"] == pytest.approx(1.13333, abs=1e-4)
    assert result["vctrl_min"] == pytest.approx(1.0, abs=1e-4)
    assert "vmid 1.100 V" in result["worst_case"]
    assert model.temperature_ramp(table, FLAT_VMID, pump, filt, 16)["vctrl_max"] == pytest.approx(1.0, abs=1e-4)


def test_temperature_ramp_interpolates_vmid():
    # 125 C lies 98 / 123 of the way from 27 to 150 C, so vmid is 1.0956 V there
    result = model.temperature_ramp(flat_table(), {-40: 1.0, 27: 1.0, 150: 1.12}, Pump(20e-6, 20e-6),
                                    Filter(17e3, 30e-12, 0.75e-12), 16)
    assert result["cases"][1]["vmid_v"] == pytest.approx(1.0 + 0.12 * 98 / 123, abs=1e-6)
    assert result["cases"][1]["band"] == 2


def test_drift_table_by_band_and_point():
    # Band 0 and band 6 are measured; band 3 lies halfway, and band 7 takes band 6's changes.
    drift = {-40: {6: (-0.04, -0.02, 0.0), 0: (-0.10, -0.06, -0.02)}}
    cold = oscillator(600e6, drift=drift, bands=range(8))
    assert cold.drift_at(-40, 3) == pytest.approx((-0.07, -0.04, -0.01))
    assert cold.drift_at(-40, 7) == pytest.approx((-0.04, -0.02, 0.0))
    assert cold.drift_at(-40, 0) == pytest.approx((-0.10, -0.06, -0.02))
    at = cold.drifted(-40)
    assert at.hertz[3] == pytest.approx(tuple(f * (1 + c) for f, c in zip(cold.hertz[3], (-0.07, -0.04, -0.01))))
    # a change that falls with vctrl widens the band's tuning, which one figure could not show
    assert at.hertz[3][2] / at.hertz[3][0] > cold.hertz[3][2] / cold.hertz[3][0]


def test_drift_table_in_either_band_order_and_as_one_number():
    first = oscillator(600e6, drift={-40: {0: (-0.1, -0.05, 0.0), 7: (0.0, 0.01, 0.02)}}, bands=range(8))
    second = oscillator(600e6, drift={-40: {7: (0.0, 0.01, 0.02), 0: (-0.1, -0.05, 0.0)}}, bands=range(8))
    assert first.drift_at(-40, 2) == pytest.approx(second.drift_at(-40, 2))
    assert first.drift_at(-40, 2)[0] == pytest.approx(-0.1 * 5 / 7)
    flat = oscillator(600e6, drift={-40: -0.03}, bands=range(8))
    assert flat.drift_at(-40, 5) == (-0.03, -0.03, -0.03)
    assert model.over_temperature(flat, 27)[-40].hertz[5] == pytest.approx(tuple(0.97 * f for f in flat.hertz[5]))


@pytest.mark.parametrize("drift", [{-40: {3: (-0.1, 0.0)}}, {-40: {9: (0.0, 0.0, 0.0)}}, {-40: {3: ("a", 0, 0)}},
                                   {-40: {}}, {-40: {3: (-0.6, 0.0, 0.0)}}])
def test_drift_table_garbled_raises(drift):
    with pytest.raises(ModelError):
        oscillator(600e6, drift=drift, bands=range(8))


def test_drift_that_folds_a_band_names_its_end():
    # band 3 at 680, 800 and 920 MHz moves to 816, 840 and 828 MHz at 125 C, which no longer rises
    drift = {125: {3: (0.20, 0.05, -0.10)}}
    folded = Oscillator(POINTS, straight(600e6), math.inf, 0.0, drift)
    with pytest.raises(ModelError, match="at 125 C: band 3"):
        model.over_temperature(folded, 27)


def test_bench_figures_leave_out_the_ramp_when_a_band_folds(capsys):
    drift = {-40: -0.02, 125: {0: (0.0, 0.0, 0.0), 7: (0.20, 0.05, -0.10)}}
    folded = oscillator(600e6, drift=drift, bands=range(8))
    windows = {-40.0: (1.0, -0.001), 27.0: (1.0, -0.001), 125.0: (1.0, -0.001)}
    figures = bench.model_figures(folded, Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12), 3, 1.0, 27.0, windows)
    assert "temp_ramp_held" not in figures and "cal_room_pct" not in figures
    assert figures["pm_min_deg"] > 55 and figures["vmid_hot_v"] == 1.0
    assert "at 125 C: band 6" in capsys.readouterr().out
    whole = bench.model_figures(oscillator(600e6, drift={-40: -0.02, 125: 0.0}, bands=range(8)), Pump(20e-6, 20e-6),
                                Filter(17e3, 30e-12, 0.75e-12), 3, 1.0, 27.0, windows)
    assert whole["temp_ramp_held"] == 1 and "cal_room_pct" in whole


def test_drift_to_an_end_not_measured_raises():
    with pytest.raises(ModelError):
        oscillator(600e6, drift={-40: -0.03}, bands=range(8)).drift_at(125, 3)


def test_temperature_ramp_held_by_a_drift_that_falls_with_vctrl():
    # Every band drifts -14, -8 and -2% at 0.8, 1.0 and 1.2 V when cold. Calibrated at 125 C in band 3
    # (800 MHz at 1.0 V), the cold band runs at 584.8, 736 and 901.6 MHz, whose quadratic is
    # 736 + 158.4 x + 7.2 x^2 with x = (v - 1) / 0.2, so 800 MHz needs x = 0.39688, v = 1.07938 V.
    # One figure of -8% at every point needs 1 + (800 / 0.92 - 800) / 600 = 1.11594 V instead.
    change = {-40: {0: (-0.14, -0.08, -0.02), 7: (-0.14, -0.08, -0.02)}, 125: 0.0}
    table = model.over_temperature(oscillator(600e6, drift=change, bands=range(8)), 27)
    result = model.temperature_ramp(table, FLAT_VMID, Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12), 16)
    assert result["held"]
    assert table[-40.0].hertz[3] == pytest.approx((584.8e6, 736e6, 901.6e6))
    assert result["vctrl_max"] == pytest.approx(1.07938, abs=1e-4)
    uniform = model.over_temperature(oscillator(600e6, drift={-40: -0.08, 125: 0.0}, bands=range(8)), 27)
    assert model.temperature_ramp(uniform, FLAT_VMID, Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12),
                                  16)["vctrl_max"] == pytest.approx(1.11594, abs=1e-4)


def counted_ramp(drift, vmid_cold):
    """At 125 C band 3 at 780 MHz and band 4 at 815 MHz at 1.0 V, 0.75 per V; at -40 C every point moved by drift."""
    hot = at_vmid(spread({3: 780e6, 4: 815e6}))
    cold = Oscillator(POINTS, {band: tuple(f * (1 + drift) for f in points) for band, points in hot.hertz.items()},
                      math.inf, 0.0)
    return model.temperature_ramp({-40.0: cold, 125.0: hot}, {-40: vmid_cold, 125: 1.0}, Pump(20e-6, 20e-6),
                                  Filter(17e3, 30e-12, 0.75e-12), 16)


def test_temperature_ramp_lost_on_the_largest_counts():
    # Calibrated at 125 C the least counts keep band 4 and the largest band 3. Cooled by 12%, band 4
    # needs 1 + (800 / 717.2 - 1) / 0.75 = 1.15393 V and band 3 1 + (800 / 686.4 - 1) / 0.75 =
    # 1.22067 V. Calibrated at -40 C (vmid 1.05 V) both keep band 4, which holds.
    print("cold drift -12 %: the largest counts lose the ramp")
    result = counted_ramp(-0.12, 1.05)
    cold, hot = result["cases"]
    print(result["worst_case"])
    assert hot["bands"] == {"least count": 4, "least count + 1": 3}
    assert (hot["band"], hot["search"]) == (3, "least count + 1")
    assert hot["vctrl_max"] == pytest.approx(1.22067, abs=1e-4)
    assert cold["bands"] == {"least count": 4, "least count + 1": 4} and cold["held"]
    assert not result["held"]
    assert "band 3 on the least count + 1" in result["worst_case"]


def test_temperature_ramp_lost_on_the_least_counts():
    # Warmed the other way: at -40 C every point is 16% faster, so band 4 needs
    # 1 + (800 / 945.4 - 1) / 0.75 = 0.79494 V there and band 3 0.84556 V. The least counts, which
    # keep band 4, are now the worse. Calibrated at -40 C (vmid 0.85 V) both keep band 3.
    print("cold drift +16 %: the least counts lose the ramp")
    result = counted_ramp(0.16, 0.85)
    cold, hot = result["cases"]
    assert (hot["band"], hot["search"]) == (4, "least count")
    assert hot["vctrl_min"] == pytest.approx(0.79494, abs=1e-4)
    assert cold["band"] == 3 and cold["held"]
    assert not result["held"]


def test_temperature_ramp_lost():
    table = model.over_temperature(oscillator(600e6, drift={-40: -0.06, 125: 0.05}, bands=range(8)), 27)
    result = model.temperature_ramp(table, FLAT_VMID, Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12), 16)
    assert not result["held"]
    assert result["vctrl_max"] > 1.2


def test_temperature_ramp_passes_the_corner_temperature():
    # Both ends are 2% slow, so the fastest point is the corner's own 27 C in the middle of the ramp
    table = model.over_temperature(oscillator(600e6, drift={-40: -0.02, 125: -0.02}, bands=range(8)), 27)
    result = model.temperature_ramp(table, FLAT_VMID, Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12), 16,
                                    steps=166)
    assert result["vctrl_min"] == pytest.approx(1.0, abs=1e-3)
    assert result["vctrl_max"] == pytest.approx(1 + (1 / 0.98 - 1) / 0.75, abs=1e-4)


def test_temperature_ramp_needs_both_ends():
    with pytest.raises(ModelError):
        model.temperature_ramp({27: oscillator(bands=range(8)), 125: oscillator(bands=range(8))}, FLAT_VMID,
                               Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12), 16)


@pytest.mark.parametrize("vmids, steps", [(None, 166), ({125: 1.0}, 166), ({-40: 1.0, 125: "mid"}, 166),
                                          (FLAT_VMID, 1), (FLAT_VMID, "many")])
def test_temperature_ramp_garbled(vmids, steps):
    with pytest.raises(ModelError):
        model.temperature_ramp(flat_table(), vmids, Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12), 16,
                               steps=steps)


# Window centre deck and the fast-fall shift

def settling_tail(tau, stop=bench.WINDOW_STOP, change=-0.01):
    time = np.concatenate([np.linspace(0, bench.FAST_FALL, 50), np.linspace(bench.FAST_FALL + 1e-10, stop, 4000)])
    after = np.clip(time - bench.FAST_FALL, 0, None)
    return time, -400e-6 * (1 + change * (1 - np.exp(-after / tau)))


@pytest.mark.parametrize("change", [-0.01, 0.004])
def test_fast_shift_known(change):
    # 40 us settles to exp(-10) of the change by the end, so the shift is the change itself
    time, tail = settling_tail(40e-6, change=change)
    shift = bench.fast_shift(time, tail, "known")
    print(f"shift {shift * 100:+.5f} % for {change * 100:+g} %")
    assert shift == pytest.approx(change, abs=2e-6)


def test_fast_shift_stopped_short():
    time, tail = settling_tail(40e-6, stop=300e-6)
    with pytest.raises(measure.MeasureError, match="stopped"):
        bench.fast_shift(time, tail, "short")


def test_fast_shift_still_moving():
    time, tail = settling_tail(300e-6)
    with pytest.raises(measure.MeasureError, match="still moves"):
        bench.fast_shift(time, tail, "slow")


def test_fast_shift_missing_or_dead():
    time, tail = settling_tail(40e-6)
    with pytest.raises(measure.MeasureError):
        bench.fast_shift(time, None, "missing")
    with pytest.raises(measure.MeasureError):
        bench.fast_shift(time, 0 * tail, "dead")


def test_mean_over_a_ramp():
    time = np.linspace(0, 10, 11)
    assert bench.mean_over(time, 2 * time, 2.5, 7.5, "ramp") == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        bench.mean_over(time, time, 5, 12, "outside")


def test_window_deck_is_held_and_bounded():
    settings = {"header": "h.spice", "netlist": "n.spice", "vdd": "1.71", "temp": "125", "fastfall": "2e-06",
                "fastedge": "2.0001e-06", "points": 20000, "step": "1n", "stop": "0.000402", "maxstep": "2e-07",
                "wave": "w.data", "band0": "1.71", "band1": "0", "band2": "1.71"}
    text = string.Template((spice.ROOT / "benches" / "window.sp").read_text()).substitute(settings)
    held_cells(text, "window")
    control = text.lower().split(".control")[1]
    assert control.index("stop after 20000") < control.index("tran ")


# Garbled input

@pytest.mark.parametrize("values", [(17e3, -30e-12, 0.75e-12), (0, 30e-12, 0.75e-12),
                                    (17e3, 30e-12, float("nan")), (17e3, "thirty", 0.75e-12)])
def test_filter_garbled(values):
    with pytest.raises(ModelError):
        Filter(*values)


@pytest.mark.parametrize("table", [{3: (680e6, 900e6, 850e6)}, {3: (800e6, 800e6, 800e6)},
                                   {3: (680e6, 800e6)}, {3: None}, {}, {3: (680e6, -1, 920e6)}])
def test_oscillator_garbled(table):
    with pytest.raises(ModelError):
        Oscillator(POINTS, table, 300e6, 0.0)


def test_band_without_table():
    with pytest.raises(ModelError, match="band 5 has no table"):
        Loop(oscillator(), Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12), 5, 16)
    with pytest.raises(ModelError, match="band 5 has no table"):
        oscillator().frequency(5, 1.0)


@pytest.mark.parametrize("values", [(-20e-6, 20e-6), (20e-6, 0), (20e-6, 20e-6, -1e-12)])
def test_pump_garbled(values):
    with pytest.raises(ModelError):
        Pump(*values)


def test_step_garbled():
    with pytest.raises(ModelError):
        model.step_response(first_cut(), State(0.0, 1.0, 1.0, 0.0), 1e-9, 0)
    with pytest.raises(ModelError):
        model.step_response(first_cut(), State(float("nan"), 1.0, 1.0, 0.0), 1e-9, 10)
    with pytest.raises(ModelError):
        model.step_response(first_cut(), State(0.0, 1.0, 1.0, 0.0), 25e-9, 10)


# Band table from a few measured points

def smooth_table(bands=range(8)):
    """Geometric bands whose log frequency is exactly a sum of the fit's terms."""
    def hertz(band, volts):
        x = volts - 1.0
        return 560e6 * math.exp(band * math.log(1.1) + 0.002 * band ** 2 + (0.7 - 0.02 * band) * x - 0.4 * x * x)
    return {band: tuple(hertz(band, volts) for volts in POINTS) for band in bands}


def run_points(table, band=4, centres=(2, 3, 4)):
    """The points the model bench runs: the search's centres, then table_points."""
    keys = [(each, 1.0) for each in centres] + bench.table_points(band, dict.fromkeys(centres))
    return {key: table[key[0]][POINTS.index(key[1])] for key in keys}


def test_band_table_known_answer():
    print("14 points of a smooth table give the other 10 within 1e-9")
    table = smooth_table()
    measured = run_points(table)
    assert len(measured) == 14
    fitted, residual = model.band_table(measured, range(8), POINTS)
    assert residual < 1e-9
    for band in range(8):
        assert fitted[band] == pytest.approx(table[band], rel=1e-9)


def test_band_table_keeps_measured_points():
    print("a measured point 0.1 % off the smooth table is kept as measured")
    table = smooth_table()
    measured = run_points(table)
    measured[2, 0.8] *= 1.001
    fitted, residual = model.band_table(measured, range(8), POINTS)
    assert fitted[2][0] == measured[2, 0.8]
    assert 2e-4 < residual < 1e-3


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_band_table_refuses_a_point_off_by_a_factor_of_two(factor):
    print(f"one point times {factor} leaves the fit far from it")
    measured = run_points(smooth_table())
    measured[7, 1.0] *= factor
    with pytest.raises(ModelError, match="misses a measured point"):
        model.band_table(measured, range(8), POINTS)


def test_table_points_fill_the_wider_gap_in_either_order():
    print("lock band 4 leaves the gap below wider, lock band 3 the gap above")
    below = bench.table_points(4, dict.fromkeys((2, 3, 4)))
    above = bench.table_points(3, dict.fromkeys((2, 3, 4)))
    assert {band for band, _ in below} == {0, 2, 4, 6, 7}
    assert {band for band, _ in above} == {0, 3, 5, 6, 7}
    assert (4, 1.0) not in below and (2, 1.0) not in below and (2, 0.8) in below


@pytest.mark.parametrize("damage", ["end band", "negative", "outside", "off grid", "few", "garbled key", "empty"])
def test_band_table_garbled(damage):
    print(f"band table with {damage} input must raise")
    measured = run_points(smooth_table())
    if damage == "end band":
        measured.pop((7, 1.2))
    elif damage == "negative":
        measured[2, 0.8] = -1.0
    elif damage == "outside":
        measured[8, 1.0] = 1e9
    elif damage == "off grid":
        measured[3, 0.9] = 700e6
    elif damage == "few":
        measured = {key: value for key, value in measured.items() if key[0] in (0, 4, 7)}
    elif damage == "garbled key":
        measured["band 3"] = 700e6
    else:
        measured = {}
    with pytest.raises(ModelError):
        model.band_table(measured, range(8), POINTS)


# Held start of the settling run's deck

def settle_deck(text=None):
    template = text if text is not None else (spice.ROOT / "benches" / "settle.sp").read_text()
    settings = {"header": "h.spice", "netlist": "n.spice", "root": spice.ROOT, "vdd": "1.71", "behavioural": "",
                "ref_delay": "5.975e-9", "ref_high": "9.95e-9", "ref_period": "2e-8", "f0": "8e8", "f1": "5e8",
                "f2": "0", "fnom": "8e8", "vmid": "1", "tau": "2e-9", "ratio": 16, "vstart": "0.98",
                "excess": "-4", "step": "2e-10", "stop": "3.7e-6", "wave": "settle.data",
                "band0": "0", "band1": "1.71", "band2": "0", "grid": bench.step_grid(6e-9, 3.7e-6)}
    return string.Template(template).substitute(settings)


def test_settling_deck_holds_the_pfd_and_filter():
    state = jitter.pfd_waiting(1.71) | {"vctrl": 0.98, "xlf.vc1": 0.98}
    text = settle_deck()
    held.require(text, state, "settle")
    assert "v(xpfd.xed.n1)=1.71" in text and "v(upb)=1.71" in text


def test_settling_deck_without_the_pfd_fails():
    template = (spice.ROOT / "benches" / "settle.sp").read_text()
    bare = "\n".join(line for line in template.splitlines() if "xpfd" not in line)
    with pytest.raises(spice.SimulationError, match="does not hold"):
        held.require(settle_deck(bare), jitter.pfd_waiting(1.71), "settle")


def grid_corners(text):
    numbers = [float(word) for word in text.replace("(", " ").replace(")", " ").replace("+", " ").split()[4:-4]]
    return np.array(numbers[0::2])


def test_step_grid_covers_each_ref_edge():
    print("corners every 50 ps from 1.5 ns before to 1 ns after each ref edge")
    corners = grid_corners(bench.step_grid(6e-9, 100e-9))
    first = corners[corners < 20e-9]
    assert first[0] == pytest.approx(4.5e-9) and first[-1] == pytest.approx(7e-9)
    assert np.diff(first) == pytest.approx(50e-12)
    assert corners.size == 5 * 51
    assert np.all(corners < 100e-9)


def test_step_grid_needs_a_ref_edge():
    with pytest.raises(spice.SimulationError):
        bench.step_grid(6e-9, -1e-9)


@pytest.mark.parametrize("error", [-1.45e-9, 0.95e-9, 2e-9])
def test_settling_edges_outside_the_grid_fail(error):
    print(f"an fb edge {error * 1e12:.0f} ps from ref")
    errors = np.array([-0.975e-9, error, 5e-12])
    with pytest.raises(measure.MeasureError, match="outside the fine time steps"):
        bench.inside_grid(errors)


def test_settling_edges_inside_the_grid_pass():
    print("edges from -1.3 ns to +0.8 ns, and a cycle without one")
    bench.inside_grid(np.array([-1.3e-9, np.nan, 0.8e-9, 5e-12]))
    with pytest.raises(measure.MeasureError):
        bench.inside_grid(np.array([np.nan, np.nan]))
