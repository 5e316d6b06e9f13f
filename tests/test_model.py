"""Loop model tests"""

import math
import string

import numpy as np
import pytest

from ketzo import held, jitter, model, spice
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


# Temperature ramp

def test_temperature_ramp_held():
    # At -40 C band 3 sits at 776 MHz, so 800 MHz needs 1 + (800 / 776 - 1) / 0.75 = 1.0412 V, and
    # at 125 C 0.9365 V. Calibrated at 125 C band 2 (763.6 MHz) is nearer than band 3 (840 MHz),
    # and at -40 C it runs at 705.5 MHz at VMID, so vctrl reaches 1 + (800 / 705.45 - 1) / 0.75 = 1.1787 V.
    table = model.over_temperature(oscillator(600e6, drift={-40: -0.03, 125: 0.05}, bands=range(8)), 27)
    result = model.temperature_ramp(table, Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12), 16)
    print(result["worst_case"])
    assert result["held"]
    assert result["vctrl_min"] == pytest.approx(0.93651, abs=1e-4)
    assert result["vctrl_max"] == pytest.approx(1.17869, abs=1e-4)
    assert "125 C in band 2" in result["worst_case"]
    assert all(60 < case["pm_min_deg"] < 72.25 for case in result["cases"])


def test_temperature_ramp_lost():
    table = model.over_temperature(oscillator(600e6, drift={-40: -0.06, 125: 0.05}, bands=range(8)), 27)
    result = model.temperature_ramp(table, Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12), 16)
    assert not result["held"]
    assert result["vctrl_max"] > 1.2


def test_temperature_ramp_passes_the_corner_temperature():
    # Both ends are 2% slow, so the fastest point is the corner's own 27 C in the middle of the ramp
    table = model.over_temperature(oscillator(600e6, drift={-40: -0.02, 125: -0.02}, bands=range(8)), 27)
    result = model.temperature_ramp(table, Pump(20e-6, 20e-6), Filter(17e3, 30e-12, 0.75e-12), 16, steps=166)
    assert result["vctrl_min"] == pytest.approx(1.0, abs=1e-3)
    assert result["vctrl_max"] == pytest.approx(1 + (1 / 0.98 - 1) / 0.75, abs=1e-4)


def test_temperature_ramp_needs_both_ends():
    with pytest.raises(ModelError):
        model.temperature_ramp({27: oscillator(), 125: oscillator()}, Pump(20e-6, 20e-6),
                               Filter(17e3, 30e-12, 0.75e-12), 16)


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


# Held start of the settling run's deck

def settle_deck(text=None):
    template = text if text is not None else (spice.ROOT / "benches" / "settle.sp").read_text()
    settings = {"header": "h.spice", "netlist": "n.spice", "root": spice.ROOT, "vdd": "1.71", "behavioural": "",
                "ref_delay": "5.975e-9", "ref_high": "9.95e-9", "ref_period": "2e-8", "f0": "8e8", "f1": "5e8",
                "f2": "0", "fnom": "8e8", "vmid": "1", "tau": "2e-9", "ratio": 16, "vstart": "0.98",
                "excess": "-4", "step": "2e-11", "stop": "3.7e-6", "wave": "settle.data",
                "band0": "0", "band1": "1.71", "band2": "0"}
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
