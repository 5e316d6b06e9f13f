"""Loop model and lock on transistors"""

import argparse
import math
import os
import re
import resource
import string
import sys
import time

import numpy as np

from . import command
from .bias import held_cells
from .loop import Bench
from .. import held, lock, measure, model, oscillator, spice

ROOT = spice.ROOT
TARGET_HZ = 800e6
RATIO = 16
POINTS = (0.8, 1.0, 1.2)
BANDS = range(8)
# the top band, whose drift over temperature is measured at every point beside the lock band's
DRIFT_TOP = 7
PERIOD = 1 / model.REFERENCE_HZ

# filter admittance points, Hz
FILTER_HERTZ = (1e3, 300e3, 3e6, 100e6)

# settling run
# At ss the slow mode still moved the last 50 of 135 errors by 11 ps, so the run is longer.
SETTLE_CYCLES = 185
# A 50 ps ceiling left jumps of a few picoseconds in the settled error, because the fitted
# divider's edge is no breakpoint, and moved its mean by 22 ps, because the PFD's reset overlap
# sets it. Only the span around each ref edge needs fine steps, so a dummy PWL source puts a
# breakpoint every 50 ps from 1.5 ns before each ref edge to 1 ns after it, and the step may grow
# to 200 ps between those spans. At tt the run took 245 s of CPU against 817 s with a 20 ps
# ceiling everywhere, and the mean of the last 50 errors moved from 4.81 to 10.09 ps
# (doc/loop_timing.md).
SETTLE_STEP = 200e-12
SETTLE_GRID = 50e-12
SETTLE_BEFORE = 1.5e-9
SETTLE_AFTER = 1.0e-9
# every fb edge must lie this far inside its fine span
SETTLE_INSIDE = 100e-12
# count bound of the old 20 ps ceiling
SETTLE_FINEST = 20e-12
FB_START = 5e-9
INITIAL_STEP = 1e-9

# transistor run
RUN_CYCLES = 10
STEP_CYCLE = 3
REF_STEP = 0.75e-9
FIRST_EDGE_STOP = 60e-9
OFFSET_LIMIT = 2e-4
ATTEMPTS = 3
# The first-edge run holds vctrl at its preset and times the ring after it has started. When that
# frequency misses 800 MHz by more than half the offset limit, C1 and C2 are preset again before
# the transistor run, whose time it would waste: at tt and ss in the CI run of 5f5ae03 the first
# transistor run found +501 and +655 ppm and was repeated.
PREDICTED_LIMIT = OFFSET_LIMIT / 2
# The held ring starts at full swing, but its bias lines and servo take 20 to 30 ns to settle, and
# the ring runs up to 1300 ppm slow meanwhile (first-edge runs at tt and ff, schematic). Timed from
# 5 ns on in a 40 ns run, the first-edge run put the ring at -7 ppm at ff where the transistor run
# found +274 ppm, and from 15 ns on at +36 ppm at tt where it found +204 ppm, so both corners spent
# a second transistor run. From 30 ns on in a 60 ns run, 24 settled cycles are timed.
RING_SETTLE = 30e-9
# The first 60 ns run goes beside the settling run, at the model's lock voltage, and its timing is
# carried to presets within this of it. At tt 0.76 mV moved the ring by 324 ppm and its first fb
# edge by 6 ps, which carried_edge put within 0.3 ps. At ss a preset carried 5.5 mV from it gave
# -28 ppm and a first error of -2 ps in the transistor run (run grid_loop_ss).
CARRY_LIMIT = 10e-3
PRESET_TOLERANCE = 1e-3
EDGE = 50e-12

# window centre and the shift after fast falls
# The deck starts from its operating point, so 2 us of fast high is already settled. The filtered
# lines settle with time constants near 40 us at ss, so the run goes on 400 us past the fall.
FAST_FALL = 2e-6
WINDOW_STOP = 402e-6
WINDOW_MAX_STEP = 0.2e-6
WINDOW_POINTS = 20000
WINDOW_SPAN = 1e-6
# The tail's mean over the last 20 us must sit within this of the mean over the 20 us before.
FINAL_SPAN = 20e-6
SETTLED = 1e-4
PRESET_MISS = 1e-3


class Clock:
    """CPU time of the ngspice runs, by label."""

    def __init__(self):
        self.spent = {}

    def __call__(self, part, work, *args, **kwargs):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return work(*args, **kwargs)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
            self.spent[part] = self.spent.get(part, 0.0) + used


def template(name, settings):
    return string.Template((ROOT / "benches" / name).read_text()).substitute(settings)


