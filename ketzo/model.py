"""Sampled loop model"""

import math
from dataclasses import dataclass, field

import numpy as np

REFERENCE_HZ = 50e6
WINDOW = (0.8, 1.2)
VMID = 1.0
TEMPERATURES = (-40.0, 125.0)
COUNT_CYCLES = 64


# Loop equations
# Phase error is t_fb - t_ref in s, Kvco is in Hz/V and the pump's current in A. The pump gives
# one charge Icp e a reference cycle, so the loop is sampled at fref.

def filter_impedance(filt, s):
    """Z(s) from the pump current to vctrl: R1 in series with C1, C2 across."""
    r1, c1, c2 = filt.r1, filt.c1, filt.c2
    cs = c1 * c2 / (c1 + c2)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * cs))


def servo_lag(oscillator, s):
    """P(s) = 1 / (1 + s / ws), the replica servo's pole between vctrl and the frequency."""
    return 1 / (1 + s / (2 * math.pi * oscillator.servo_hz))


def continuous_loop(loop, vctrl, hertz):
    """Lc(s) = Icp Kvco Z(s) P(s) / (s N) at s = j 2 pi f, with Kvco in Hz/V.

    f may be negative, for alias sums. Lc is fref times the Laplace transform of the kernel whose
    samples make open_loop.
    """
    icp, kvco, n = loop.pump.mean, _kvco(loop, vctrl), loop.n
    s = _laplace(hertz, signed=True)
    return icp * kvco * filter_impedance(loop.filter, s) * servo_lag(loop.oscillator, s) / (s * n)


def _kernel(loop, vctrl):
    """Gain K and time constants of the loop kernel K (1 + s tz) / (s^2 (1 + s tp) (1 + s ts))."""
    filt = loop.filter
    constant = loop.pump.mean * _kvco(loop, vctrl) / (loop.n * loop.fref * (filt.c1 + filt.c2))
    zero, pole = filt.r1 * filt.c1, filt.r1 * filt.series
    servo = 1 / (2 * math.pi * loop.oscillator.servo_hz)

    # Part the servo pole from the filter pole by a millionth, so that the residues stay finite
    if servo > 0 and abs(servo - pole) < 1e-6 * pole:
        servo = pole * (1 + 1e-6)
    return constant, zero, pole, servo


def open_loop(loop, vctrl, hertz):
    """Sampled loop gain L(z) at z = exp(j 2 pi f / fref).

    The pump is taken as one charge Icp e at each reference edge, so L(z) is the impulse-invariant
    z-transform of the kernel Icp Kvco Z(s) P(s) / (s N fref), which maps that charge to the fb
    time error. The kernel is zero at t = 0, so the sum starts at the next edge. Its samples are
    K (n T + tz - tp - ts + rp exp(-n T / tp) + rs exp(-n T / ts)), summed in closed form.
    Icp is the mean of UP and DN.
    """
    constant, zero, pole, servo = _kernel(loop, vctrl)
    period = 1 / loop.fref
    theta = 2 * math.pi * _hertz(hertz) * period
    z = np.exp(1j * theta)

    # Write z - 1 through the half angle to keep it exact near z = 1
    less = 2j * np.sin(theta / 2) * np.exp(0.5j * theta)
    total = period * z / less ** 2 + (zero - pole - servo) / less
    for tau, other in ((pole, servo), (servo, pole)):
        if tau > 0:
            ratio = math.exp(-period / tau)
            total = total + tau * (tau - zero) / (tau - other) * ratio / (z - ratio)
    return constant * total


def error_transfer(loop, vctrl, hertz):
    """|output phase / free-running oscillator phase| = |1 - Lc / (1 + L)|.

    The loop corrects the oscillator only at reference edges, so the output is the free phase less
    the continuous response to the sampled corrections. Its term at the signal frequency is
    1 - Lc / (1 + L), which tends to 1 / (1 + L) well below fref.
    """
    continuous, inverse = _closed(loop, vctrl, hertz)
    return np.abs(1 - continuous * inverse)


def reference_transfer(loop, vctrl, hertz):
    """|output phase / reference phase| = N |Lc / (1 + L)|."""
    continuous, inverse = _closed(loop, vctrl, hertz)
    return loop.n * np.abs(continuous * inverse)


def pump_transfer(loop, vctrl, hertz):
    """|output phase in rad / pump noise current in A| = 2 pi Kvco |Z P / s| through the error transfer."""
    s = _laplace(hertz)
    free = 2 * math.pi * _kvco(loop, vctrl) * filter_impedance(loop.filter, s) * servo_lag(loop.oscillator, s) / s
    return np.abs(free) * error_transfer(loop, vctrl, hertz)


def supply_jitter(loop, vctrl, amplitude=0.02, hertz=1e6):
    """Peak-to-peak time jitter in s for a supply sine of amplitude V at hertz.

    The sine moves the free-running frequency by kvdd v, so the free phase swings by kvdd v / f_m
    cycles. The error transfer shapes it, and the time is that phase over the output frequency.
    """
    amplitude = _number("supply amplitude", amplitude, least=0.0)
    hertz = _number("supply frequency", hertz, positive=True)
    _, output = _gain_and_frequency(loop, vctrl)
    free_cycles = abs(loop.oscillator.kvdd) * amplitude / hertz
    shaped = float(error_transfer(loop, vctrl, [hertz])[0])
    return 2 * free_cycles * shaped / output


