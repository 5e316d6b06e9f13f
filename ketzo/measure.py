"""Waveform measurements."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The input is missing, empty or garbled, so nothing can be measured."""


def _series(name, values, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a list of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} is not one-dimensional")
    if array.size < least:
        raise MeasureError(f"{name} has {array.size} values, {least} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def positive_hertz(name, hertz):
    """hertz as a float, or MeasureError unless it is a finite positive number."""
    value = _number(f"{name}: {hertz!r} Hz", hertz)
    if value <= 0:
        raise MeasureError(f"{name}: {value:g} Hz is not a frequency")
    return value


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    lines = [line.split() for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Check the header
    names = lines[0]
    if names[0].lower() != "time" or len(names) < 2:
        raise MeasureError(f"{path}: header {' '.join(names)!r} does not start with time and a vector")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: header repeats a name")
    if len(lines) < 2:
        raise MeasureError(f"{path} has no data")

    # Parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: data line {number} has {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: data line {number} holds a field that is not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    _increasing(f"{path}: time", table[:, 0])

    return {name: table[:, column] for column, name in enumerate(names)}


def edges(t, v, level, rising=True):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    t = _increasing("time", _series("time", t, 2))
    v = _series("signal", v, 2)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} samples and the signal {v.size}")
    level = _number("level", level)

    # Drop samples that sit on the level
    # A sample exactly on the level belongs to neither side, so a crossing through it is found once
    # between the last sample before it and the sample itself, and a touch that turns back is no crossing.
    side = np.sign(v - level)
    kept = np.flatnonzero(side)
    if kept.size < 2:
        return np.array([])
    before, after = kept[:-1], kept[1:]
    wanted = 1 if rising else -1
    changes = (side[before] == -wanted) & (side[after] == wanted)

    # Interpolate to the next sample
    start = before[changes]
    stop = start + 1
    fraction = (level - v[start]) / (v[stop] - v[start])
    return t[start] + fraction * (t[stop] - t[start])


def periods(edge_times):
    """Intervals between successive edges."""
    times = _increasing("edge times", _series("edge times", edge_times, 2))
    return np.diff(times)


def frequency(t, v, level, settle=0.0):
    """Mean frequency from the rising edges after time settle."""
    settle = _number("settle", settle)
    times = edges(t, v, level, rising=True)
    times = times[times > settle]
    if times.size < 3:
        raise MeasureError(f"{times.size} rising edges after {settle:g} s, 3 needed")
    return (times.size - 1) / (times[-1] - times[0])


def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus reference edge in every whole reference cycle, and the count of feedback edges there."""
    ref = _increasing("reference edges", _series("reference edges", ref_edges, 3))
    fb = _increasing("feedback edges", _series("feedback edges", fb_edges, 0))

    # Window each cycle between midpoints
    middle = ref[1:-1]
    low = (ref[:-2] + middle) / 2
    high = (middle + ref[2:]) / 2

    # Pick the nearest feedback edge in each window
    # Windows are closed below and open above, so an edge on a midpoint lands in exactly one cycle.
    first = np.searchsorted(fb, low, side="left")
    last = np.searchsorted(fb, high, side="left")
    counts = last - first
    errors = np.full(middle.size, np.nan)
    for k in np.flatnonzero(counts):
        offsets = fb[first[k]:last[k]] - middle[k]
        errors[k] = offsets[np.argmin(np.abs(offsets))]
    return errors, counts


def lock_held(ref_edges, fb_edges, cycles=50, max_error=250e-12, max_wander=20e-12):
    """True when the last reference cycles each hold one feedback edge, with a small and steady error."""
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles!r}")
    cycles = int(cycles)
    max_error = _number("max_error", max_error)
    max_wander = _number("max_wander", max_wander)

    errors, counts = phase_errors(ref_edges, fb_edges)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} whole reference cycles, {cycles} needed")
    errors, counts = errors[-cycles:], counts[-cycles:]

    # Check count, error and wander
    if np.any(counts != 1):
        return False
    if np.any(np.abs(errors) > max_error):
        return False
    return bool(np.all(np.abs(errors - errors.mean()) <= max_wander))


def zero_charge_offset(offsets, charges):
    """Offset at which the net charge crosses zero, interpolated between the samples around the sign change."""
    offsets = _series("offsets", offsets, 2)
    charges = _series("charges", charges, 2)
    if offsets.size != charges.size:
        raise MeasureError(f"{offsets.size} offsets and {charges.size} charges")

    # Sort by offset
    order = np.argsort(offsets, kind="stable")
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise MeasureError("an offset is repeated")

    # Collect every zero
    # A sample at exactly zero is a zero of its own, so both pairs around it are not counted again.
    zeros = list(offsets[charges == 0])
    sign = np.sign(charges)
    for k in np.flatnonzero(sign[:-1] * sign[1:] < 0):
        fraction = charges[k] / (charges[k] - charges[k + 1])
        zeros.append(offsets[k] + fraction * (offsets[k + 1] - offsets[k]))

    if not zeros:
        raise MeasureError("the charge does not change sign")
    if len(zeros) > 1:
        raise MeasureError(f"the charge crosses zero {len(zeros)} times")
    return float(zeros[0])


def band_figures(f_low, f_high):
    """Range and least overlap of the oscillator bands, given in band order in Hz."""
    low = _series("band low ends", f_low, 2)
    high = _series("band high ends", f_high, 2)
    if low.size != high.size:
        raise MeasureError(f"{low.size} low ends and {high.size} high ends")
    if np.any(low <= 0):
        raise MeasureError("a band's low end is not positive")
    if np.any(high <= low):
        raise MeasureError("a band's high end is not above its low end")
    _increasing("band low ends", low)

    # Compare neighbours over the narrower span
    span = high - low
    overlap = (high[:-1] - low[1:]) / np.minimum(span[:-1], span[1:]) * 100

    return {
        "fmin_mhz": float(low[0] / 1e6),
        "fmax_mhz": float(high[-1] / 1e6),
        "overlap_min_pct": float(overlap.min()),
        "fine_ratio_min": float((high / low).min()),
    }


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    array = _series("values", values, 1)
    return float(array[np.argmax(np.abs(array))])


def step_slope(t, ring, line, spans, least_edges=4):
    """Change of a ring's frequency over the change of a line's mean, for a step and its return.

    spans holds three (start, stop) windows: before the step, while it holds and after its return.
    Each window's frequency comes from the rising zero crossings of ring inside it, and the line's
    mean from the same cycles. The step's change is the middle window less the mean of the outer
    two, which takes out a drift that is linear in time. Returns (df in Hz, dline, slope in Hz per
    unit of the line, the line's level before and after the step).
    """
    t = _increasing("time", _series("time", t, 2))
    ring = _series("ring", ring, 2)
    line = _series("line", line, 2)
    if not t.size == ring.size == line.size:
        raise MeasureError(f"time has {t.size} samples, the ring {ring.size} and the line {line.size}")
    try:
        bounds = np.asarray(spans, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the spans are not pairs of numbers") from None
    if bounds.shape != (3, 2) or not np.all(np.isfinite(bounds)):
        raise MeasureError("three spans of (start, stop) are needed")
    if np.any(np.diff(bounds.ravel()) <= 0):
        raise MeasureError("the spans do not follow one another in time")

    crossings = edges(t, ring, 0.0)
    found = []
    for start, stop in bounds:
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        if inside.size < least_edges:
            raise MeasureError(f"{inside.size} ring cycles from {start:.4g} to {stop:.4g} s, {least_edges} needed")
        first, last = inside[0], inside[-1]
        grid = np.concatenate([[first], t[(t > first) & (t < last)], [last]])
        values = np.interp(grid, t, line)
        found.append(((inside.size - 1) / (last - first), np.trapezoid(values, grid) / (last - first)))

    (f0, v0), (f1, v1), (f2, v2) = found
    change, moved = f1 - (f0 + f2) / 2, v1 - (v0 + v2) / 2
    # a move within rounding of the line's level is no move
    if abs(moved) <= 1e-9 * max(abs(v0), abs(v1), abs(v2)):
        raise MeasureError("the line did not move, so there is no slope")
    return change, moved, change / moved, (v0 + v2) / 2
