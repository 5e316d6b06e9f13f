"""Oscillator coverage, supply gain, drift and servo lag"""

import math
import os
import resource

import numpy as np

from . import command
from .. import measure, oscillator, spice

BANDS, WINDOW, VMID = oscillator.BANDS, oscillator.WINDOW, oscillator.VMID
SUPPLY_STEP = oscillator.SUPPLY_STEP
TEMPERATURES = (-40.0, 125.0)
TARGET = 800e6


def supply_and_drift(frequencies_at, vdd, temp, window, window_at):
    """Frequency at vdd and temp, supply gain in Hz/V, and relative changes at fixed codes to each far end.

    frequencies_at(label, vdd, temps) gives {temperature: frequency} at the lock point. The runs at
    the corner's supply share one call, and the calls go side by side. window maps each end of the
    control window to the lock band's frequency there at temp, and window_at(label, temperature)
    gives {vctrl: frequency} at both ends of the window at one far end of TEMPERATURES.

    Returns the changes as {point: {temperature: fraction}} for the points lock, low and high. A
    window run that raises leaves its temperature out of low and high, with the reason printed,
    because those figures have no limit of their own and the vco bench's rows do not stand on them.
    """
    ends = [end for end in TEMPERATURES if abs(end - temp) > 1]
    window = {volts: measure.positive_hertz(f"the window end at {volts:g} V", window.get(volts)) for volts in WINDOW}
    calls = [("lock", vdd, [temp] + ends), ("vddhigh", round(vdd + SUPPLY_STEP, 4), [temp]),
             ("vddlow", round(vdd - SUPPLY_STEP, 4), [temp])]
    tasks = [lambda call=call: frequencies_at(*call) for call in calls]
    tasks += [lambda end=end: window_or_reason(window_at, end, "cold" if end < temp else "hot") for end in ends]
    results = spice.each(lambda task: task(), tasks)

    # check the lock point and supply runs
    found = dict(zip([label for label, _, _ in calls], results))
    for label, _, temps in calls:
        if sorted(found[label]) != sorted(temps):
            raise measure.MeasureError(f"the {label} runs gave temperatures {sorted(found[label])}, "
                                       f"not {sorted(temps)}")
    drift = {"lock": oscillator.drift(found["lock"], temp), "low": {}, "high": {}}
    kvdd = (found["vddhigh"][temp] - found["vddlow"][temp]) / (2 * SUPPLY_STEP)

    # compare each window end with its frequency at the corner's temperature
    for end, ends_found in zip(ends, results[len(calls):]):
        if isinstance(ends_found, str):
            print(f"drift: no window-end figures to {end:g} C, because {ends_found}", flush=True)
            continue
        if sorted(ends_found) != sorted(WINDOW):
            raise measure.MeasureError(f"the window runs at {end:g} C gave {sorted(ends_found)} V, not {list(WINDOW)} V")
        for name, volts in zip(("low", "high"), WINDOW):
            at_end = measure.positive_hertz(f"the window end at {volts:g} V, {end:g} C", ends_found[volts])
            drift[name][end] = at_end / window[volts] - 1
    return found["lock"][temp], kvdd, drift


def window_or_reason(window_at, end, label):
    """window_at's frequencies at end, or the reason its runs failed as a string."""
    try:
        return window_at(f"ends_{label}", end)
    except (spice.SimulationError, measure.MeasureError) as error:
        return str(error)


def servo_bands():
    """Bands that get the servo step: the two end bands, or every band with KETZO_SERVO_BANDS=all.

    The least pole lay in band 7 at tt, ss and ff, with band 0 next to it at ss (vco bench, CI run
    of a9cf605), and the bands between were 3 to 19% above the least.
    """
    choice = os.environ.get("KETZO_SERVO_BANDS", "ends")
    if choice not in ("ends", "all"):
        raise spice.SimulationError(f"KETZO_SERVO_BANDS is {choice!r}, not ends or all")
    return tuple(BANDS) if choice == "all" else (BANDS[0], BANDS[-1])


