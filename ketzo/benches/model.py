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
# divider's edge is no breakpoint. 20 ps keeps the last 50 errors within about 1 ps.
SETTLE_STEP = 20e-12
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
# The first 60 ns run goes beside the settling run, at the model's lock voltage. It stands for the
# settled C1 and C2 when both lie this close to that voltage: 0.1 mV moves the first fb edge by
# about 0.5 ps at tt.
EARLY_TOLERANCE = 1e-4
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


def oscillator_table(folder, bands, vdd, temp):
    grid = [(band, volts) for band in bands for volts in POINTS]
    found = dict(zip(grid, spice.each(lambda key: oscillator_point(folder, *key, vdd, temp), grid)))
    return {band: tuple(found[band, volts] for volts in POINTS) for band in bands}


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
    tau, _, _ = oscillator.servo(folder, f"servo_b{band}", band, vdd, temp, vctrl, workers=2)
    hertz = 1 / (2 * math.pi * tau)
    print(f"servo: band {band} at {vctrl:g} V, lag {tau * 1e12:.0f} ps, pole {hertz / 1e6:.0f} MHz", flush=True)
    return hertz


def pump_currents(folder, vdd):
    guess = held.bias_guess(vdd, bias="xrb")
    guess.pop("xring.vpl")
    text = template("pump.sp", {"header": spice.header(), "netlist": spice.netlist(), "vdd": f"{vdd:g}",
                                "vctrl": f"{model.VMID:g}", "guess": held.lines(".nodeset", guess)})
    found = spice.measures(spice.run(text, folder, "pump"))
    missing = {"up_current", "down_current"} - set(found)
    if missing:
        raise spice.SimulationError(f"pump: the log gives no {', '.join(sorted(missing))}")
    return model.Pump(found["up_current"], found["down_current"])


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


def supply_and_drift(folder, band, vctrl, vdd, temp, table):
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
    ends = [end for end in model.TEMPERATURES if abs(end - temp) > 1]
    labels = {end: "cold" if end < temp else "hot" for end in ends}
    runs = [("vddhigh", band, vctrl, round(vdd + oscillator.SUPPLY_STEP, 4), temp),
            ("vddlow", band, vctrl, round(vdd - oscillator.SUPPLY_STEP, 4), temp)]
    runs += [(labels[end], drift_band, volts, vdd, end) for end in ends for drift_band in drift_bands for volts in POINTS]
    found = spice.each(lambda run: oscillator_point(folder, run[1], run[2], run[3], run[4], label=run[0]), runs)
    kvdd = (found[0] - found[1]) / (2 * oscillator.SUPPLY_STEP)
    changes = dict(zip(runs[2:], found[2:]))
    drift = {}
    for end in ends:
        drift[end] = {drift_band: tuple(changes[labels[end], drift_band, volts, vdd, end] / table[drift_band][index] - 1
                                        for index, volts in enumerate(POINTS)) for drift_band in drift_bands}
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
    } | codes(band, vdd)
    if wave.exists():
        wave.unlink()
    print(f"settling run: band {band}, C1 and C2 at {vstart:.4f} V, ref {INITIAL_STEP * 1e9:g} ns late, "
          f"{SETTLE_CYCLES} cycles", flush=True)
    spice.run(template("settle.sp", settings), folder, "settle")
    data = measure.read_wrdata(wave)
    rising, falling, fb = edge_sets(data, vdd)
    errors, counts = lock.cycle_errors(rising, windows_from_start(falling), fb)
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


