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


def supply_and_drift(frequency_at, vdd, temp):
    """Frequency at vdd and temp, supply gain in Hz/V, and relative change to each far end of TEMPERATURES.

    frequency_at(label, vdd, temp) gives one frequency at fixed codes; the runs go side by side.
    """
    ends = [end for end in TEMPERATURES if abs(end - temp) > 1]
    labels = {end: "cold" if end < temp else "hot" for end in ends}
    runs = [("lock", vdd, temp), ("vddhigh", round(vdd + SUPPLY_STEP, 4), temp),
            ("vddlow", round(vdd - SUPPLY_STEP, 4), temp)] + [(labels[end], vdd, end) for end in ends]
    found = dict(zip([label for label, _, _ in runs], spice.each(lambda run: frequency_at(*run), runs)))
    drift = oscillator.drift({temp: found["lock"]} | {end: found[labels[end]] for end in ends}, temp)
    return found["lock"], (found["vddhigh"] - found["vddlow"]) / (2 * SUPPLY_STEP), drift


def servo_run(folder, band, vdd, temp):
    """Pole of the step response at VMID in MHz, and the frequency of the run without the step."""
    tau, old, new = oscillator.servo(folder, f"servo_band{band}", band, vdd, temp)
    pole = 1 / (2 * math.pi * tau) / 1e6
    print(f"band {band} at {VMID} V: {old / 1e6:.1f} MHz, step to {new / 1e6:.1f} MHz, "
          f"pole {pole:.1f} MHz", flush=True)
    return pole, old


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
    # sweep every band at both window ends, and inside the window for a tuning plot
    grid = [(band, vctrl) for band in BANDS for vctrl in sweep]

    def point(key):
        band, vctrl = key
        hertz, followed = oscillator.simulate(folder, f"band{band}_{int(round(vctrl * 1000))}mv", band, vctrl, vdd, temp)
        print(f"band {band} at {vctrl} V: {hertz / 1e6:.1f} MHz", flush=True)
        return hertz, followed

    # step vctrl at the middle of the window in every band, beside the sweep
    # The run without the step gives the band's frequency at the middle.
    tasks = [lambda band=band: servo_run(folder, band, vdd, temp) for band in BANDS]
    tasks += [lambda key=key: point(key) for key in grid]
    results = spice.each(lambda task: task(), tasks)
    poles = {band: results[band][0] for band in BANDS}
    middle = {band: results[band][1] for band in BANDS}
    found = dict(zip(grid, results[len(BANDS):]))
    table = {key: value[0] for key, value in found.items()}
    missed = sum(not followed for _, followed in found.values())

    low = [table[band, WINDOW[0]] for band in BANDS]
    high = [table[band, WINDOW[1]] for band in BANDS]
    figures = measure.band_figures(low, high)

    # lock point near 800 MHz
    curves = {band: (low[band], middle[band], high[band]) for band in BANDS}
    band, vctrl = oscillator.lock_point(curves, (WINDOW[0], VMID, WINDOW[1]), TARGET)
    print(f"lock point at band {band}, {vctrl:.4f} V", flush=True)

    # the lock point itself, the supply a step either side and the far ends of the temperature range
    locked, kvdd, changes = supply_and_drift(
        lambda label, volts, degrees: oscillator.simulate(folder, label, band, vctrl, volts, degrees)[0], vdd, temp)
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
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"fine_down_pct = {fine_down:.2f}")
    print(f"fine_up_pct = {fine_up:.2f}")
    print(f"fine_ratio_min = {figures['fine_ratio_min']:.4f}")
    print(f"converter_missed_points = {missed}")
    print(f"servo_pole_min_mhz = {min(poles.values()):.1f}")
    for band in BANDS:
        print(f"band{band}_low_mhz = {low[band] / 1e6:.2f}")
        print(f"band{band}_mid_mhz = {middle[band] / 1e6:.2f}")
        print(f"band{band}_high_mhz = {high[band] / 1e6:.2f}")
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