def lock_candidates(low, high, margin=0.025):
    """The bands whose middle, guessed as the geometric mean of the ends, lies nearest TARGET.

    A band whose guess is within margin (relative) as near as the nearest one's is kept too, because
    the guess runs about 1% below the middle that a run gives.
    """
    guesses = {band: math.sqrt(low[band] * high[band]) for band in BANDS}
    distance = {band: abs(math.log(guesses[band] / TARGET)) for band in BANDS}
    nearest = min(distance.values())
    return [band for band in BANDS if distance[band] <= nearest + margin]


RFCF_BAND = 4


def rfcf_gain(folder, vdd, temp, with_network=None):
    """Frequency gain in percent of the ring's RF-CF network, band 4 at vmid, against the same ring without it.

    Both rings run at the same codes and vctrl, so at the same tail current. The network-free ring
    is the bench's own netlist with the four devices taken out of ring_cell. with_network is the
    frequency of the product's ring there, when the bench has it already.
    """
    bare = folder / "cells_without_rfcf.spice"
    bare.write_text(oscillator.without_rfcf(spice.netlist().read_text()))
    jobs = [("rfcf_without", bare)] + ([] if with_network else [("rfcf_with", None)])
    found = dict(zip([label for label, _ in jobs], spice.each(
        lambda job: oscillator.simulate(folder, job[0], RFCF_BAND, VMID, vdd, temp, netlist=job[1])[0], jobs)))
    with_network = with_network or found["rfcf_with"]
    print(f"band {RFCF_BAND} at {VMID} V: {with_network / 1e6:.1f} MHz with RF-CF, "
          f"{found['rfcf_without'] / 1e6:.1f} MHz without", flush=True)
    return oscillator.gain_pct(with_network, found["rfcf_without"])