def _closed(loop, vctrl, hertz):
    """Lc and 1 / (1 + L). L is infinite at whole multiples of fref, where 1 / (1 + L) is 0."""
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        sampled = open_loop(loop, vctrl, hertz)
        inverse = np.where(np.isfinite(sampled), 1 / (1 + sampled), 0)
    return continuous_loop(loop, vctrl, hertz), inverse


def _kvco(loop, vctrl):
    return _gain_and_frequency(loop, vctrl)[0]


def _laplace(hertz, signed=False):
    return 2j * math.pi * _hertz(hertz, signed=signed)


# Stability and margin

def _state_space(loop, vctrl):
    """Continuous states (vc1, vctrl, frequency, fb time error) and the charge input of the pump."""
    gain, _ = _gain_and_frequency(loop, vctrl)
    r1, c1, c2 = loop.filter.r1, loop.filter.c1, loop.filter.c2
    servo = 2 * math.pi * loop.oscillator.servo_hz
    drift = -1 / (loop.n * loop.fref)

    # Drop the frequency state when the servo pole is infinite
    if math.isinf(servo):
        a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0],
                      [1 / (r1 * c2), -1 / (r1 * c2), 0],
                      [0, drift * gain, 0]])
    else:
        a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0, 0],
                      [1 / (r1 * c2), -1 / (r1 * c2), 0, 0],
                      [0, servo * gain, -servo, 0],
                      [0, 0, drift, 0]])
    b = np.zeros(len(a))
    b[1] = 1 / c2
    c = np.zeros(len(a))
    c[-1] = 1.0
    return a, b, c


def closed_loop_radius(loop, vctrl):
    """Largest pole magnitude of the sampled closed loop (an addition). Under 1 means stable."""
    a, b, c = _state_space(loop, vctrl)
    step = _expm(a / loop.fref)
    cycle = step @ (np.eye(len(a)) + loop.pump.mean * np.outer(b, c))
    return float(np.max(np.abs(np.linalg.eigvals(cycle))))