def subcircuit(path, name):
    """One .subckt of a file in circuits/behavioural, by name."""
    text = (ROOT / "circuits" / "behavioural" / path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\s+{name}\b", text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError(f"circuits/behavioural/{path} holds no subcircuit {name}")
    return match[0]


def codes(band, vdd):
    return {f"band{bit}": f"{vdd:g}" if band >> bit & 1 else "0" for bit in range(3)}


# Block measurements

def oscillator_point(folder, band, vctrl, vdd, temp, label=""):
    name = f"osc{label}_b{band}_{int(round(vctrl * 1000))}mv"
    hertz, _ = oscillator.simulate(folder, name, band, vctrl, vdd, temp)
    print(f"oscillator: band {band} at {vctrl:g} V{label and ', ' + label}: {hertz / 1e6:.2f} MHz", flush=True)
    return hertz


def band_points(folder, band, volts, vdd, temp, label=""):
    """{vctrl: hertz} of one band at each of volts, in one ngspice process when there are several."""
    volts = list(volts)
    if len(volts) == 1:
        return {volts[0]: oscillator_point(folder, band, volts[0], vdd, temp, label)}
    found, _ = oscillator.sweep(folder, f"osc{label}_b{band}", band, volts, vdd, temp)
    for vctrl in volts:
        print(f"oscillator: band {band} at {vctrl:g} V{label and ', ' + label}: {found[vctrl][0] / 1e6:.2f} MHz",
              flush=True)
    return {vctrl: found[vctrl][0] for vctrl in volts}


def by_band(points):
    """{band: [vctrl, ...]} of (band, vctrl) points, in their order."""
    groups = {}
    for band, vctrl in points:
        groups.setdefault(band, []).append(vctrl)
    return groups


def table_points(band, centres):
    """Points of the model's band table still to run once the search has found the lock band.

    The end bands and the lock band are run at every point, the band in the middle of the wider
    gap between them too, and the top band's neighbour at vmid, whose step sets the top band's
    calibration room. model.band_table fits the rest.
    """
    low, high = BANDS[0], BANDS[-1]
    gaps = ((band - low, (low + band) // 2), (high - band, (band + high + 1) // 2))
    filler = max(gaps)[1]
    wanted = [(each, volts) for each in sorted({low, band, filler, high}) for volts in POINTS]
    wanted.append((high - 1, model.VMID))
    return [key for key in dict.fromkeys(wanted) if not (key[1] == model.VMID and key[0] in centres)]


def lock_band_search(folder, vdd, temp, first=(2, 3, 4)):
    """Band whose centre lies nearest 800 MHz.

    The first bands' centre points run side by side, then one band at a time outward until the
    centres bracket the target.
    """
    centres = dict(zip(first, spice.each(lambda band: oscillator_point(folder, band, model.VMID, vdd, temp), first)))

    # step outward until the centres bracket the target
    for _ in BANDS:
        if min(centres.values()) < TARGET_HZ <= max(centres.values()):
            break
        band = max(centres) + 1 if max(centres.values()) < TARGET_HZ else min(centres) - 1
        if band not in BANDS:
            break
        centres[band] = oscillator_point(folder, band, model.VMID, vdd, temp)
    return min(centres, key=lambda key: abs(math.log(centres[key] / TARGET_HZ))), centres


def servo_pole(folder, band, vctrl, vdd, temp):
    tau, _, _ = oscillator.servo(folder, f"servo_b{band}", band, vdd, temp, vctrl)
    hertz = 1 / (2 * math.pi * tau)
    print(f"servo: band {band} at {vctrl:g} V, lag {tau * 1e12:.0f} ps, pole {hertz / 1e6:.0f} MHz", flush=True)
    return hertz


def pump_currents(folder, vdd, vctrl):
    """UP and DN currents into vctrl held at vctrl."""
    guess = held.bias_guess(vdd, bias="xrb")
    guess.pop("xring.vpl")
    text = template("pump.sp", {"header": spice.header(), "netlist": spice.netlist(), "vdd": f"{vdd:g}",
                                "vctrl": f"{vctrl:.6g}", "guess": held.lines(".nodeset", guess)})
    found = spice.measures(spice.run(text, folder, "pump"))
    missing = {"up_current", "down_current"} - set(found)
    if missing:
        raise spice.SimulationError(f"pump: the log gives no {', '.join(sorted(missing))}")
    print(f"pump: UP {found['up_current'] * 1e6:.2f} uA, DN {found['down_current'] * 1e6:.2f} uA at {vctrl:.4f} V",
          flush=True)
    return model.Pump(found["up_current"], found["down_current"])


def centre_and_pump(folder, band, vdd, temp):
    """The window deck at the corner's temperature, then the pump currents at the vmid it measured."""
    window = window_centre(folder, band, vdd, temp)
    return window, pump_currents(folder, vdd, window[0])


def filter_values(folder):
    """R1, C1 and C2 from the admittance of the loopfilter cell at a few frequencies."""
    lines = []
    for index, hertz in enumerate(FILTER_HERTZ):
        lines += [f"ac lin 1 {hertz:g} {hertz:g}",
                  f"let filter_g{index} = real(-i(vdrive))", f"print filter_g{index}",
                  f"let filter_b{index} = imag(-i(vdrive))", f"print filter_b{index}"]
    text = template("filter.sp", {"header": spice.header(), "netlist": spice.netlist(), "sweeps": "\n".join(lines)})
    found = spice.measures(spice.run(text, folder, "filter"))
    admittance = []
    for index in range(len(FILTER_HERTZ)):
        if f"filter_g{index}" not in found or f"filter_b{index}" not in found:
            raise spice.SimulationError(f"filter: the log gives no admittance at {FILTER_HERTZ[index]:g} Hz")
        admittance.append(complex(found[f"filter_g{index}"], found[f"filter_b{index}"]))
    return model.Filter(*lock.filter_values(FILTER_HERTZ, admittance))


def supply_and_drift(folder, band, vctrl, vdd, temp, table, workers=spice.WORKERS):
    """Supply gain in Hz/V at the lock point, and the drift table at fixed codes.

    The drift maps each end of the temperature range to {band: (relative change at each of POINTS)}
    in the lock band and DRIFT_TOP, against this bench's own table at the corner's temperature. The
    tail's fine part is a voltage over Rdeg while its static part follows iref, so the ring drifts
    several times more at 0.8 V than at 1.2 V, and one figure at the lock point would misplace the
    window's ends. At -40 C the ring of the low bands at 0.8 V swings less than the full-swing check
    of oscillator.check_started (0.37 to 0.44 V in bands 0 to 2 at tt and ss, and in band 4 at ss), so only
    the lock band and the top band are measured, and the bands below the lock band take its drift.
    """
    drift_bands = sorted({band, DRIFT_TOP})
    missing = [each for each in drift_bands if each not in table]
    if missing:
        raise measure.MeasureError(f"the table at {temp:g} C has no band {missing[0]} to take the drift against")
    ends = [end for end in model.TEMPERATURES if abs(end - temp) > 1]
    labels = {end: "cold" if end < temp else "hot" for end in ends}
    supply = [("vddhigh", round(vdd + oscillator.SUPPLY_STEP, 4)), ("vddlow", round(vdd - oscillator.SUPPLY_STEP, 4))]
    tasks = [lambda label=label, volts=volts: oscillator_point(folder, band, vctrl, volts, temp, label=label)
             for label, volts in supply]

    # each band's points at one end of the range share a process
    groups = [(end, drift_band) for end in ends for drift_band in drift_bands]
    tasks += [lambda end=end, drift_band=drift_band: band_points(folder, drift_band, POINTS, vdd, end, labels[end])
              for end, drift_band in groups]
    found = spice.each(lambda task: task(), tasks, workers=workers)
    high, low = (measure.positive_hertz(f"band {band} at {vctrl:.4f} V, {label}", hertz) for (label, _), hertz in zip(supply, found))
    kvdd = (high - low) / (2 * oscillator.SUPPLY_STEP)
    changes = dict(zip(groups, found[2:]))
    drift = {}
    for end in ends:
        drift[end] = {}
        for drift_band in drift_bands:
            at_end = changes[end, drift_band]
            if sorted(at_end) != sorted(POINTS):
                raise measure.MeasureError(f"the drift runs of band {drift_band} at {end:g} C gave "
                                           f"{sorted(at_end)} V, not {list(POINTS)} V")
            drift[end][drift_band] = tuple(
                measure.positive_hertz(f"band {drift_band} at {volts:g} V, {end:g} C", at_end[volts])
                / measure.positive_hertz(f"band {drift_band} at {volts:g} V in the table", table[drift_band][index]) - 1
                for index, volts in enumerate(POINTS))
        for drift_band, change in drift[end].items():
            print(f"drift: band {drift_band} from {temp:g} C to {end:g} C: "
                  + ", ".join(f"{100 * c:+.2f} % at {volts:g} V" for c, volts in zip(change, POINTS)), flush=True)
    return kvdd, drift


def window_centre(folder, band, vdd, celsius):
    """vmid with fast high and vctrl preset onto it, and the relative change of a ring tail's current
    from just before fast falls to the end of the run, at one temperature.
    """
    name = f"window_{'m' if celsius < 0 else ''}{abs(celsius):g}c"
    wave = folder / f"{name}.data"
    settings = {"header": spice.header(), "netlist": spice.netlist(), "vdd": f"{vdd:g}", "temp": f"{celsius:g}",
                "fastfall": f"{FAST_FALL:.6g}", "fastedge": f"{FAST_FALL + 100e-12:.9g}", "points": WINDOW_POINTS,
                "step": "1n", "stop": f"{WINDOW_STOP:.6g}", "maxstep": f"{WINDOW_MAX_STEP:.6g}", "wave": wave.name}
    settings |= codes(band, vdd)
    text = template("window.sp", settings)
    held_cells(text, name)
    if wave.exists():
        wave.unlink()
    log = spice.run(text, folder, name)
    if "@done" not in log:
        raise spice.SimulationError(f"{name}: the deck stopped before writing its wave")

    # read the preset
    found = spice.measures(log)
    missing = [key for key in ("window_vmid", "window_vctrl", "window_tail") if key not in found]
    if missing:
        raise measure.MeasureError(f"{name} printed no {', '.join(missing)}")
    vmid = found["window_vmid"]
    if abs(found["window_vctrl"] - vmid) > PRESET_MISS:
        raise measure.MeasureError(f"{name}: vctrl {found['window_vctrl']:.4f} V did not reach vmid {vmid:.4f} V")

    # take the tail before the fall and at the end
    data = measure.read_wrdata(wave)
    shift = fast_shift(data["time"], data.get("i(vtail)"), name)
    print(f"window at {celsius:g} C: vmid {vmid:.4f} V, tail {found['window_tail'] * 1e6:.2f} uA, "
          f"{shift * 100:+.4f} % after fast falls", flush=True)
    return vmid, shift


def fast_shift(time, tail, name):
    """Relative change of the tail current from the span before FAST_FALL to the end of the run.

    Raises when the run stopped short of WINDOW_STOP or the current is still moving at the end.
    """
    if tail is None:
        raise measure.MeasureError(f"{name} wrote no i(vtail)")
    time, tail = np.asarray(time, dtype=float), np.abs(np.asarray(tail, dtype=float))
    if time.size < 2 or time[-1] < WINDOW_STOP * (1 - 1e-6):
        end = time[-1] if time.size else 0.0
        raise measure.MeasureError(f"{name}: the transient stopped at {end * 1e6:.2f} us of "
                                   f"{WINDOW_STOP * 1e6:g} us after {time.size} points")
    before = mean_over(time, tail, FAST_FALL - WINDOW_SPAN, FAST_FALL, name)
    final = mean_over(time, tail, time[-1] - FINAL_SPAN, time[-1], name)
    earlier = mean_over(time, tail, time[-1] - 2 * FINAL_SPAN, time[-1] - FINAL_SPAN, name)
    if not before > 0:
        raise measure.MeasureError(f"{name}: the tail carries {before:g} A before fast falls")
    if abs(final - earlier) > SETTLED * before:
        raise measure.MeasureError(f"{name}: the tail still moves {(final - earlier) / before * 100:+.4f} % "
                                   f"over the last {FINAL_SPAN * 1e6:g} us")
    return final / before - 1


def mean_over(time, values, start, stop, name):
    """Time average of values from start to stop, on the trapezoids of the run's own points."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    if grid[0] < time[0] or grid[-1] > time[-1] or not stop > start:
        raise measure.MeasureError(f"{name}: {start * 1e6:g} to {stop * 1e6:g} us lies outside the run")
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


# Settling run on the fitted oscillator and divider

def fitted_curve(oscillator, band):
    """Coefficients of the band's quadratic about VMID, constant first."""
    volts = np.asarray(oscillator.vctrl) - model.VMID
    f2, f1, f0 = np.polyfit(volts, oscillator.hertz[band], 2)
    return f0, f1, f2


def edge_sets(wave, vdd):
    t = wave["time"]
    return (measure.edges(t, wave["v(ref)"], vdd / 2), measure.edges(t, wave["v(ref)"], vdd / 2, rising=False),
            measure.edges(t, wave["v(fb)"], vdd / 2))


def windows_from_start(ref_falling):
    # The reference starts low, so the first window opens at time zero.
    return np.concatenate([[0.0], ref_falling])


def at_cycles(wave, node, ref_rising, fb_rising, errors):
    """A node's voltage at the earlier of each cycle's ref and fb edges."""
    count = errors.size
    times = np.where(np.isnan(errors), ref_rising[:count], np.minimum(ref_rising[:count], ref_rising[:count] + errors))
    return np.interp(times, wave["time"], wave[node])


def step_grid(first_ref, stop):
    """A PWL source whose corners put a breakpoint every SETTLE_GRID around each ref edge up to stop."""
    corners = []
    count = round((SETTLE_BEFORE + SETTLE_AFTER) / SETTLE_GRID)
    for cycle in range(int(stop / PERIOD) + 2):
        centre = first_ref + cycle * PERIOD
        corners += [centre - SETTLE_BEFORE + index * SETTLE_GRID for index in range(count + 1)]
    corners = [when for when in corners if 0 < when < stop]
    if not corners:
        raise spice.SimulationError(f"no ref edge before {stop:g} s to put a time-step grid around")
    pairs = [f"{when:.6g} 0" for when in corners]
    lines = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "vgrid grid 0 pwl(\n+ " + "\n+ ".join(lines) + " )\nrgrid grid 0 1k"


def inside_grid(errors):
    """Raise unless every fb edge lies SETTLE_INSIDE or more inside the fine span around its ref edge."""
    errors = np.asarray(errors, dtype=float)
    found = errors[np.isfinite(errors)]
    if found.size == 0:
        raise measure.MeasureError("the settling run has no cycle with one fb edge")
    low, high = -SETTLE_BEFORE + SETTLE_INSIDE, SETTLE_AFTER - SETTLE_INSIDE
    outside = found[(found < low) | (found > high)]
    if outside.size:
        raise measure.MeasureError(f"the settling run has an fb edge {outside[0] * 1e12:.0f} ps from its ref edge, "
                                   f"outside the fine time steps from {low * 1e9:g} to {high * 1e9:g} ns")


def settling_run(folder, vdd, oscillator, band, vstart):
    f0, f1, f2 = fitted_curve(oscillator, band)
    tau = 1 / (2 * math.pi * oscillator.servo_hz)
    ref_delay = FB_START + INITIAL_STEP - EDGE / 2
    stop = FB_START + INITIAL_STEP + (SETTLE_CYCLES + 0.75) * PERIOD
    wave = folder / "settle.data"
    settings = {
        "header": spice.header(), "netlist": spice.netlist(), "root": ROOT, "vdd": f"{vdd:g}",
        "behavioural": subcircuit("ring_core.sp", "ring_fitted") + "\n" + subcircuit("divider.sp", "divider_fitted"),
        "ref_delay": f"{ref_delay:.6g}", "ref_high": f"{PERIOD / 2 - EDGE:.6g}", "ref_period": f"{PERIOD:.6g}",
        "f0": f"{f0:.9g}", "f1": f"{f1:.9g}", "f2": f"{f2:.9g}", "fnom": f"{TARGET_HZ:.9g}", "vmid": f"{model.VMID:g}",
        "tau": f"{tau:.6g}", "ratio": RATIO, "vstart": f"{vstart:.6f}", "excess": f"{-FB_START * TARGET_HZ:.6g}",
        "step": f"{SETTLE_STEP:.6g}", "stop": f"{stop:.6g}", "wave": wave,
        "grid": step_grid(ref_delay + EDGE / 2, stop),
    } | codes(band, vdd)
    if wave.exists():
        wave.unlink()
    print(f"settling run: band {band}, C1 and C2 at {vstart:.4f} V, ref {INITIAL_STEP * 1e9:g} ns late, "
          f"{SETTLE_CYCLES} cycles", flush=True)
    spice.run(template("settle.sp", settings), folder, "settle", points=int(2 * stop / SETTLE_FINEST) + 1000)
    data = measure.read_wrdata(wave)
    rising, falling, fb = edge_sets(data, vdd)
    errors, counts = lock.cycle_errors(rising, windows_from_start(falling), fb)
    inside_grid(errors)
    vctrl = at_cycles(data, "v(vctrl)", rising, fb, errors)
    vc1 = at_cycles(data, "v(xlf.vc1)", rising, fb, errors)
    print(f"settling run: {errors.size} cycles, first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.2f} ps, "
          f"last 50 span {np.ptp(errors[-50:]) * 1e12:.2f} ps", flush=True)
    return {"errors": errors, "counts": counts, "vctrl": vctrl, "vc1": vc1, "wave": data,
            "final_vctrl": float(data["v(vctrl)"][-1]), "final_vc1": float(data["v(xlf.vc1)"][-1]),
            "ref_delay": float(rising[0] - (ref_delay + EDGE / 2))}


# Transistor run on the whole loop

def reference_pwl(first, vdd):
    points = [(0.0, 0.0)]
    for cycle in range(RUN_CYCLES + 1):
        rise = first + cycle * PERIOD + (REF_STEP if cycle >= STEP_CYCLE else 0.0)
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{when:.6g} {value:g}" for when, value in points) + ")"


def transistor_bench(folder, vdd):
    """The whole loop deck on transistors, every transient from the held start with the ring at full swing."""
    return Bench(folder, spice.header(), spice.netlist(), vdd)


def predicted_offset(wave, vdd, hertz):
    """Relative offset of the ring from hertz, timed on ph0 after RING_SETTLE (positive: fast)."""
    missing = [key for key in ("time", "v(ph0)") if key not in wave]
    if missing:
        raise measure.MeasureError(f"the first-edge run has no {missing[0]}")
    if not hertz > 0:
        raise measure.MeasureError(f"the target frequency {hertz} is not positive")
    return measure.frequency(wave["time"], wave["v(ph0)"], vdd / 2, settle=RING_SETTLE) / hertz - 1


def first_edge(bench, start, band, vctrl, vc1, name):
    """The deck with vctrl held at its preset and ref low, which gives the first fb edge and the ring's frequency."""
    wave = bench.simulate(name, band, "0", FIRST_EDGE_STOP, vctrl, start | {"xpll.xlf.vc1": vc1}, forced=vctrl)
    if abs(wave["v(vctrl)"][0] - vctrl) > PRESET_TOLERANCE or abs(wave["v(xpll.xlf.vc1)"][0] - vc1) > PRESET_TOLERANCE:
        raise spice.SimulationError(f"{name}: the run did not start from the preset C1 and C2")
    return wave


def edge_timing(wave, vdd, vctrl, hertz, name):
    """(vctrl, first fb edge, ring offset from hertz) of a first_edge run."""
    fb = measure.edges(wave["time"], wave["v(fb)"], vdd / 2)
    if fb.size == 0:
        raise measure.MeasureError(f"{name}: fb never rose before the reference was started")
    offset = predicted_offset(wave, vdd, hertz)
    print(f"{name}: C2 {vctrl:.5f} V, first fb edge at {fb[0] * 1e9:.3f} ns, ring {offset * 1e6:+.0f} ppm "
          f"from {hertz / 1e6:g} MHz", flush=True)
    return vctrl, float(fb[0]), offset


def carried_edge(timing, expected):
    """The first fb edge of a run whose ring is off by expected, carried over from a first-edge run's timing.

    From its held start the ring takes the same count of cycles to the first fb edge, so the edge
    moves with the inverse of the ring's frequency.
    """
    _, edge, offset = timing
    return edge * (1 + offset) / (1 + expected)


def transistor_run(bench, start, clock, vdd, band, settled, gain, hertz, early):
    """Ten reference cycles on transistors from the settled C1 and C2, with start as every other node.

    early is (vctrl, vc1, wave) of the first_edge run at the model's lock point, made beside the
    settling run. Its first fb edge and ring offset are carried to each attempt's preset by the
    gain (carried_edge), and a new first_edge run is made only for a preset more than CARRY_LIMIT
    from the last one run. Returns the last transistor run, the number of transistor runs and the
    number of first-edge runs.
    """
    vctrl, vc1 = settled["final_vctrl"], settled["final_vc1"]
    target = float(np.mean(settled["errors"][-10:]))
    timing = edge_timing(early[2], vdd, early[0], hertz, "first edge at the lock point")
    first_edges, measured = 1, None

    attempts = []
    for attempt in range(ATTEMPTS):
        # Preset C1 and C2 onto 800 MHz from the first-edge run's offset, unless a transistor run
        # has measured it, which then stands.
        expected = timing[2] + gain * (vctrl - timing[0]) / hertz
        if measured is None and abs(expected) > PREDICTED_LIMIT:
            shift = -expected * hertz / gain
            vctrl, vc1, expected = vctrl + shift, vc1 + shift, 0.0

        # time the ring again when the preset lies far from the last first-edge run
        if abs(vctrl - timing[0]) > CARRY_LIMIT:
            wave = clock("first edge", first_edge, bench, start, band, vctrl, vc1, f"first_edge{attempt}")
            timing = edge_timing(wave, vdd, vctrl, hertz, f"first edge {attempt}")
            expected = timing[2]
            first_edges += 1
        first = carried_edge(timing, expected) - target - settled["ref_delay"]
        print(f"transistor run {attempt}: C1 {vc1:.5f} V, C2 {vctrl:.5f} V, ring expected {expected * 1e6:+.0f} ppm, "
              f"ref edge placed at {first * 1e9:.3f} ns", flush=True)

        # ten cycles, the step on the fourth, ending a quarter period after the last window closes
        stop = first + (RUN_CYCLES - 1) * PERIOD + PERIOD / 2 + PERIOD / 4 + REF_STEP
        data = clock("transistor run", bench.simulate, f"transistor{attempt}", band, reference_pwl(first, vdd), stop,
                     vctrl, start | {"xpll.xlf.vc1": vc1})
        rising, falling, fb = edge_sets(data, vdd)
        errors, counts = lock.cycle_errors(rising, windows_from_start(falling), fb)
        errors, counts = errors[:RUN_CYCLES], counts[:RUN_CYCLES]
        if errors.size < RUN_CYCLES or np.any(np.isnan(errors[:STEP_CYCLE])):
            raise measure.MeasureError(f"transistor run {attempt}: {errors.size} cycles with counts {list(counts)}")
        offset = lock.frequency_offset(errors[:STEP_CYCLE], PERIOD)
        attempts.append({"errors": errors, "counts": counts, "offset": offset, "wave": data, "rising": rising,
                         "fb": fb, "vctrl_preset": vctrl, "vc1_preset": vc1, "iterations": bench.iterations,
                         "predicted": expected})
        print(f"transistor run {attempt}: errors {' '.join(f'{e * 1e12:.0f}' for e in errors)} ps, "
              f"offset {offset * 1e6:+.0f} ppm", flush=True)
        if abs(offset) <= OFFSET_LIMIT:
            break

        # preset C1 and C2 again from the offset and the gain
        shift = -offset * hertz / gain
        vctrl, vc1, measured = vctrl + shift, vc1 + shift, offset
    return attempts[-1], len(attempts), first_edges


# Figures

def model_figures(oscillator, pump, filt, band, vlock, temp, windows):
    """Margin, supply jitter, and the ramp and calibration room on the measured vmid and fast-fall shift.

    windows maps each temperature of window_centre to its (vmid, shift).
    """
    degrees, worst_band, worst_vctrl = model.margin_sweep(oscillator, pump, filt, vmid=windows[temp][0])
    loop = model.Loop(oscillator, pump, filt, band, RATIO)
    jitter = model.supply_jitter(loop, vlock)
    print(f"model: least margin in band {worst_band} at {worst_vctrl:.4g} V", flush=True)

    low, high = model.TEMPERATURES
    figures = {"pm_min_deg": degrees, "dj_pp_ps": jitter * 1e12,
               "vmid_cold_v": windows[low][0], "vmid_v": windows[temp][0], "vmid_hot_v": windows[high][0],
               "fast_shift_cold_pct": 100 * windows[low][1], "fast_shift_pct": 100 * windows[temp][1],
               "fast_shift_hot_pct": 100 * windows[high][1]}

    # A band whose drifted curve no longer rises at an end of the range has no lock point there
    # that the model can solve, so the ramp and the room give no figure, and their rows say so.
    try:
        table = model.over_temperature(oscillator, temp)
    except model.ModelError as error:
        print(f"model: no oscillator over the temperature range ({error}), so the temperature ramp "
              "and the calibration room give no figure at this corner", flush=True)
        return figures

    # calibrate on the measured vmid, with the largest shift
    vmids = {celsius: vmid for celsius, (vmid, _) in windows.items()}
    shift = max((shift for _, shift in windows.values()), key=abs)
    ramp = model.temperature_ramp(table, vmids, pump, filt, RATIO)
    room = model.calibration_room(table, vmids, shift)
    for case in ramp["cases"]:
        searched = ", ".join(f"band {found} on the {search}" for search, found in case["bands"].items())
        print(f"model: ramp calibrated at {case['calibrated_c']:g} C: {searched}; band {case['band']} "
              f"needs {case['vctrl_min']:.3f} to {case['vctrl_max']:.3f} V", flush=True)
    print(f"model: ramp {ramp['worst_case']}", flush=True)
    for celsius in model.TEMPERATURES:
        row = min((row for row in room["rows"] if row["celsius"] == celsius), key=lambda row: row["room_pct"])
        print(f"calibration room at {celsius:g} C: band {row['band']} {row['side']} vmid {row['vmid_v']:.4f} V, "
              f"tuning {row['tuning_pct']:.2f} %, half step {row['half_step_pct']:.2f} %, one count "
              f"{100 / model.COUNT_CYCLES:.2f} %, shift {abs(shift) * 100:.3f} %, room {row['room_pct']:.2f} %", flush=True)
    print(f"model: least calibration room {room['room_pct']:.2f} % in band {room['band']} at {room['celsius']:g} C, "
          f"{room['side']} vmid", flush=True)

    return figures | {"temp_ramp_held": int(ramp["held"]), "temp_ramp_vctrl_min": ramp["vctrl_min"],
                      "temp_ramp_vctrl_max": ramp["vctrl_max"], "cal_room_pct": room["room_pct"],
                      "cal_room_band": room["band"], "cal_room_temp_c": room["celsius"],
                      "fast_shift_used_pct": 100 * abs(shift)}


def jitter_figures(loop, vlock, folder):
    """The random jitter estimate of ketzo.jitter at the lock point, by source."""
    from .. import jitter as noise

    estimate = noise.estimate(folder / "jitter", loop, spice.corner(), vlock)
    figures = {"jitter_rms_ps": estimate["total_ps"], "ring_phase_noise_dbc_1mhz": estimate["ring_dbc_1mhz"],
               "vpl_step_ghz_per_v": estimate["vpl_step_hz_per_v"] / 1e9,
               "vpl_gain_ghz_per_v": estimate["vpl_gain_hz_per_v"] / 1e9,
               "tail_gain_ghz_per_v": estimate["tail_gain_hz_per_v"] / 1e9,
               "vpl_step_ratio": estimate["vpl_step_ratio"]}
    figures |= {f"jitter_{name}_ps": value for name, value in estimate["by_source"].items()}
    return figures | {f"jitter_control_{name}_ps": value for name, value in estimate["by_control"].items()}


def settling_comparison(loop_model, settled):
    """The model's step response from the settling run's first cycle, and its error over cycles 2 to 100."""
    period_errors = settled["errors"]
    state = model.State(period_errors[0] + INITIAL_STEP, settled["vctrl"][0], settled["vc1"][0], 0.0)
    predicted = model.step_response(loop_model, state, INITIAL_STEP, 101)
    return predicted, lock.step_error_pct(period_errors[2:101], predicted[2:101], INITIAL_STEP)


def comparisons(loop_model, settled, run):
    """step_error_pct and the predicted errors of both runs."""
    predicted_settling, settling_pct = settling_comparison(loop_model, settled)

    errors = run["errors"]
    k = STEP_CYCLE
    vctrl = at_cycles(run["wave"], "v(vctrl)", run["rising"], run["fb"], errors)
    vc1 = at_cycles(run["wave"], "v(xpll.xlf.vc1)", run["rising"], run["fb"], errors)
    state = model.State(errors[k] + REF_STEP, vctrl[k], vc1[k], run["offset"])
    predicted_run = model.step_response(loop_model, state, REF_STEP, RUN_CYCLES - k)
    run_pct = lock.step_error_pct(errors[k:], predicted_run, REF_STEP)
    return {"settling_pct": settling_pct, "transistor_pct": run_pct,
            "predicted_settling": predicted_settling, "predicted_run": predicted_run}


def plot(path, settled, run, compared, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.8))
    cycles = np.arange(settled["errors"].size)
    left.plot(cycles, settled["errors"] * 1e12, ".", markersize=3, label="settling run")
    left.plot(np.arange(compared["predicted_settling"].size), compared["predicted_settling"] * 1e12, "-",
              linewidth=1, label="model")
    left.set_xlabel("reference cycle")
    left.set_ylabel("phase error (ps)")
    left.set_title(f"Settling run, {corner}")
    left.legend(fontsize=8)
    left.grid(True, alpha=0.3)
    cycles = np.arange(run["errors"].size)
    right.plot(cycles, run["errors"] * 1e12, "o", markersize=4, label="transistor run")
    right.plot(STEP_CYCLE + np.arange(compared["predicted_run"].size), compared["predicted_run"] * 1e12, "-",
               linewidth=1, label="model")
    right.set_xlabel("reference cycle")
    right.set_title(f"Transistor run, {corner}")
    right.legend(fontsize=8)
    right.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"wrote {path}", flush=True)