def main():
    folder = spice.run_folder("vco")
    vdd = spice.vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    print(f"vco bench at corner {spice.corner() or '?'}, vdd {vdd} V, {temp} C", flush=True)

    # points of the tuning plot
    points = int(os.environ.get("KETZO_TUNING_POINTS", "2"))
    if points < 2:
        raise spice.SimulationError("KETZO_TUNING_POINTS must be 2 or more")
    sweep = [round(WINDOW[0] + (WINDOW[1] - WINDOW[0]) * index / (points - 1), 4) for index in range(points)]
    stepped = servo_bands()

    # run each band's points and its servo step in one process
    # The netlist is expanded once a band, and the runs without the step give the middle points.
    def band_runs(band):
        found, pole = oscillator.sweep(folder, f"band{band}", band, sweep, vdd, temp,
                                       servo_at=VMID if band in stepped else None)
        for vctrl in sweep:
            print(f"band {band} at {vctrl} V: {found[vctrl][0] / 1e6:.1f} MHz", flush=True)
        if pole:
            tau, old, new = pole
            print(f"band {band} at {VMID} V: {old / 1e6:.1f} MHz, step to {new / 1e6:.1f} MHz, "
                  f"pole {1 / (2 * math.pi * tau) / 1e6:.1f} MHz", flush=True)
        return found, pole

    # start the stepped bands first, since they take three times as long
    order = list(stepped) + [band for band in BANDS if band not in stepped]
    results = dict(zip(order, spice.each(band_runs, order)))
    table = {(band, vctrl): results[band][0][vctrl][0] for band in BANDS for vctrl in sweep}
    missed = sum(not followed for band in BANDS for _, followed in results[band][0].values())
    poles = {band: 1 / (2 * math.pi * results[band][1][0]) / 1e6 for band in stepped}
    middle = {band: results[band][1][1] for band in stepped}
    middle |= {band: table[band, VMID] for band in BANDS if VMID in sweep}

    low = [table[band, WINDOW[0]] for band in BANDS]
    high = [table[band, WINDOW[1]] for band in BANDS]
    figures = measure.band_figures(low, high)

    # middle points of the bands that can hold the lock point
    wanted = [band for band in lock_candidates(low, high) if band not in middle]
    found = spice.each(lambda band: oscillator.simulate(folder, f"band{band}_mid", band, VMID, vdd, temp), wanted)
    for band, (hertz, followed) in zip(wanted, found):
        print(f"band {band} at {VMID} V: {hertz / 1e6:.1f} MHz", flush=True)
        middle[band] = hertz
        missed += not followed

    # gain of the RF-CF network at equal tail current
    gain = rfcf_gain(folder, vdd, temp, middle.get(RFCF_BAND))

    # lock point near 800 MHz
    curves = {band: (low[band], middle[band], high[band]) for band in sorted(middle)}
    band, vctrl = oscillator.lock_point(curves, (WINDOW[0], VMID, WINDOW[1]), TARGET)
    print(f"lock point at band {band}, {vctrl:.4f} V", flush=True)

    # the lock point itself, the supply a step either side and the far ends of the temperature range
    # The lock band's window ends at the far ends run in processes of their own, so a ring that
    # fails to start there costs only their figures.
    def window_at(label, degrees):
        found, _ = oscillator.sweep(folder, label, band, list(WINDOW), vdd, degrees)
        return {volts: hertz for volts, (hertz, _) in found.items()}

    locked, kvdd, drifts = supply_and_drift(
        lambda label, volts, temps: oscillator.temperatures(folder, label, band, vctrl, volts, temps), vdd, temp,
        {WINDOW[0]: low[band], WINDOW[1]: high[band]}, window_at)
    changes = drifts["lock"]
    kvdd /= 1e6
    fine_down = (low[band] / locked - 1) * 100
    fine_up = (high[band] / locked - 1) * 100
    drift = oscillator.drift_per_kelvin(changes, temp) * 1e6

    plot(folder / "tuning.png", table, sweep, spice.corner())
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {children.ru_utime + children.ru_stime:.0f} s", flush=True)

    # report figures
    print(f"fmin_mhz = {figures['fmin_mhz']:.2f}")
    print(f"fmax_mhz = {figures['fmax_mhz']:.2f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"kvdd_mhz_per_v = {kvdd:.2f}")
    print(f"drift_ppm_per_k = {drift:.1f}")
    for end, change in changes.items():
        print(f"drift_to_{'cold' if end < temp else 'hot'}_pct = {change * 100:.3f}")
    for point, by_end in drifts.items():
        for end, change in by_end.items():
            print(f"drift_{point}_to_{'cold' if end < temp else 'hot'}_pct = {change * 100:.3f}")
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"fine_down_pct = {fine_down:.2f}")
    print(f"fine_up_pct = {fine_up:.2f}")
    print(f"fine_ratio_min = {figures['fine_ratio_min']:.4f}")
    print(f"converter_missed_points = {missed}")
    print(f"servo_pole_min_mhz = {min(poles.values()):.1f}")
    print(f"rfcf_gain_pct = {gain:.2f}")
    for band in BANDS:
        print(f"band{band}_low_mhz = {low[band] / 1e6:.2f}")
        if band in middle:
            print(f"band{band}_mid_mhz = {middle[band] / 1e6:.2f}")
        print(f"band{band}_high_mhz = {high[band] / 1e6:.2f}")
        if band in poles:
            print(f"band{band}_servo_pole_mhz = {poles[band]:.1f}")
    return 0


def plot(path, table, sweep, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for band in BANDS:
        axes.plot(sweep, [table[band, vctrl] / 1e6 for vctrl in sweep], "o-", markersize=3, label=f"band {band}")
    axes.axhspan(600, 800, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Tuning curves, {corner or 'corner'} (schematic)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"wrote {path}", flush=True)


if __name__ == "__main__":
    command("vco bench", main)