def phase_margin(loop, vctrl):
    """Least phase margin in degrees over the crossovers of |L| below fref / 2, and its crossover in Hz.

    A loop whose gain stays over 1 up to fref / 2, or whose sampled closed loop is unstable, has 0.
    """
    grid = np.geomspace(loop.fref * 1e-7, loop.fref / 2, 4001)
    gain = open_loop(loop, vctrl, grid)
    level = np.log(np.abs(gain))
    if level[0] <= 0:
        raise ModelError(f"the loop gain is under 1 at {grid[0]:g} Hz")

    # Unwrap the phase from the double integrator near -180 degrees
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * math.floor((phase[0] + 270) / 360)

    # Refine every crossing of unit gain
    crossings = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if crossings.size == 0 or closed_loop_radius(loop, vctrl) >= 1:
        return 0.0, loop.fref / 2
    margins = []
    for index in crossings:
        low, high = grid[index], grid[index + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(open_loop(loop, vctrl, middle)[0]) > 1:
                low = middle
            else:
                high = middle
        crossover = math.sqrt(low * high)
        angle = math.degrees(np.angle(open_loop(loop, vctrl, crossover)[0]))
        reference = np.interp(math.log(crossover), np.log(grid), phase)
        angle += 360 * round((reference - angle) / 360)
        margins.append((180 + angle, crossover))
    return min(margins)


def margin_sweep(oscillator, pump, filter, fref=REFERENCE_HZ, vmid=VMID):
    """Least phase margin over every band at the window ends and at vmid, with n = f / fref."""
    vmid = _number("vmid", vmid)
    if not WINDOW[0] < vmid < WINDOW[1]:
        raise ModelError(f"vmid {vmid:g} V lies outside the window {WINDOW[0]:g} to {WINDOW[1]:g} V")
    worst = None
    for band in oscillator.hertz:
        for vctrl in (WINDOW[0], vmid, WINDOW[1]):
            n = oscillator.frequency(band, vctrl) / fref
            degrees, _ = phase_margin(Loop(oscillator, pump, filter, band, n, fref), vctrl)
            if worst is None or degrees < worst[0]:
                worst = (degrees, band, vctrl)
    return worst


def _expm(matrix):
    """Pade (6, 6) with scaling and squaring."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm / 0.5)))) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** squarings
    coefficients = (1.0, 1 / 2, 5 / 44, 1 / 66, 1 / 792, 1 / 15840, 1 / 665280)
    power = np.eye(len(matrix))
    numerator = np.zeros_like(scaled)
    denominator = np.zeros_like(scaled)
    for order, coefficient in enumerate(coefficients):
        numerator += coefficient * power
        denominator += (-1) ** order * coefficient * power
        power = power @ scaled
    result = np.linalg.solve(denominator, numerator)
    for _ in range(squarings):
        result = result @ result
    return result


# Noise sums

def integrate(hertz, density):
    """Integral of a density over frequency, trapezoidal in log-log (exact for a power law).

    An addition for noise sums: integrate(f, s) is the variance of a density s per Hz.
    """
    hertz = np.asarray(hertz, dtype=float)
    density = np.asarray(density, dtype=float)
    if hertz.ndim != 1 or hertz.shape != density.shape or hertz.size < 2:
        raise ModelError("frequency and density must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(hertz)) and np.all(np.isfinite(density))):
        raise ModelError("frequency or density holds a value that is not finite")
    if np.any(hertz <= 0) or np.any(np.diff(hertz) <= 0):
        raise ModelError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise ModelError("a density is negative")

    # Sum each segment as a power law, or linearly where a density is zero
    total = 0.0
    for f0, f1, s0, s1 in zip(hertz[:-1], hertz[1:], density[:-1], density[1:]):
        if s0 == 0 or s1 == 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total



# Cycle-by-cycle simulation

class _Run:
    """Filter in closed form, oscillator frequency and phase by RK4 between pump events."""

    def __init__(self, loop, state):
        filt = loop.filter
        self.c1, self.c2, self.total = filt.c1, filt.c2, filt.c1 + filt.c2
        self.tau = filt.r1 * filt.series
        self.servo = 2 * math.pi * loop.oscillator.servo_hz

        # Scale the band curve through the measured frequency
        start = loop.n * loop.fref * (1 + state.offset)
        fitted = loop.oscillator.frequency(loop.band, state.vctrl)
        if not fitted > 0:
            raise ModelError(f"band {loop.band} has no positive frequency at {state.vctrl:g} V")
        self.coefficients = tuple(loop.oscillator._coefficients(loop.band) * (start / fitted))

        self.charge = self.c1 * state.vc1 + self.c2 * state.vctrl
        self.difference = state.vctrl - state.vc1
        self.frequency = start
        self.phase = 0.0

        # Size the RK4 step to the fastest of the cycle, the servo and the filter's third pole
        period = 1 / loop.fref
        fastest = min(period / 64, self.tau / 4, 0.25 / self.servo if self.servo < math.inf else period)
        self.substeps = math.ceil(period / fastest)
        if self.substeps > 20000:
            raise ModelError(f"a time constant of {fastest:.3g} s is too short to simulate at this reference")
        self.longest = period / self.substeps

    def curve(self, volts):
        a, b, c = self.coefficients
        return (a * volts + b) * volts + c

    def vctrl_after(self, charge, difference, current, time):
        decay = math.exp(-time / self.tau)
        difference = difference * decay + current * self.tau / self.c2 * (1 - decay)
        return (charge + current * time + self.c1 * difference) / self.total

    def advance(self, current, time):
        """Filter, frequency and phase after time s with a constant pump current."""
        charge, difference = self.charge, self.difference
        begin = (charge + self.c1 * difference) / self.total
        middle = self.vctrl_after(charge, difference, current, time / 2)
        end = self.vctrl_after(charge, difference, current, time)
        decay = math.exp(-time / self.tau)
        new_difference = difference * decay + current * self.tau / self.c2 * (1 - decay)
        if self.servo == math.inf:
            f0, f1, f2 = self.curve(begin), self.curve(middle), self.curve(end)
            return (charge + current * time, new_difference, f2,
                    self.phase + time * (f0 + 4 * f1 + f2) / 6)

        # Integrate the servo lag and the phase
        def slope(frequency, volts):
            return self.servo * (self.curve(volts) - frequency)
        f = self.frequency
        k1 = slope(f, begin)
        k2 = slope(f + time / 2 * k1, middle)
        k3 = slope(f + time / 2 * k2, middle)
        k4 = slope(f + time * k3, end)
        frequency = f + time / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        phase = self.phase + time / 6 * (f + 2 * (f + time / 2 * k1) + 2 * (f + time / 2 * k2) + (f + time * k3))
        return charge + current * time, new_difference, frequency, phase

    def commit(self, values):
        self.charge, self.difference, self.frequency, self.phase = values
        if not self.frequency > 0:
            raise ModelError("the oscillator frequency fell to zero")

    def run_to(self, current, span, target):
        """Advance up to span s, stopping early where the phase reaches target. Returns the time taken."""
        steps = max(1, math.ceil(span / self.longest - 1e-9))
        step = span / steps
        done = 0.0
        for _ in range(steps):
            values = self.advance(current, step)
            if target is not None and values[3] >= target:
                # Find the crossing by Newton steps from the start of the substep
                part = step * (target - self.phase) / (values[3] - self.phase)
                for _ in range(6):
                    trial = self.advance(current, part)
                    part -= (trial[3] - target) / trial[2]
                    part = min(max(part, 0.0), step)
                self.commit(self.advance(current, part))
                return done + part, True
            self.commit(values)
            done += step
        return span, False


def step_response(loop, state, ref_step, cycles):
    """Phase error t_fb - t_ref in s at each of cycles reference cycles.

    ref_step delays every ref edge from cycle 0 on. The PFD is tri-state: UP is on from the ref edge
    to a late fb edge, DN from an early fb edge to the ref edge, with pump.reset of overlap after
    the later one. The filter follows its exact response to each current step, the oscillator
    follows the band's measured curve (scaled through the state's frequency) with the servo lag,
    and the fb edge falls where the oscillator phase has gathered n cycles.
    """
    if not isinstance(loop, Loop) or not isinstance(state, State):
        raise ModelError("step_response needs a Loop and a State")
    ref_step = _number("ref_step", ref_step)
    if int(cycles) != cycles or cycles < 1:
        raise ModelError(f"cycles must be a positive whole number, not {cycles!r}")
    cycles = int(cycles)
    period = 1 / loop.fref
    first_fb = state.error - ref_step
    if abs(first_fb) >= period:
        raise ModelError(f"the first error {first_fb:g} s is a whole reference cycle or more")

    run = _Run(loop, state)
    up = down = False
    reset_end = None
    fb_edges = []
    ref_count = 0
    now = min(0.0, first_fb)

    # Walk from event to event, each pump current held constant between them
    for _ in range(12 * cycles + 20):
        if len(fb_edges) >= cycles and ref_count >= cycles:
            break
        fixed_fb = None if fb_edges else first_fb
        following = min(time for time in (ref_count * period, fixed_fb, reset_end) if time is not None)
        current = (loop.pump.up if up else 0.0) - (loop.pump.down if down else 0.0)
        crossed = False
        if following > now:
            taken, crossed = run.run_to(current, following - now, loop.n if fb_edges else None)
            now = now + taken if crossed else following

        # Take the fb edge first, then the end of reset, then the ref edge
        if crossed or following == fixed_fb:
            run.phase = run.phase - loop.n if fb_edges else 0.0
            fb_edges.append(now)
            if up:
                up, down, reset_end = _reset(loop.pump, now)
            else:
                down = True
        elif following == reset_end:
            up = down = False
            reset_end = None
        else:
            ref_count += 1
            if down:
                up, down, reset_end = _reset(loop.pump, now)
            else:
                up = True
    else:
        raise ModelError(f"the loop gave {len(fb_edges)} fb edges in {ref_count} reference cycles")

    return np.array(fb_edges[:cycles]) - period * np.arange(cycles)


def _reset(pump, now):
    if pump.reset > 0:
        return True, True, now + pump.reset
    return False, False, None


# Band table from a few measured points

BAND_TERMS = 9


def _band_terms(band, volts):
    """log f terms: a cubic in band, with a slope and a curvature in vctrl that vary with band."""
    b, x = np.asarray(band, dtype=float), np.asarray(volts, dtype=float) - VMID
    return np.stack([b ** 0, b, b ** 2, b ** 3, x, x * b, x * b ** 2, x ** 2, x ** 2 * b], axis=-1)


def band_table(points, bands, vctrl=(WINDOW[0], VMID, WINDOW[1]), spread=5e-3):
    """Frequency of every band at each vctrl point, from measured points {(band, vctrl): hertz}.

    Every band scales the same split tail by a step of about 1.10, so log f is smooth over band and
    vctrl, and one fit of _band_terms by least squares carries it between the measured bands. A
    measured point keeps its own value. The lowest and highest bands must be measured at every
    point, so that nothing is extrapolated, and the fit must pass within spread of every measured
    point. Returns the table and the fit's largest relative residual.
    """
    bands, vctrl, points = _band_inputs(points, bands, vctrl)
    low, high = bands[0], bands[-1]
    keys = sorted(points)
    scaled = [(band - low) / (high - low) for band, _ in keys]
    terms = _band_terms(scaled, [volts for _, volts in keys])
    logs = np.log([points[key] for key in keys])
    coefficients, *_ = np.linalg.lstsq(terms, logs, rcond=None)
    residual = float(np.max(np.abs(np.expm1(terms @ coefficients - logs))))
    if residual > spread:
        raise ModelError(f"the band fit misses a measured point by {residual:.2%}, more than {spread:.2%}")

    def value(band, volts):
        if (band, volts) in points:
            return points[band, volts]
        return float(np.exp(_band_terms((band - low) / (high - low), volts) @ coefficients))
    return {band: tuple(value(band, volts) for volts in vctrl) for band in bands}, residual


# Temperature

def over_temperature(oscillator, celsius):
    """The oscillator at its own temperature and at each end of its drift table (an addition)."""
    celsius = _number("corner temperature", celsius)
    table = {celsius: oscillator}
    for end in oscillator.drift:
        if end != celsius:
            try:
                table[end] = oscillator.drifted(end)
            except ModelError as error:
                raise ModelError(f"at {end:g} C: {error}") from None
    return table


# Calibration as the logic does it

def window_count(oscillator, band, vctrl, n, fref=REFERENCE_HZ, most=False):
    """fb edges in the logic's 64-cycle count window with the band held at vctrl.

    The window's phase against fb decides whether it holds the whole number of fb periods in it or
    one edge more. The least count is returned, or with most the largest, which is one more unless
    the window spans a whole number of fb periods.
    """
    vctrl, n, fref = _count_inputs(oscillator, vctrl, n, fref)
    cycles = COUNT_CYCLES * oscillator.frequency(band, vctrl) / (n * fref)
    return math.ceil(cycles - 1e-9) if most else math.floor(cycles + 1e-9)


def band_search(oscillator, vmid, n, fref=REFERENCE_HZ, most=False):
    """Band that the logic's search keeps with vctrl preset to vmid, and the counts it took.

    A binary search sets each bit of the band index while the count stays at 64 or below. The band
    found and the one above it are then compared, and the one whose count is nearer 64 is kept. A
    tie keeps the lower band. The count is the whole number of fb edges in the window, so the band
    kept need not be the one whose frequency is nearest n fref. most takes every count at its
    largest (window_count).
    """
    vmid, n, fref = _count_inputs(oscillator, vmid, n, fref)
    bands = sorted(oscillator.hertz)
    counts = {}

    def counted(index):
        if index not in counts:
            counts[index] = window_count(oscillator, bands[index], vmid, n, fref, most)
        return counts[index]

    # Search the bits, then compare the neighbour above
    found = 0
    for bit in reversed(range((len(bands) - 1).bit_length())):
        trial = found + (1 << bit)
        if trial < len(bands) and counted(trial) <= COUNT_CYCLES:
            found = trial
    miss = abs(counted(found) - COUNT_CYCLES)
    if found + 1 < len(bands) and abs(counted(found + 1) - COUNT_CYCLES) < miss:
        found += 1
    return bands[found], {bands[index]: count for index, count in sorted(counts.items())}


def calibration_room(oscillator_by_temperature, vmid_by_temperature, shift):
    """Least room in percent left for the lock point after calibration, over every band at -40 and 125 C.

    Calibration leaves the lock point up to half a band step from vmid, one count of the 64-cycle
    window further, and the relative frequency shift that fast's fall leaves further still. Each
    side of vmid is held against the tuning to its window end, with the step to the neighbouring band
    on that side. An end band takes the ratio to its one neighbour on its open side as well. The lock
    point can land on either side, so the nearer end sets the figure.
    """
    table, vmids = _temperature_tables(oscillator_by_temperature, vmid_by_temperature, "calibration_room")
    shift = abs(_number("fast-fall shift", shift))
    rows = []
    for celsius in TEMPERATURES:
        oscillator = _oscillator_at(table, celsius)
        vmid = _vmid_at(vmids, celsius)
        bands = sorted(oscillator.hertz)
        for index, band in enumerate(bands):
            centre = oscillator.frequency(band, vmid)
            below, above = _step_ratios(oscillator, bands, index, vmid)
            down = 1 - oscillator.frequency(band, WINDOW[0]) / centre
            up = oscillator.frequency(band, WINDOW[1]) / centre - 1
            for side, tuning, half_step in (("below", down, abs(1 - below) / 2), ("above", up, abs(above - 1) / 2)):
                room = tuning - half_step - 1 / COUNT_CYCLES - shift
                rows.append({"celsius": celsius, "band": band, "side": side, "vmid_v": vmid,
                             "tuning_pct": 100 * tuning, "half_step_pct": 100 * half_step, "room_pct": 100 * room})

    worst = min(rows, key=lambda row: row["room_pct"])
    return {"room_pct": worst["room_pct"], "band": worst["band"], "celsius": worst["celsius"],
            "side": worst["side"], "vmid_v": worst["vmid_v"], "rows": rows}


def temperature_ramp(oscillator_by_temperature, vmid_by_temperature, pump, filter, n, fref=REFERENCE_HZ, steps=166):
    """Calibrate at each end of -40 to 125 C, ramp the die to the other end and back.

    oscillator_by_temperature maps a temperature in C to the oscillator there (over_temperature
    makes it from one oscillator and its drift), and vmid_by_temperature the measured vmid. Between
    entries each table point and vmid follow a straight line in temperature, and steps sets the
    points of each leg. Calibration is band_search at the start temperature's vmid. Die temperature
    moves over milliseconds and the loop settles in about half a microsecond, so the loop is
    quasi-static: at each temperature vctrl sits where the band runs at n fref. Each case also gives
    the least phase margin at its two vctrl extremes, where those lie inside the window.

    The logic's window can count one fb edge more than window_count's least, so each end is searched
    with the least counts and with the largest, and the case nearer a window edge is kept.
    """
    table, vmids = _temperature_tables(oscillator_by_temperature, vmid_by_temperature, "temperature_ramp")
    n, fref = _ramp_inputs(pump, filter, n, fref, steps)
    low, high = TEMPERATURES

    # Calibrate at each end with both counts, then ramp across and back
    legs = np.concatenate([np.linspace(0, 1, steps), np.linspace(1, 0, steps)[1:]])
    cases = []
    for start, finish in ((low, high), (high, low)):
        vmid = _vmid_at(vmids, start)
        searches = {search: band_search(_oscillator_at(table, start), vmid, n, fref, most)[0]
                    for search, most in (("least count", False), ("least count + 1", True))}
        ramps = {}
        for search, band in searches.items():
            if band not in ramps:
                ramps[band] = _ramp_case(table, band, start, finish, legs, pump, filter, n, fref)
        search = min(searches, key=lambda key: ramps[searches[key]]["margin_v"])
        cases.append({"calibrated_c": start, "vmid_v": vmid, "band": searches[search], "search": search,
                      "bands": searches} | ramps[searches[search]])

    # Name the case nearest a window edge
    worst = min(cases, key=lambda case: case["margin_v"])
    low_side = worst["vctrl_min"] - WINDOW[0] <= WINDOW[1] - worst["vctrl_max"]
    extreme = worst["vctrl_min"] if low_side else worst["vctrl_max"]
    counted = "" if len(set(worst["bands"].values())) == 1 else f" on the {worst['search']}"
    summary = (f"calibrated at {worst['calibrated_c']:g} C (vmid {worst['vmid_v']:.3f} V) in band {worst['band']}"
               f"{counted} (vctrl {worst['vctrl_calibrated']:.3f} V), vctrl reaches {extreme:.3f} V")
    return {"held": all(case["held"] for case in cases),
            "vctrl_min": min(case["vctrl_min"] for case in cases),
            "vctrl_max": max(case["vctrl_max"] for case in cases),
            "margin_v": worst["margin_v"],
            "worst_case": summary,
            "cases": cases}


def _ramp_case(table, band, start, finish, legs, pump, filter, n, fref):
    """vctrl over one ramp in one band, its extremes and margin, and the least phase margin at them."""
    path = []
    for share in legs:
        oscillator = _oscillator_at(table, start + (finish - start) * share)
        path.append((oscillator.solve(band, n * fref), oscillator))
    (smallest, at_smallest), (largest, at_largest) = min(path, key=lambda p: p[0]), max(path, key=lambda p: p[0])
    margin = min(smallest - WINDOW[0], WINDOW[1] - largest)
    degrees = None
    if margin >= 0:
        degrees = min(phase_margin(Loop(oscillator, pump, filter, band, n, fref), volts)[0]
                      for volts, oscillator in ((smallest, at_smallest), (largest, at_largest)))
    return {"vctrl_calibrated": path[0][0], "vctrl_min": smallest, "vctrl_max": largest, "margin_v": margin,
            "held": margin >= 0, "pm_min_deg": degrees}


def _oscillator_at(table, celsius):
    """The oscillator at celsius, each table point on a straight line between the tabled temperatures."""
    temperatures = sorted(table)
    first = table[temperatures[0]]
    bands = sorted(set.intersection(*(set(oscillator.hertz) for oscillator in table.values())))
    hertz = {band: tuple(np.interp(celsius, temperatures, [table[t].hertz[band][index] for t in temperatures])
                         for index in range(3)) for band in bands}
    return Oscillator(first.vctrl, hertz, first.servo_hz, first.kvdd)


def _step_ratios(oscillator, bands, index, vmid):
    """f(b - 1) / f(b) and f(b + 1) / f(b) at vmid, an end band mirroring the ratio to its one neighbour."""
    centre = oscillator.frequency(bands[index], vmid)
    below = oscillator.frequency(bands[index - 1], vmid) / centre if index > 0 else None
    above = oscillator.frequency(bands[index + 1], vmid) / centre if index + 1 < len(bands) else None
    return below or 1 / above, above or 1 / below


def _vmid_at(vmids, celsius):
    temperatures = sorted(vmids)
    return float(np.interp(celsius, temperatures, [vmids[t] for t in temperatures]))


# Parameters

@dataclass
class Oscillator:
    """Tuning table of every band, servo lag, supply gain and drift at one corner.

    kvdd is in Hz/V. drift maps an end temperature (C) to the relative frequency change at fixed
    codes from the corner's own temperature, and may be left out. A change is one number for every
    band and point, or a table {band: (change at each vctrl point)} measured in some bands: a band
    between two measured ones takes the straight line between them, point by point, and a band
    outside them takes the nearest. An infinite servo_hz drops the servo pole.
    """
    vctrl: tuple
    hertz: dict
    servo_hz: float
    kvdd: float
    drift: dict = field(default_factory=dict)

    def __post_init__(self):
        self.vctrl = _points("vctrl", self.vctrl)
        if not self.vctrl[0] < self.vctrl[1] < self.vctrl[2]:
            raise ModelError(f"vctrl points {self.vctrl} are not increasing")
        if not isinstance(self.hertz, dict) or not self.hertz:
            raise ModelError("the oscillator has no band table")

        # Check each band's curve
        table = {}
        for band, values in self.hertz.items():
            try:
                key = int(band)
            except (TypeError, ValueError):
                raise ModelError(f"band {band!r} is not a whole number") from None
            if key != float(band):
                raise ModelError(f"band {band!r} is not a whole number")
            if key in table:
                raise ModelError(f"band {key} is given twice")
            if values is None:
                raise ModelError(f"band {key} has no table")
            points = _points(f"band {key}", values)
            if min(points) <= 0:
                raise ModelError(f"band {key} holds a frequency that is not positive: {points}")
            table[key] = points
        self.hertz = dict(sorted(table.items()))
        self._fits = {band: np.polyfit(self.vctrl, points, 2) for band, points in self.hertz.items()}
        for band in self.hertz:
            low, high = self.gain(band, self.vctrl[0]), self.gain(band, self.vctrl[-1])
            floor = 1e-3 * self.hertz[band][1]
            if not (low > floor and high > floor):
                raise ModelError(f"band {band} frequency is not rising over {self.vctrl[0]:g} to "
                                 f"{self.vctrl[-1]:g} V: {self.hertz[band]}")

        self.servo_hz = _number("servo_hz", self.servo_hz, positive=True, finite=False)
        self.kvdd = _number("kvdd", self.kvdd)
        if not isinstance(self.drift, dict):
            raise ModelError("drift is not a table of temperature to relative change")
        self.drift = {_number("drift temperature", celsius): self._drift_entry(celsius, change)
                      for celsius, change in self.drift.items()}

    def _drift_entry(self, celsius, change):
        """One end's change: a number, or {band: three changes} over bands of the table."""
        if not isinstance(change, dict):
            return _number(f"drift at {celsius} C", change, least=-0.5)
        if not change:
            raise ModelError(f"the drift at {celsius} C has no band")
        entry = {}
        for band, values in change.items():
            if band not in self.hertz:
                raise ModelError(f"the drift at {celsius} C names band {band!r}, which has no table")
            entry[band] = _points(f"drift at {celsius} C in band {band}", values)
            if min(entry[band]) < -0.5:
                raise ModelError(f"the drift at {celsius} C in band {band} falls below -0.5: {entry[band]}")
        return dict(sorted(entry.items()))

    def drift_at(self, end, band):
        """Relative change at each vctrl point of band from the corner's temperature to end."""
        if end not in self.drift:
            raise ModelError(f"the oscillator has no drift to {end:g} C")
        change = self.drift[end]
        if not isinstance(change, dict):
            return (change,) * len(self.vctrl)
        # np.interp holds the nearest measured band's changes outside them
        measured = list(change)
        return tuple(float(np.interp(band, measured, [change[key][index] for key in measured]))
                     for index in range(len(self.vctrl)))

    def drifted(self, end):
        """The oscillator at the end temperature end of its drift table (an addition)."""
        hertz = {band: tuple(f * (1 + c) for f, c in zip(points, self.drift_at(end, band)))
                 for band, points in self.hertz.items()}
        return Oscillator(self.vctrl, hertz, self.servo_hz, self.kvdd, dict(self.drift))

    def _coefficients(self, band):
        if band not in self.hertz:
            raise ModelError(f"band {band} has no table (bands {sorted(self.hertz)})")
        return self._fits[band]

    def frequency(self, band, vctrl):
        """Frequency in Hz on the quadratic through the band's three points."""
        a, b, c = self._coefficients(band)
        return float((a * vctrl + b) * vctrl + c)

    def gain(self, band, vctrl):
        """Tuning gain d frequency / d vctrl in Hz/V."""
        a, b, _ = self._coefficients(band)
        return float(2 * a * vctrl + b)

    def solve(self, band, target):
        """Control voltage at which the band runs at target Hz (an addition).

        Outside the table the curve is carried on by a straight line with the end gain, so that a
        voltage beyond the window is still reported.
        """
        target = _number("target frequency", target, positive=True)
        low, high = self.vctrl[0], self.vctrl[-1]
        if target <= self.frequency(band, low):
            return low + (target - self.frequency(band, low)) / self.gain(band, low)
        if target >= self.frequency(band, high):
            return high + (target - self.frequency(band, high)) / self.gain(band, high)

        # Bisect inside the table, where the curve rises
        for _ in range(80):
            middle = (low + high) / 2
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2