def block_tasks(folder, band, vdd, temp):
    """The servo, pump and filter runs as tasks for spice.each.

    The servo's two runs go one after the other, so that a pool of workers never runs more decks
    than it has workers.
    """
    return [lambda: servo_pole(folder, band, model.VMID, vdd, temp), lambda: pump_currents(folder, vdd, model.VMID),
            lambda: filter_values(folder)]


def report_blocks(oscillator, band, vlock, pump, filt):
    if not model.WINDOW[0] <= vlock <= model.WINDOW[1]:
        raise measure.MeasureError(f"band {band} reaches 800 MHz at {vlock:.3f} V, outside the control window")
    print(f"oscillator: band {band} runs at 800 MHz at {vlock:.4f} V, gain {oscillator.gain(band, vlock) / 1e6:.0f} MHz/V",
          flush=True)
    print(f"filter: R1 {filt.r1 / 1e3:.2f} kOhm, C1 {filt.c1 * 1e12:.2f} pF, C2 {filt.c2 * 1e12:.3f} pF", flush=True)


def model_bench(folder, clock, vdd, temp):
    """Margin, temperature ramp, calibration room, supply jitter and the noise estimate at this corner."""
    band, centres = clock("oscillator", lock_band_search, folder, vdd, temp)

    # run the rest of the table beside the servo, filter and window decks
    # each band's points share a process
    wanted = by_band(table_points(band, centres))
    ends = [celsius for celsius in model.TEMPERATURES if celsius != temp]
    tasks = [lambda each=each, volts=volts: band_points(folder, each, volts, vdd, temp) for each, volts in wanted.items()]
    tasks += [lambda: servo_pole(folder, band, model.VMID, vdd, temp), lambda: filter_values(folder)]

    # The pump runs at the vmid of the corner's window deck, so the two share a task.
    tasks += [lambda: centre_and_pump(folder, band, vdd, temp)]
    tasks += [lambda celsius=celsius: window_centre(folder, band, vdd, celsius) for celsius in ends]
    results = clock("table, servo, pump, filter and window", spice.each, lambda task: task(), tasks)
    measured = {(each, model.VMID): hertz for each, hertz in centres.items()}
    for each, found in zip(wanted, results):
        measured |= {(each, volts): hertz for volts, hertz in found.items()}
    servo, filt, (centre, pump) = results[len(wanted):len(wanted) + 3]
    windows = {temp: centre} | dict(zip(ends, results[len(wanted) + 3:]))

    # fit the bands that were not run at every point
    table, residual = model.band_table(measured, BANDS, POINTS)
    print(f"band table: {len(measured)} points run, fit within {residual * 100:.3f} % of each", flush=True)
    for each in BANDS:
        print(f"band table: band {each}: " + ", ".join(
            f"{hertz / 1e6:.2f} MHz{'' if (each, volts) in measured else ' (fit)'} at {volts:g} V"
            for volts, hertz in zip(POINTS, table[each])), flush=True)
    provisional = model.Oscillator(POINTS, table, servo, 0.0)
    vlock = provisional.solve(band, TARGET_HZ)
    report_blocks(provisional, band, vlock, pump, filt)

    # The supply and drift runs go beside the noise estimate, which runs its decks one at a time.
    drift_workers = max(1, spice.WORKERS - 1)
    tasks = [lambda: supply_and_drift(folder, band, vlock, vdd, temp, table, drift_workers),
             lambda: jitter_figures(model.Loop(provisional, pump, filt, band, RATIO), vlock, folder)]
    (kvdd, drift), noise = clock("supply, drift and noise", spice.each, lambda task: task(), tasks, workers=2)
    oscillator = model.Oscillator(POINTS, table, servo, kvdd, drift)
    for end in drift:
        change = np.polyval(np.polyfit(POINTS, oscillator.drift_at(end, band), 2), vlock)
        print(f"drift: {change * 100:+.2f} % at the lock point from {temp:g} C to {end:g} C", flush=True)
    figures = model_figures(oscillator, pump, filt, band, vlock, temp, windows) | noise
    figures |= {"kvdd_mhz_per_v": kvdd / 1e6, "band_fit_residual_pct": residual * 100, "table_points_run": len(measured)}
    return oscillator, pump, filt, band, vlock, figures


