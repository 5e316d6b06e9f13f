"""Oscillator coverage, supply gain and drift"""

import os
import string

from . import command
from .. import measure, spice

ROOT = spice.ROOT
BANDS = range(8)
WINDOW = (0.8, 1.2)
SWING = 0.45
SETTLE = 3e-9
CYCLES = 21
SUPPLY_STEP = 0.05
TEMPERATURE_STEP = 30


def expected(band, vctrl):
    """A low guess of the frequency, from the typical corner, to size the first run."""
    return 0.85 * 500e6 * 1.13 ** band * (1 + vctrl - WINDOW[0])


def deck(settings):
    template = string.Template((ROOT / "benches" / "vco.sp").read_text())
    return template.substitute(settings)


def simulate(folder, name, band, vctrl, vdd, temp):
    guess = expected(band, vctrl)

    # A run that was too short for the frequency is repeated once, sized from what it saw.
    for attempt in range(2):
        stop = SETTLE + CYCLES / guess
        wave = folder / f"{name}.txt"
        settings = {
            "header": spice.header(), "netlist": spice.netlist(), "vdd": vdd, "low": round(vdd - SWING, 4),
            "vctrl": vctrl, "temp": temp, "wave": wave, "stop": f"{stop:.4g}", "step": f"{1 / (50 * 1.3 * guess):.4g}",
        }
        for bit in range(3):
            settings[f"band{bit}"] = vdd if band >> bit & 1 else 0
        if wave.exists():
            wave.unlink()
        spice.run(deck(settings), folder, name, minutes=30)

        # count edges on phase 0 and on the ring after start-up
        data = measure.read_wrdata(wave)
        time = data["time"]
        ring = data["v(o0p)"] - data["v(o0n)"]
        measured = measure.edges(time, ring, 0.0)
        measured = measured[measured > SETTLE]
        phase = measure.edges(time, data["v(ph0)"], vdd / 2)
        phase = phase[phase > SETTLE]
        if measured.size >= CYCLES - 2:
            if phase.size >= measured.size - 1:
                return measure.frequency(time, data["v(ph0)"], vdd / 2, settle=SETTLE), True
            # The converter can fall behind a ring that runs far above 800 MHz, so the ring itself is timed.
            print(f"{name}: ph0 made {phase.size} edges against {measured.size} on the ring, "
                  "timed on the ring nodes", flush=True)
            return measure.frequency(time, ring, 0.0, settle=SETTLE), False
        if measured.size < 3:
            break
        guess = 0.9 * measure.frequency(time, ring, 0.0, settle=SETTLE)
        print(f"{name}: {measured.size} cycles measured, running again for {CYCLES}", flush=True)
    raise spice.SimulationError(f"{name}: {measured.size} ring cycles after start-up, {CYCLES - 2} needed")


def main():
    folder = spice.run_folder("vco")
    vdd = spice.vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    print(f"vco bench at corner {spice.corner() or '?'}, vdd {vdd} V, {temp} C", flush=True)

    # sweep every band at both window ends, and inside it for a tuning plot
    points = int(os.environ.get("KETZO_TUNING_POINTS", "2"))
    if points < 2:
        raise spice.SimulationError("KETZO_TUNING_POINTS must be 2 or more")
    sweep = [round(WINDOW[0] + (WINDOW[1] - WINDOW[0]) * index / (points - 1), 4) for index in range(points)]
    table = {}
    missed = 0
    for band in BANDS:
        for vctrl in sweep:
            name = f"band{band}_{int(vctrl * 1000)}mv"
            table[band, vctrl], followed = simulate(folder, name, band, vctrl, vdd, temp)
            missed += not followed
            print(f"band {band} at {vctrl} V: {table[band, vctrl] / 1e6:.1f} MHz", flush=True)

    low = [table[band, WINDOW[0]] for band in BANDS]
    high = [table[band, WINDOW[1]] for band in BANDS]
    figures = measure.band_figures(low, high)

    # supply gain near 800 MHz
    band, vctrl = min(table, key=lambda point: abs(table[point] - 800e6))
    print(f"supply and temperature points at band {band}, {vctrl} V", flush=True)
    raised = simulate(folder, "supply_high", band, vctrl, round(vdd + SUPPLY_STEP, 4), temp)[0]
    lowered = simulate(folder, "supply_low", band, vctrl, round(vdd - SUPPLY_STEP, 4), temp)[0]
    kvdd = (raised - lowered) / (2 * SUPPLY_STEP) / 1e6

    # drift toward the middle of the temperature range
    other = temp + TEMPERATURE_STEP if temp < 60 else temp - TEMPERATURE_STEP
    moved = simulate(folder, "temperature", band, vctrl, vdd, other)[0]
    drift = (moved - table[band, vctrl]) / table[band, vctrl] / (other - temp) * 1e6

    plot(folder / "tuning.png", table, sweep, spice.corner())

    # report figures
    print(f"fmin_mhz = {figures['fmin_mhz']:.2f}")
    print(f"fmax_mhz = {figures['fmax_mhz']:.2f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"kvdd_mhz_per_v = {kvdd:.2f}")
    print(f"drift_ppm_per_k = {drift:.1f}")
    print(f"fine_ratio_min = {figures['fine_ratio_min']:.4f}")
    print(f"converter_missed_points = {missed}")
    for band in BANDS:
        print(f"band{band}_low_mhz = {low[band] / 1e6:.2f}")
        print(f"band{band}_high_mhz = {high[band] / 1e6:.2f}")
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
