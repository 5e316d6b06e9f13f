"""Oscillator measurements"""

import numpy as np

from .measure import MeasureError, _increasing, _number, _series

PHASES = 10


def spacing_errors(phase_times, period):
    """Spacing of each phase to the next, less a tenth of the period, for ten phases timed in any cycle."""
    times = _series("phase times", phase_times, PHASES)
    if times.size != PHASES:
        raise MeasureError(f"{times.size} phase times, {PHASES} needed")
    period = _number("period", period)
    if period <= 0:
        raise MeasureError(f"period {period:g} is not positive")

    # fold every step into one period
    following = np.roll(times, -1)
    steps = np.mod(following - times, period)
    errors = steps - period / PHASES
    if np.any(np.abs(errors) >= period / (2 * PHASES)):
        raise MeasureError("a phase is more than half a spacing from its place, so the order is wrong")
    return errors


def drift(frequencies, reference):
    """Relative change from the reference temperature to each other one, as {temperature: fraction}."""
    if reference not in frequencies:
        raise MeasureError(f"no frequency at the reference temperature {reference}")
    base = _number("reference frequency", frequencies[reference])
    if base <= 0:
        raise MeasureError("the reference frequency is not positive")
    changes = {}
    for temperature, value in frequencies.items():
        if temperature == reference:
            continue
        changes[temperature] = (_number("frequency", value) - base) / base
    if not changes:
        raise MeasureError("no temperature other than the reference")
    return changes


def drift_per_kelvin(changes, reference):
    """The relative change per kelvin (a slope, so cooling that raises the frequency is negative) of largest size."""
    if not changes:
        raise MeasureError("no drift to rate")
    rates = {}
    for temperature, change in changes.items():
        span = _number("temperature", temperature) - _number("reference", reference)
        if span == 0:
            raise MeasureError("a temperature equals the reference")
        rates[temperature] = _number("change", change) / span
    worst = max(rates, key=lambda temperature: abs(rates[temperature]))
    return rates[worst]


def lock_point(curves, volts, target):
    """Band whose middle point lies nearest the target, and the control voltage that reaches it there.

    curves maps each band to its frequencies at the control voltages in volts, which rise.
    """
    volts = _increasing("control voltages", _series("control voltages", volts, 2))
    if not curves:
        raise MeasureError("no bands")
    target = _number("target", target)
    middle = volts.size // 2
    checked = {}
    for band, frequencies in curves.items():
        values = _series(f"band {band}", frequencies, volts.size)
        if values.size != volts.size:
            raise MeasureError(f"band {band} has {values.size} frequencies for {volts.size} control voltages")
        if np.any(values <= 0):
            raise MeasureError(f"band {band} holds a frequency that is not positive")
        checked[band] = _increasing(f"band {band}", values)

    # pick the band as the search does, then interpolate inside it
    band = min(checked, key=lambda key: abs(np.log(checked[key][middle] / target)))
    values = checked[band]
    if not values[0] <= target <= values[-1]:
        raise MeasureError(f"band {band} spans {values[0] / 1e6:.1f} to {values[-1] / 1e6:.1f} MHz, "
                           f"which misses {target / 1e6:.1f} MHz")
    return band, float(np.interp(target, values, volts))


def servo_pole(reference_edges, stepped_edges, step_time, least_edges=4, tolerance=1e-12):
    """Time constant, old and new frequency of a step, from two runs alike up to step_time.

    One run has the step and the other has not, so their common start-up drift cancels in the
    difference s_n - r_n. Once the response has settled that difference grows as
    -(df / f) ((t - ts) - tau), and the lag tau is the single pole's time constant.
    """
    reference = _increasing("reference edges", _series("reference edges", reference_edges, 3 * least_edges))
    stepped = _increasing("stepped edges", _series("stepped edges", stepped_edges, 3 * least_edges))
    step_time = _number("step time", step_time)
    count = min(reference.size, stepped.size)
    reference, stepped = reference[:count], stepped[:count]

    # the runs must agree before the step
    before = reference < step_time
    if before.sum() < 2 or np.any(np.abs(stepped[before] - reference[before]) > tolerance):
        raise MeasureError("the two runs differ before the step, or the step comes too early")
    since = reference[~before] - step_time
    lead = stepped[~before] - reference[~before]
    if since.size < 2 * least_edges:
        raise MeasureError(f"{since.size} edges after the step, {2 * least_edges} needed")

    # fit the settled line, moving its start to four time constants
    start, tau = since[-1] / 2, None
    for _ in range(20):
        late = since >= start
        if late.sum() < least_edges:
            fitted = f" ({tau:.3g} s)" if tau is not None else ""
            raise MeasureError(f"the record ends {since[-1]:.3g} s after the step, too soon for its "
                               f"time constant{fitted}")
        slope, intercept = np.polyfit(since[late], lead[late], 1)
        if slope == 0:
            raise MeasureError("the frequency did not move, so there is no pole to fit")
        tau = -intercept / slope
        if tau < 0:
            raise MeasureError(f"the edges lead an instantaneous step by {-tau:.3g} s, which no pole gives")
        if start >= 4 * tau:
            break
        start = 4 * tau
    else:
        raise MeasureError("the settled line did not converge")

    gain = -slope
    if abs(gain) < 1e-5:
        raise MeasureError("the frequency did not move, so there is no pole to fit")
    frequency = (late.sum() - 1) / (reference[~before][late][-1] - reference[~before][late][0])
    return tau, frequency, frequency * (1 + gain)
