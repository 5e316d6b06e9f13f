"""Bias path measurements"""

import math
import re

import numpy as np

from .measure import MeasureError

# Source groups of the bias path, by instance name inside each block
GROUPS = {
    "rdeg": ("xringbias.xrdeg",),
    "vtoi": ("xringbias.xvtoictrl", "xringbias.xvtoimid", "xringbias.xsinkctrl", "xringbias.xsinkmid",
             "xringbias.xrefdiode"),
    "mirror": ("xringbias.xtopdiode", "xringbias.xbase", "xringbias.xseg", "xringbias.xswitch",
               "xringbias.xmirrorcasc", "xringbias.xcp"),
    "vbn": ("xringbias.xvbndiode", "xringbias.xvbncopy"),
    "vbs": ("xringbias.xstat", "xringbias.xvbsdiode", "xringbias.xrvbs", "xringbias.xbypvbs"),
    "reference": ("xbias.",),
    "vmid": ("xringbias.xmid", "xringbias.xrmid", "xringbias.xcmid", "xringbias.xrvmid", "xringbias.xbypvmid"),
    "swing": ("xringbias.xswing", "xringbias.xrswing", "xringbias.xrvlow", "xringbias.xbypvlow"),
    "control": ("xringbias.xdecode", "xringbias.xeninv", "xringbias.xrefoff", "xringbias.xtopoff",
                "xringbias.xvbnoff", "xringbias.xvbsoff", "xringbias.xfastinv"),
}

# blocks whose every instance must fall in a group
BLOCKS = ("xringbias.", "xbias.")

# Source groups of the control path's noise at vpl
# The bias path's groups, with the swing group named after its line, and the ring core's devices.
# The noise deck's diode on the pump's share of the reference is counted with the reference.
CONTROL_GROUPS = {name: GROUPS[name] for name in ("rdeg", "vtoi", "mirror", "vbn", "vbs")} | {
    "vlow": GROUPS["swing"],
    "vmid": GROUPS["vmid"],
    "reference": GROUPS["reference"] + ("xcpdiode",),
    "replica": ("xring.xrep",),
    "servo": ("xring.xshift", "xring.xamp"),
    "ring": ("xring.xstage",),
    "control": GROUPS["control"],
}
CONTROL_BLOCKS = ("xringbias.", "xbias.", "xring.", "xcpdiode")

# One device total in ngspice's noise plot, for example
# onoise.m.xringbias.xbase.msky130_fd_pr__pfet_01v8 = 1.2e-12 or onoise_r.xringbias.xrdeg.rbody = 3e-13
_MOSFET = re.compile(r"^\s*onoise\.m\.(\S+)\.m[a-z0-9_]+\s*=\s*(\S+)\s*$", re.I)
_RESISTOR = re.compile(r"^\s*onoise_r\.(\S+)\.(r[a-z]+)\s*=\s*(\S+)\s*$", re.I)
_FREQUENCY = re.compile(r"^\s*frequency\s*=\s*(\S+)\s*$")
_TOTAL = re.compile(r"^\s*(onoise_spectrum|inoise_spectrum)\s*=\s*(\S+)\s*$", re.I)


def _value(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"not a number in {line.strip()!r}") from None
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"not a noise density in {line.strip()!r}")
    return value


def contributions(log):
    """Device totals and the output and input totals that 'print all' gives after each single-frequency noise run.

    Returns {frequency: {instance: V/rtHz}} and {frequency: (onoise, inoise)}.
    """
    found = {}
    totals = {}
    current = None
    for line in log.splitlines():
        mark = _FREQUENCY.match(line)
        if mark:
            current = _value(mark[1], line)
            if current in found:
                raise MeasureError(f"frequency {current:g} Hz appears twice")
            found[current] = {}
            totals[current] = {}
            continue
        if current is None:
            continue
        total = _TOTAL.match(line)
        if total:
            totals[current][total[1].lower()] = _value(total[2], line)
            continue
        device = _MOSFET.match(line)
        resistor = _RESISTOR.match(line)
        if device:
            name, value = device[1].lower(), _value(device[2], line)
        elif resistor:
            name, value = resistor[1].lower(), _value(resistor[3], line)
        else:
            continue
        # A resistor prints its body and its heads, which add as powers.
        found[current][name] = math.hypot(found[current].get(name, 0.0), value)
    if not found:
        raise MeasureError("no 'frequency =' line in the noise output")
    for frequency, table in found.items():
        if not table:
            raise MeasureError(f"no device noise printed at {frequency:g} Hz")
        pair = totals[frequency]
        if set(pair) != {"onoise_spectrum", "inoise_spectrum"} or pair["inoise_spectrum"] == 0:
            raise MeasureError(f"the output and input totals at {frequency:g} Hz are missing or zero")
        totals[frequency] = (pair["onoise_spectrum"], pair["inoise_spectrum"])
    return found, totals


def group(table, groups=GROUPS, blocks=BLOCKS):
    """Sum one frequency's contributions as powers into the named groups.

    Every instance whose name starts with one of blocks must fall in exactly one group.
    """
    sums = {name: 0.0 for name in groups}
    for instance, value in table.items():
        names = [name for name, prefixes in groups.items() if any(instance.startswith(prefix) for prefix in prefixes)]
        if len(names) > 1:
            raise MeasureError(f"{instance} falls in groups {names}")
        if names:
            sums[names[0]] += value ** 2
        elif instance.startswith(tuple(blocks)):
            raise MeasureError(f"{instance} is in no source group")
    return {name: math.sqrt(power) for name, power in sums.items()}


