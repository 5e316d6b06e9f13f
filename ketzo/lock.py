"""Lock judgement of the two-run form"""

import numpy as np

from .measure import MeasureError, _increasing, _number, _series

HELD_CYCLES = 50
MAX_ERROR = 250e-12
MAX_SPAN = 5e-12
TREND_CYCLES = 3

# A step counts as corrected once a tenth of it is taken back, so rounding alone never passes.
LEAST_CORRECTION = 0.1


def cycle_errors(ref_rising, ref_falling, fb_rising):
    """Phase error and count of fb edges in every cycle between successive falling edges of ref.

    A cycle holds exactly one rising edge of ref. Its error is the fb edge minus that ref edge
    when the cycle holds one fb edge, and NaN otherwise.
    """
    rising = _increasing("ref rising edges", _series("ref rising edges", ref_rising, 1))
    falling = _increasing("ref falling edges", _series("ref falling edges", ref_falling, 2))
    fb = _increasing("fb rising edges", _series("fb rising edges", fb_rising, 0))

    # pair each window with its ref edge
    low, high = falling[:-1], falling[1:]
    first = np.searchsorted(rising, low, side="left")
    last = np.searchsorted(rising, high, side="left")
    if np.any(last - first != 1):
        bad = int(np.flatnonzero(last - first != 1)[0])
        raise MeasureError(f"cycle {bad} between ref falling edges holds {int(last[bad] - first[bad])} rising edges of ref")
    edge = rising[first]

    # count fb edges in each window
    # Windows are closed below and open above, so an edge on a falling edge of ref lands in one cycle.
    start = np.searchsorted(fb, low, side="left")
    stop = np.searchsorted(fb, high, side="left")
    counts = stop - start
    errors = np.full(low.size, np.nan)
    single = counts == 1
    errors[single] = fb[start[single]] - edge[single]
    return errors, counts


def settled(errors, counts, cycles=HELD_CYCLES, bound=MAX_ERROR, span=MAX_SPAN):
    """True when the last cycles each hold one fb edge, lie within bound, and span less than span."""
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if errors.ndim != 1 or errors.shape != counts.shape:
        raise MeasureError("errors and counts must be one-dimensional and of one length")
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} cycles, {cycles} needed")
    errors, counts = errors[-cycles:], counts[-cycles:]
    if np.any(counts != 1):
        return False
    if np.any(np.abs(errors) > bound):
        return False
    return bool(np.ptp(errors) < span)


def trend(errors, cycles=TREND_CYCLES):
    """Error at cycle 0 and its change a cycle, fitted over the first cycles."""
    head = _series("errors", errors, cycles)[:cycles]
    if cycles < 2:
        raise MeasureError("a trend needs two cycles or more")
    slope, intercept = np.polyfit(np.arange(cycles, dtype=float), head, 1)
    return float(intercept), float(slope)


def frequency_offset(errors, period, cycles=TREND_CYCLES):
    """Relative frequency offset of fb against ref from the trend of the first cycles (positive: fb fast)."""
    period = _number("period", period)
    if period <= 0:
        raise MeasureError("period must be positive")
    slope = trend(errors, cycles)[1]
    return -slope / (period + slope)


def step_correction(errors, step, step_cycle, cycles=TREND_CYCLES):
    """Deviation from the pre-step trend at the step cycle and at the last cycle.

    A positive step delays ref, so the error falls by about the step at step_cycle.
    """
    errors = _series("errors", errors, step_cycle + 2)
    step = _number("step", step)
    if step == 0:
        raise MeasureError("the step is zero")
    if step_cycle < cycles:
        raise MeasureError(f"the step comes at cycle {step_cycle}, before the {cycles} trend cycles end")
    intercept, slope = trend(errors, cycles)
    deviation = errors - (intercept + slope * np.arange(errors.size))
    return float(deviation[step_cycle]), float(deviation[-1])


def corrects_step(errors, step, step_cycle, cycles=TREND_CYCLES):
    """True when the step shows with its own sign and the loop has moved it toward zero by the last cycle."""
    first, final = step_correction(errors, step, step_cycle, cycles)
    if first * -step <= 0 or abs(first) < abs(step) / 2:
        return False
    return abs(final) <= (1 - LEAST_CORRECTION) * abs(first)


def lock_held(settling, transistor, step, step_cycle):
    """The two-run lock verdict and its parts.

    settling and transistor are (errors, counts) pairs from cycle_errors.
    """
    settle_errors, settle_counts = (np.asarray(item) for item in settling)
    run_errors, run_counts = (np.asarray(item) for item in transistor)
    parts = {
        "settling_counts": bool(np.all(settle_counts == 1)),
        "transistor_counts": bool(np.all(run_counts == 1)),
        "settled": settled(settle_errors, settle_counts),
    }
    parts["corrects"] = parts["transistor_counts"] and corrects_step(run_errors, step, step_cycle)
    return all(parts.values()), parts


def step_error_pct(measured, predicted, step):
    """Largest difference between measured and predicted errors, in percent of the step."""
    measured = _series("measured errors", measured, 1)
    predicted = _series("predicted errors", predicted, 1)
    if measured.size != predicted.size:
        raise MeasureError(f"{measured.size} measured and {predicted.size} predicted errors")
    step = _number("step", step)
    if step == 0:
        raise MeasureError("the step is zero")
    return float(np.max(np.abs(measured - predicted)) / abs(step) * 100)


def mean_power(t, current, start, stop, vdd):
    """Mean power drawn from a supply between start and stop; current is ngspice's i(source), negative when drawn."""
    t = _increasing("time", _series("time", t, 2))
    current = _series("current", current, 2)
    if t.size != current.size:
        raise MeasureError(f"time has {t.size} samples and the current {current.size}")
    start, stop, vdd = _number("start", start), _number("stop", stop), _number("vdd", vdd)
    inside = (t >= start) & (t <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    drawn = -np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return float(drawn * vdd)


def filter_values(hertz, admittance, rounds=40):
    """R1, C1 and C2 of R1 in series with C1, with C2 across, from admittances at rising frequencies.

    The lowest point gives C1 + C2, the highest C2, and the points above the lowest give R1.
    """
    hertz = _increasing("frequencies", _series("frequencies", hertz, 3))
    try:
        admittance = np.asarray(admittance, dtype=complex)
    except (TypeError, ValueError):
        raise MeasureError("the admittances are not numbers") from None
    if admittance.shape != hertz.shape:
        raise MeasureError(f"{hertz.size} frequencies and {admittance.size} admittances")
    if not np.all(np.isfinite(admittance)) or np.any(admittance.imag <= 0):
        raise MeasureError("an admittance is not capacitive")
    omega = 2 * np.pi * hertz
    total = admittance[0].imag / omega[0]
    c2 = 0.0
    for _ in range(rounds):
        series = 1 / (admittance - 1j * omega * c2)
        r1 = float(np.mean(series.real[1:]))
        c1 = total - c2
        branch = 1j * omega * c1 / (1 + 1j * omega * r1 * c1)
        c2 = float((admittance[-1] - branch[-1]).imag / omega[-1])
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"the fit gave R1 {r1:g}, C1 {c1:g}, C2 {c2:g}")
    return r1, c1, c2