@dataclass
class Pump:
    """UP and DN currents in A.

    reset is an addition: the time in s for which UP and DN are both on after the later edge of a
    cycle (the PFD's reset pulse). It only moves step_response, and defaults to none.
    """
    up: float
    down: float
    reset: float = 0.0

    def __post_init__(self):
        self.up = _number("pump up", self.up, positive=True)
        self.down = _number("pump down", self.down, positive=True)
        self.reset = _number("pump reset", self.reset, least=0.0)

    @property
    def mean(self):
        return (self.up + self.down) / 2


@dataclass
class Filter:
    """R1 in series with C1, C2 across, at the run's corner."""
    r1: float
    c1: float
    c2: float

    def __post_init__(self):
        self.r1 = _number("filter r1", self.r1, positive=True)
        self.c1 = _number("filter c1", self.c1, positive=True)
        self.c2 = _number("filter c2", self.c2, positive=True)

    @property
    def series(self):
        return self.c1 * self.c2 / (self.c1 + self.c2)

    def impedance(self, s):
        """Z(s) from the pump current to vctrl (an addition)."""
        return filter_impedance(self, np.asarray(s, dtype=complex))


@dataclass
class Loop:
    oscillator: Oscillator
    pump: Pump
    filter: Filter
    band: int
    n: float
    fref: float = REFERENCE_HZ

    def __post_init__(self):
        for name, kind in (("oscillator", Oscillator), ("pump", Pump), ("filter", Filter)):
            if not isinstance(getattr(self, name), kind):
                raise ModelError(f"{name} is not a {kind.__name__}")
        if self.band not in self.oscillator.hertz:
            raise ModelError(f"band {self.band} has no table (bands {sorted(self.oscillator.hertz)})")
        self.n = _number("divide ratio", self.n, positive=True)
        self.fref = _number("reference frequency", self.fref, positive=True)