def loop_bench(folder, clock, vdd, temp, corner):
    """The two-run lock on its own measurements of the lock band, servo, pump and filter."""
    band, centres = clock("oscillator", lock_band_search, folder, vdd, temp)
    others = [volts for volts in POINTS if volts != model.VMID]
    tasks = [lambda: band_points(folder, band, others, vdd, temp)]
    results = clock("lock band, servo, pump and filter", spice.each, lambda task: task(),
                    tasks + block_tasks(folder, band, vdd, temp))
    found = results[0] | {model.VMID: centres[band]}
    servo, pump, filt = results[1:]
    oscillator = model.Oscillator(POINTS, {band: tuple(found[volts] for volts in POINTS)}, servo, 0.0)
    vlock = oscillator.solve(band, TARGET_HZ)
    report_blocks(oscillator, band, vlock, pump, filt)
    loop_model = model.Loop(oscillator, pump, filt, band, RATIO)

    # A first 60 ns run from the held start, at the model's lock point, goes beside the settling run.
    bench = transistor_bench(folder, vdd)

    def early_edge():
        start = bench.start()
        return start, first_edge(bench, start, band, vlock, vlock, "first_edge_early")

    settled, (start, early) = clock("settling run and first edge", spice.each, lambda task: task(),
                                    [lambda: settling_run(folder, vdd, oscillator, band, vlock), early_edge])
    run, attempts, first_edges = transistor_run(bench, start, clock, vdd, band, settled, oscillator.gain(band, vlock),
                                                TARGET_HZ, (vlock, vlock, early))
    held, parts = lock.lock_held((settled["errors"], settled["counts"]), (run["errors"], run["counts"]),
                                 REF_STEP, STEP_CYCLE)
    print("lock: " + ", ".join(f"{name} {'yes' if value else 'no'}" for name, value in parts.items()), flush=True)
    compared = comparisons(loop_model, settled, run)
    power = lock.mean_power(run["wave"]["time"], run["wave"]["i(vsupply)"], run["rising"][0], run["wave"]["time"][-1], vdd)
    plot(folder / "lock.png", settled, run, compared, corner)
    first, final = lock.step_correction(run["errors"], REF_STEP, STEP_CYCLE)
    figures = {
        "settle_error_last50_mean_ps": float(np.mean(settled["errors"][-50:])) * 1e12,
        "settle_error_last50_span_ps": float(np.ptp(settled["errors"][-50:])) * 1e12,
        "settle_model_error_pct": compared["settling_pct"],
        "transistor_offset_ppm": run["offset"] * 1e6,
        "transistor_attempts": attempts,
        "first_edge_runs": first_edges,
        "transistor_predicted_ppm": run["predicted"] * 1e6,
        "transistor_step_seen_ps": first * 1e12,
        "transistor_step_left_ps": final * 1e12,
        "transistor_model_error_pct": compared["transistor_pct"],
        "step_error_pct": max(compared["settling_pct"], compared["transistor_pct"]),
        "power_mw": power * 1e3,
        "lock_held": int(held),
    }
    return oscillator, pump, filt, band, vlock, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", action="store_true", help="the two-run lock and the model comparison")
    args = parser.parse_args(argv)
    began = time.monotonic()
    clock = Clock()
    vdd = spice.vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = spice.corner() or "?"
    name = "loop" if args.loop else "model"
    folder = spice.run_folder(name)
    print(f"{name} bench at corner {corner}, vdd {vdd:g} V, {temp:g} C", flush=True)
    if args.loop:
        oscillator, pump, filt, band, vlock, figures = loop_bench(folder, clock, vdd, temp, corner)
    else:
        oscillator, pump, filt, band, vlock, figures = model_bench(folder, clock, vdd, temp)

    # report the fit, the run times and the figures
    parameters = {"band": band, "vlock_v": vlock, "kvco_mhz_per_v": oscillator.gain(band, vlock) / 1e6,
                  "icp_up_ua": pump.up * 1e6, "icp_dn_ua": pump.down * 1e6, "r1_kohm": filt.r1 / 1e3,
                  "c1_pf": filt.c1 * 1e12, "c2_pf": filt.c2 * 1e12, "servo_mhz": oscillator.servo_hz / 1e6}
    for label, seconds in clock.spent.items():
        print(f"cpu: {label} {seconds / 60:.2f} min", flush=True)
    print(f"cpu: all ngspice runs {sum(clock.spent.values()) / 60:.2f} min, wall {(time.monotonic() - began) / 60:.2f} min",
          flush=True)
    for key, value in (parameters | figures).items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    command("loop bench" if "--loop" in sys.argv else "model bench", main)