def transistor_run(bench, start, clock, vdd, band, settled, gain, hertz, early=None):
    """Ten reference cycles on transistors from the settled C1 and C2, with start as every other node.

    Each attempt first finds the first fb edge and the ring's frequency with first_edge. early is
    (vctrl, vc1, wave) of a first_edge run made beforehand, which stands in for the first attempt's
    when C1 and C2 settled within EARLY_TOLERANCE of its preset. Returns the last transistor run,
    the number of transistor runs, the number of first-edge attempts and whether early stood in.
    """
    vctrl, vc1 = settled["final_vctrl"], settled["final_vc1"]
    target = float(np.mean(settled["errors"][-10:]))

    attempts, stood_in = [], False
    for attempt in range(ATTEMPTS):
        preset = {"xpll.xlf.vc1": vc1}

        # find the first fb edge and the ring's frequency with vctrl held and ref low
        if attempt == 0 and early and abs(early[0] - vctrl) <= EARLY_TOLERANCE and abs(early[1] - vc1) <= EARLY_TOLERANCE:
            vctrl, vc1, wave = early
            preset, stood_in = {"xpll.xlf.vc1": vc1}, True
            print(f"first edge {attempt}: the run beside the settling run stands in", flush=True)
        else:
            wave = clock("first edge", first_edge, bench, start, band, vctrl, vc1, f"first_edge{attempt}")
        fb = measure.edges(wave["time"], wave["v(fb)"], vdd / 2)
        if fb.size == 0:
            raise measure.MeasureError("fb never rose before the reference was started")
        predicted = predicted_offset(wave, vdd, hertz)
        print(f"first edge {attempt}: C1 {vc1:.5f} V, C2 {vctrl:.5f} V, first fb edge at {fb[0] * 1e9:.3f} ns, "
              f"ring {predicted * 1e6:+.0f} ppm from {hertz / 1e6:g} MHz", flush=True)
        if abs(predicted) > PREDICTED_LIMIT and attempt < ATTEMPTS - 1:
            shift = -predicted * hertz / gain
            vctrl += shift
            vc1 += shift
            continue
        first = fb[0] - target - settled["ref_delay"]
        print(f"transistor run {attempt}: ref edge placed at {first * 1e9:.3f} ns", flush=True)

        # ten cycles, the step on the fourth
        stop = first + RUN_CYCLES * PERIOD + PERIOD / 2 + PERIOD / 4 + REF_STEP
        data = clock("transistor run", bench.simulate, f"transistor{attempt}", band, reference_pwl(first, vdd), stop,
                     vctrl, start | preset)
        rising, falling, fb = edge_sets(data, vdd)
        errors, counts = lock.cycle_errors(rising, windows_from_start(falling), fb)
        errors, counts = errors[:RUN_CYCLES], counts[:RUN_CYCLES]
        if errors.size < RUN_CYCLES or np.any(np.isnan(errors[:STEP_CYCLE])):
            raise measure.MeasureError(f"transistor run {attempt}: {errors.size} cycles with counts {list(counts)}")
        offset = lock.frequency_offset(errors[:STEP_CYCLE], PERIOD)
        attempts.append({"errors": errors, "counts": counts, "offset": offset, "wave": data, "rising": rising,
                         "fb": fb, "vctrl_preset": vctrl, "vc1_preset": vc1, "iterations": bench.iterations,
                         "predicted": predicted})
        print(f"transistor run {attempt}: errors {' '.join(f'{e * 1e12:.0f}' for e in errors)} ps, "
              f"offset {offset * 1e6:+.0f} ppm", flush=True)
        if abs(offset) <= OFFSET_LIMIT:
            break

        # preset C1 and C2 again from the offset and the gain
        shift = -offset * hertz / gain
        vctrl += shift
        vc1 += shift
    return attempts[-1], len(attempts), attempt + 1, stood_in


# Figures