@dataclass
class State:
    """A run's measured state at the first compared cycle.

    error is t_fb - t_ref of that cycle in s. vctrl and vc1 hold just before the cycle's pump pulse
    starts, at the earlier of its ref and fb edges. offset is (f_fb - fref) / fref there, so a
    positive offset makes the error fall from cycle to cycle.
    """
    error: float
    vctrl: float
    vc1: float
    offset: float

    def __post_init__(self):
        self.error = _number("state error", self.error)
        self.vctrl = _number("state vctrl", self.vctrl)
        self.vc1 = _number("state vc1", self.vc1)
        self.offset = _number("state offset", self.offset, least=-0.5)


# Input checks

class ModelError(ValueError):
    """A parameter is missing, garbled or out of its range, or the loop cannot be solved."""


def _number(name, value, positive=False, least=None, finite=True):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if math.isnan(number):
        raise ModelError(f"{name} is not a number")
    if positive and not number > 0:
        raise ModelError(f"{name} must be positive, not {number:g}")
    if least is not None and number < least:
        raise ModelError(f"{name} must be at least {least:g}, not {number:g}")
    if finite and math.isinf(number):
        raise ModelError(f"{name} is not finite")
    return number


def _hertz(hertz, signed=False):
    try:
        hertz = np.atleast_1d(np.asarray(hertz, dtype=float))
    except (TypeError, ValueError):
        raise ModelError("the frequencies are not numbers") from None
    if hertz.ndim != 1 or hertz.size == 0 or not np.all(np.isfinite(hertz)):
        raise ModelError("frequencies must be a list of numbers")
    if np.any(hertz == 0) if signed else np.any(hertz <= 0):
        raise ModelError("frequencies must be positive" if not signed else "a frequency is zero")
    return hertz