def settle_time(time, value, start, final, tolerance, stop=None):
    """Time from start until value last leaves final +/- tolerance x |final| before stop.

    Returns 0 when the value is already inside the band at start. Raises when the trace does not
    reach stop or ends outside the band.
    """
    time, value = _trace(time, value, strict=False)
    if not (tolerance > 0 and math.isfinite(final) and final != 0):
        raise MeasureError("the tolerance must be positive and the final value finite and non-zero")
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is outside the trace")

    # Find the last sample outside the band
    inside = np.abs(value - final) <= tolerance * abs(final)
    window = (time >= start) & (time <= stop)
    outside = np.nonzero(window & ~inside)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > stop:
        raise MeasureError(f"the value is still outside {tolerance:g} of {final:g} at {stop:g} s")

    # Interpolate the crossing back into the band
    edge = final + math.copysign(tolerance * abs(final), value[last] - final)
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def _trace(time, value, strict=True):
    """time and value as arrays, refused unless one-dimensional, of one length, finite and with time
    increasing (or, unless strict, not decreasing)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the trace holds a value that is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0) if strict else np.any(steps < 0):
        raise MeasureError("time must increase" if strict else "time must not decrease")
    return time, value


def _mean(time, value, start, stop):
    """Samples from start to stop, the ends interpolated, and their time-weighted mean."""
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(span, time, value)
    return samples, float(np.trapezoid(samples, span) / (stop - start))


def final_level(time, value, span, tolerance):
    """Time-weighted mean of value over the last span of the trace, refused when the value moves away
    from it by more than tolerance x |mean| within the span."""
    time, value = _trace(time, value)
    if not (span > 0 and tolerance > 0 and time[0] <= time[-1] - span):
        raise MeasureError(f"a span of {span:g} s and a tolerance of {tolerance:g} do not fit the trace")
    samples, level = _mean(time, value, time[-1] - span, time[-1])
    if np.max(np.abs(samples - level)) > tolerance * abs(level):
        raise MeasureError(f"the value still moves by more than {tolerance:g} of {level:g} over the last {span:g} s")
    return level


def step_settle_time(time, value, start, stop, span, tolerance):
    """Time from a step at start until value last leaves its new level by more than tolerance x the
    step, before stop, and the step itself.

    The old level is the mean over span before start, the new one the mean over span before stop.
    Raises when either level moves by more than the band within its span, because the step is then
    not clean, and when the step is zero.
    """
    time, value = _trace(time, value)
    if not (span > 0 and tolerance > 0):
        raise MeasureError("the span and the tolerance must be positive")
    if not time[0] <= start - span < start < stop - span < stop <= time[-1]:
        raise MeasureError(f"the step from {start:g} to {stop:g} s with {span:g} s spans is outside the trace")

    # Take both levels and check that each is flat
    old, before = _mean(time, value, start - span, start)
    new, after = _mean(time, value, stop - span, stop)
    step = after - before
    if step == 0:
        raise MeasureError(f"no step at {start:g} s")
    band = tolerance * abs(step)
    for name, samples, level in (("old", old, before), ("new", new, after)):
        if np.max(np.abs(samples - level)) > band:
            raise MeasureError(f"the {name} level of the step at {start:g} s moves by more than "
                               f"{tolerance:g} of the step within its span")

    return settle_time(time, value, start, after, band / abs(after), stop=stop), step


def departure(time, value, start, stop, span):
    """Largest distance of value from its mean over span before start, from start to stop, as a
    fraction of that mean."""
    time, value = _trace(time, value)
    if not (span > 0 and time[0] <= start - span and start < stop <= time[-1]):
        raise MeasureError(f"the window from {start:g} to {stop:g} s with a {span:g} s span is outside the trace")
    _, level = _mean(time, value, start - span, start)
    if level == 0:
        raise MeasureError(f"the level before {start:g} s is zero")
    samples, _ = _mean(time, value, start, stop)
    return float(np.max(np.abs(samples - level)) / abs(level))


def largest(figures, names):
    """The largest of the named figures, each of which must be there and a finite number."""
    if not names:
        raise MeasureError("no figures to take the largest of")
    values = []
    for name in names:
        if name not in figures:
            raise MeasureError(f"no figure {name}")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number: {value!r}")
        values.append(value)
    return max(values)


def relative_change(low, high, step):
    """(high - low) / (mean x 2 step): the per-volt change between two points 2 step apart."""
    for name, number in (("low", low), ("high", high), ("step", step)):
        if not (isinstance(number, (int, float)) and math.isfinite(number)):
            raise MeasureError(f"{name} is not a finite number: {number!r}")
    if step <= 0 or low + high == 0:
        raise MeasureError("the step must be positive and the mean non-zero")
    return (high - low) / ((high + low) / 2) / (2 * step)




def temperature_ends(name, cold, hot):
    """Figures NAME_cold_v, NAME_hot_v and NAME_temp_range_mv of one line at the two temperature ends,
    the range being |hot - cold| in mV."""
    for label, number in (("cold", cold), ("hot", hot)):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise MeasureError(f"{name} at the {label} end is not a finite number: {number!r}")
    return {f"{name}_cold_v": float(cold), f"{name}_hot_v": float(hot),
            f"{name}_temp_range_mv": 1e3 * abs(hot - cold)}