def model_figures(oscillator, pump, filt, band, vlock, temp, windows):
    """Margin, supply jitter, and the ramp and calibration room on the measured vmid and fast-fall shift.

    windows maps each temperature of window_centre to its (vmid, shift).
    """
    degrees, worst_band, worst_vctrl = model.margin_sweep(oscillator, pump, filt)
    loop = model.Loop(oscillator, pump, filt, band, RATIO)
    jitter = model.supply_jitter(loop, vlock)
    print(f"model: least margin in band {worst_band} at {worst_vctrl:g} V", flush=True)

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
    figures = {"jitter_rms_ps": estimate["total_ps"], "ring_phase_noise_dbc_1mhz": estimate["ring_dbc_1mhz"]}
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", action="store_true", help="go on to the two-run lock and the model comparison")
    args = parser.parse_args(argv)
    began = time.monotonic()
    clock = Clock()
    vdd = spice.vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = spice.corner() or "?"
    folder = spice.run_folder("loop" if args.loop else "model")
    print(f"{'loop' if args.loop else 'model'} bench at corner {corner}, vdd {vdd:g} V, {temp:g} C", flush=True)

    # measure the oscillator
    if args.loop:
        band, centres = clock("oscillator", lock_band_search, folder, vdd, temp)
        others = [volts for volts in POINTS if volts != model.VMID]
    else:
        table = clock("oscillator", oscillator_table, folder, BANDS, vdd, temp)
        band = min(table, key=lambda key: abs(math.log(table[key][1] / TARGET_HZ)))
        others = []

    # the servo, the pump and the filter, beside the rest of the band's points and the window decks
    temperatures = [] if args.loop else sorted({temp, *model.TEMPERATURES})
    tasks = [lambda volts=volts: oscillator_point(folder, band, volts, vdd, temp) for volts in others]
    tasks += [lambda: servo_pole(folder, band, model.VMID, vdd, temp), lambda: pump_currents(folder, vdd),
              lambda: filter_values(folder)]
    tasks += [lambda celsius=celsius: window_centre(folder, band, vdd, celsius) for celsius in temperatures]
    label = "servo, pump, filter and window" if temperatures else "servo, pump and filter"
    results = clock(label, spice.each, lambda task: task(), tasks)
    points, (servo, pump, filt) = results[:len(others)], results[len(others):len(others) + 3]
    windows = dict(zip(temperatures, results[len(others) + 3:]))
    if args.loop:
        found = dict(zip(others, points))
        table = {band: tuple(centres[band] if volts == model.VMID else found[volts] for volts in POINTS)}
    provisional = model.Oscillator(POINTS, table, servo, 0.0)
    vlock = provisional.solve(band, TARGET_HZ)
    if not model.WINDOW[0] <= vlock <= model.WINDOW[1]:
        raise measure.MeasureError(f"band {band} reaches 800 MHz at {vlock:.3f} V, outside the control window")
    print(f"oscillator: band {band} runs at 800 MHz at {vlock:.4f} V, gain {provisional.gain(band, vlock) / 1e6:.0f} MHz/V",
          flush=True)
    print(f"pump: UP {pump.up * 1e6:.2f} uA, DN {pump.down * 1e6:.2f} uA at {model.VMID:g} V", flush=True)
    print(f"filter: R1 {filt.r1 / 1e3:.2f} kOhm, C1 {filt.c1 * 1e12:.2f} pF, C2 {filt.c2 * 1e12:.3f} pF", flush=True)

    figures = {}
    if args.loop:
        oscillator = provisional
    else:
        # Side by side: the supply gain at the lock point, the drift table, the noise estimate, and the
        # settling run and first 60 ns transistor run that check the fitted lock point. The loop
        # bench makes the same two runs from the same measurements, and takes them from the deck
        # store (ketzo.shared) when this bench has made them.
        bench = transistor_bench(folder, vdd)
        tasks = [lambda: supply_and_drift(folder, band, vlock, vdd, temp, table),
                 lambda: jitter_figures(model.Loop(provisional, pump, filt, band, RATIO), vlock, folder),
                 lambda: settling_run(folder, vdd, provisional, band, vlock),
                 lambda: first_edge(bench, bench.start(), band, vlock, vlock, "first_edge_early")]
        (kvdd, drift), noise, settled, early = clock("supply, drift, noise and lock point", spice.each,
                                                     lambda task: task(), tasks, workers=len(tasks))
        oscillator = model.Oscillator(POINTS, table, servo, kvdd, drift)
        for end in drift:
            change = np.polyval(np.polyfit(POINTS, oscillator.drift_at(end, band), 2), vlock)
            print(f"drift: {change * 100:+.2f} % at the lock point from {temp:g} C to {end:g} C", flush=True)
        figures |= model_figures(oscillator, pump, filt, band, vlock, temp, windows) | noise
        figures["kvdd_mhz_per_v"] = kvdd / 1e6
        _, settling_pct = settling_comparison(model.Loop(oscillator, pump, filt, band, RATIO), settled)
        figures["settle_model_error_pct"] = settling_pct
        figures["lock_point_offset_ppm"] = predicted_offset(early, vdd, TARGET_HZ) * 1e6
    loop_model = model.Loop(oscillator, pump, filt, band, RATIO)

    if args.loop:
        # A first 60 ns run from the held start, at the model's lock point, goes beside the settling run.
        bench = transistor_bench(folder, vdd)

        def early_edge():
            start = bench.start()
            return start, first_edge(bench, start, band, vlock, vlock, "first_edge_early")

        settled, (start, early) = clock("settling run and first edge", spice.each,
                                        lambda task: task(), [lambda: settling_run(folder, vdd, oscillator, band, vlock),
                                                              early_edge])
        run, attempts, first_edges, stood_in = transistor_run(bench, start, clock, vdd, band, settled,
                                                    oscillator.gain(band, vlock), TARGET_HZ, (vlock, vlock, early))
        held, parts = lock.lock_held((settled["errors"], settled["counts"]), (run["errors"], run["counts"]),
                                     REF_STEP, STEP_CYCLE)
        print("lock: " + ", ".join(f"{name} {'yes' if value else 'no'}" for name, value in parts.items()), flush=True)
        compared = comparisons(loop_model, settled, run)
        first_ref = run["rising"][0]
        power = lock.mean_power(run["wave"]["time"], run["wave"]["i(vsupply)"], first_ref, run["wave"]["time"][-1], vdd)
        plot(folder / "lock.png", settled, run, compared, corner)
        first, final = lock.step_correction(run["errors"], REF_STEP, STEP_CYCLE)
        figures |= {
            "settle_error_last50_mean_ps": float(np.mean(settled["errors"][-50:])) * 1e12,
            "settle_error_last50_span_ps": float(np.ptp(settled["errors"][-50:])) * 1e12,
            "settle_model_error_pct": compared["settling_pct"],
            "transistor_offset_ppm": run["offset"] * 1e6,
            "transistor_attempts": attempts,
            "first_edge_runs": first_edges,
            "early_first_edge_used": int(stood_in),
            "transistor_predicted_ppm": run["predicted"] * 1e6,
            "transistor_step_seen_ps": first * 1e12,
            "transistor_step_left_ps": final * 1e12,
            "transistor_model_error_pct": compared["transistor_pct"],
            "step_error_pct": max(compared["settling_pct"], compared["transistor_pct"]),
            "power_mw": power * 1e3,
            "lock_held": int(held),
        }

    # report the fit, the run times and the figures
    parameters = {"band": band, "vlock_v": vlock, "kvco_mhz_per_v": oscillator.gain(band, vlock) / 1e6,
                  "icp_up_ua": pump.up * 1e6, "icp_dn_ua": pump.down * 1e6, "r1_kohm": filt.r1 / 1e3,
                  "c1_pf": filt.c1 * 1e12, "c2_pf": filt.c2 * 1e12, "servo_mhz": servo / 1e6}
    for label, seconds in clock.spent.items():
        print(f"cpu: {label} {seconds / 60:.2f} min", flush=True)
    print(f"cpu: all ngspice runs {sum(clock.spent.values()) / 60:.2f} min, wall {(time.monotonic() - began) / 60:.2f} min",
          flush=True)
    for name, value in (parameters | figures).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    command("loop bench" if "--loop" in sys.argv else "model bench", main)