def _points(name, values, count=3):
    try:
        points = tuple(_number(name, value) for value in values)
    except TypeError:
        raise ModelError(f"{name} is not a sequence of numbers: {values!r}") from None
    if len(points) != count:
        raise ModelError(f"{name} has {len(points)} points, {count} needed")
    return points


def _gain_and_frequency(loop, vctrl):
    vctrl = _number("vctrl", vctrl)
    gain = loop.oscillator.gain(loop.band, vctrl)
    if not gain > 0:
        raise ModelError(f"band {loop.band} has no rising gain at {vctrl:g} V")
    return gain, loop.oscillator.frequency(loop.band, vctrl)


def _band_inputs(points, bands, vctrl):
    """Bands, vctrl points and {(band, vctrl): hertz} for band_table, each checked."""
    try:
        bands = sorted({int(band) for band in bands})
    except (TypeError, ValueError):
        raise ModelError(f"bands are not whole numbers: {bands!r}") from None
    vctrl = _points("vctrl", vctrl)
    if not isinstance(points, dict) or not points:
        raise ModelError("band_table needs measured points {(band, vctrl): hertz}")
    checked = {}
    for key, hertz in points.items():
        try:
            band, volts = key
        except (TypeError, ValueError):
            raise ModelError(f"a measured point is keyed {key!r}, not (band, vctrl)") from None
        if band not in bands:
            raise ModelError(f"a measured point lies in band {band!r}, outside bands {bands}")
        matches = [point for point in vctrl if abs(point - _number("vctrl", volts)) < 1e-9]
        if not matches:
            raise ModelError(f"a measured point lies at {volts!r} V, not at one of {vctrl}")
        checked[band, matches[0]] = _number(f"band {band} at {volts} V", hertz, positive=True)
    measured = {band for band, _ in checked}
    for band in (bands[0], bands[-1]):
        if any((band, volts) not in checked for volts in vctrl):
            raise ModelError(f"band {band} is an end band and must be measured at every vctrl point")
    if len(measured) < 4 or len(checked) < BAND_TERMS + 3:
        raise ModelError(f"{len(checked)} points in {len(measured)} bands; the fit needs {BAND_TERMS + 3} "
                         "points in four bands or more")
    return bands, vctrl, checked


def _count_inputs(oscillator, vctrl, n, fref):
    if not isinstance(oscillator, Oscillator):
        raise ModelError("a count needs an Oscillator")
    return (_number("vctrl", vctrl), _number("divide ratio", n, positive=True),
            _number("reference frequency", fref, positive=True))


def _temperature_tables(oscillator_by_temperature, vmid_by_temperature, name):
    """Oscillators and vmid by temperature, each covering -40 to 125 C, with their bands in common."""
    low, high = TEMPERATURES
    if not isinstance(oscillator_by_temperature, dict) or len(oscillator_by_temperature) < 2:
        raise ModelError(f"{name} needs oscillators at two or more temperatures")
    table = {}
    for celsius, oscillator in oscillator_by_temperature.items():
        if not isinstance(oscillator, Oscillator):
            raise ModelError(f"the entry at {celsius} C is not an Oscillator")
        table[_number("temperature", celsius)] = oscillator
    temperatures = sorted(table)
    if temperatures[0] > low or temperatures[-1] < high:
        raise ModelError(f"oscillators cover {temperatures[0]:g} to {temperatures[-1]:g} C, not {low:g} to {high:g} C")
    first = table[temperatures[0]]
    if any(oscillator.vctrl != first.vctrl for oscillator in table.values()):
        raise ModelError("the oscillators over temperature are tabled at different control voltages")
    bands = set.intersection(*(set(oscillator.hertz) for oscillator in table.values()))
    if len(bands) < 2:
        raise ModelError(f"{len(bands)} band(s) have a table at every temperature, two or more needed")

    if not isinstance(vmid_by_temperature, dict) or not vmid_by_temperature:
        raise ModelError(f"{name} needs vmid by temperature")
    vmids = {_number("vmid temperature", celsius): _number(f"vmid at {celsius} C", volts, positive=True)
             for celsius, volts in vmid_by_temperature.items()}
    if min(vmids) > low or max(vmids) < high:
        raise ModelError(f"vmid covers {min(vmids):g} to {max(vmids):g} C, not {low:g} to {high:g} C")
    return table, vmids


def _ramp_inputs(pump, filter, n, fref, steps):
    if not isinstance(pump, Pump) or not isinstance(filter, Filter):
        raise ModelError("temperature_ramp needs a Pump and a Filter")
    try:
        whole = int(steps) == steps and steps >= 2
    except (TypeError, ValueError):
        whole = False
    if not whole:
        raise ModelError(f"steps must be a whole number of two or more, not {steps!r}")
    return _number("divide ratio", n, positive=True), _number("reference frequency", fref, positive=True)
