"""Oscillator coverage, supply gain, drift and servo lag"""

import math
import os
import resource
import string

import numpy as np

from . import command
from .. import held, measure, oscillator, spice

ROOT = spice.ROOT
BANDS = range(8)
WINDOW = (0.8, 1.2)
VMID = 1.0
SWING = 0.45
SETTLE = 3e-9
CYCLES = 6
SUPPLY_STEP = 0.05
TEMPERATURES = (-40.0, 125.0)
TARGET = 800e6
SERVO_STEP = 0.02
SERVO_BEFORE = 4
SERVO_AFTER = 16e-9
SERVO_CYCLES = 12
SERVO_EDGE = 20e-12


def expected(band, vctrl):
    """A low guess of the frequency, from the typical corner, to size the first run."""
    return 0.8 * 560e6 * 1.07 ** band * (1 + 0.9 * (vctrl - WINDOW[0]))


def converter_outputs(vdd, prefix="", instance="xconv", low=0.2):
    """Each converter's two first-stage outputs (y, yb) at the levels the held ring gives."""
    state = {}
    for k, high in enumerate(held.converter_inputs_high()):
        name = f"{prefix}{instance}{k}."
        state[name + "y"], state[name + "yb"] = (low, vdd) if high else (vdd, low)
    return state


def servo_guess(vdd, prefix="", core="xring"):
    """First guesses for the replica servo's amplifier, the reference behind vpl."""
    name = f"{prefix}{core}."
    return {
        name + "repn": round(vdd - SWING, 4), name + "repp": vdd, name + "repcs": round(vdd - 0.8, 4),
        name + "shiftrep": round(vdd - 1.35, 4), name + "shiftlow": round(vdd - 1.35, 4),
        name + "ampbias": round(vdd - 1.2, 4), name + "amptail": round(vdd - 0.2, 4), name + "ampdiode": 0.7,
    }


# ring_bias's band decoder, gate by gate: inputs, output and devices as (type, one end, gate, other end)
DECODER = {
    "xdecode1": (("band0", "band1", "band2"), "therm1b",
                 (("p", "vdd", "a", "mid1"), ("p", "mid1", "b", "mid2"), ("p", "mid2", "c", "y"),
                  ("n", "y", "a", "vss"), ("n", "y", "b", "vss"), ("n", "y", "c", "vss"))),
    "xdecode2": (("band1", "band2"), "therm2b",
                 (("p", "vdd", "a", "mid"), ("p", "mid", "b", "y"), ("n", "y", "a", "vss"), ("n", "y", "b", "vss"))),
    "xdecode3": (("band1", "band0", "band2"), "therm3b",
                 (("p", "vdd", "a1", "mid"), ("p", "vdd", "a2", "mid"), ("p", "mid", "b", "y"),
                  ("n", "y", "a1", "stack"), ("n", "stack", "a2", "vss"), ("n", "y", "b", "vss"))),
    "xdecode5": (("band0", "band1", "band2"), "therm5b",
                 (("p", "vdd", "a1", "stack"), ("p", "stack", "a2", "y"), ("p", "vdd", "b", "y"),
                  ("n", "y", "a1", "mid"), ("n", "y", "a2", "mid"), ("n", "mid", "b", "vss"))),
    "xdecode6": (("band2", "band1"), "therm6b",
                 (("p", "vdd", "a", "y"), ("p", "vdd", "b", "y"), ("n", "y", "a", "mid"), ("n", "mid", "b", "vss"))),
    "xdecode7": (("band2", "band1", "band0"), "therm7b",
                 (("p", "vdd", "a", "y"), ("p", "vdd", "b", "y"), ("p", "vdd", "c", "y"),
                  ("n", "y", "a", "mid1"), ("n", "mid1", "b", "mid2"), ("n", "mid2", "c", "vss"))),
}
PINS = {3: ("a", "b", "c"), 2: ("a", "b")}
THRESHOLD = 0.45


def decoder_state(vdd, band, prefix="", bias="xringbias"):
    """The band decoder's outputs and the nodes inside its stacks, for one band code.

    A stack node that an on device ties to a rail or to the gate's output takes that level, less a
    threshold where it passes through the wrong type. A node that every device leaves floating
    takes the rail of its own stack.
    """
    bits = {f"band{bit}": bool(band >> bit & 1) for bit in range(3)}
    state = {}
    for gate, (inputs, output, devices) in DECODER.items():
        pins = ("a1", "a2", "b") if gate in ("xdecode3", "xdecode5") else PINS[len(inputs)]
        levels = dict(zip(pins, (bits[name] for name in inputs)))
        on = [(one, other, kind) for kind, one, pin, other in devices if levels[pin] == (kind == "n")]

        # the output from the pull-up side, then every node reached from a known one
        known = {"vdd": vdd, "vss": 0.0}
        pulled_up = {"vdd"}
        for _ in devices:
            pulled_up |= {b for a, b, kind in on if kind == "p" and a in pulled_up}
            pulled_up |= {a for a, b, kind in on if kind == "p" and b in pulled_up}
        known["y"] = vdd if "y" in pulled_up else 0.0
        for _ in devices:
            for one, other, kind in on:
                for source, target in ((one, other), (other, one)):
                    if source in known and target not in known:
                        level = known[source]
                        if kind == "p" and level < vdd / 2:
                            level = THRESHOLD
                        elif kind == "n" and level > vdd / 2:
                            level = round(vdd - THRESHOLD, 4)
                        known[target] = level
        nodes = {node for _, one, _, other in devices for node in (one, other)} - {"vdd", "vss", "y"}
        for node in sorted(nodes):
            pmos_only = all(kind == "p" for kind, one, _, other in devices if node in (one, other))
            state[f"{prefix}{bias}.{gate}.{node}"] = known.get(node, vdd if pmos_only else 0.0)
        state[f"{prefix}{bias}.{output}"] = known["y"]
    return state


def held_state(vdd, band):
    """.ic and .nodeset lines of the oscillator deck's start, and the nodes that must be held.

    The ring is held at one switched state and every converter, with its tap loads, at the levels
    that state gives, because Newton's method finds no way from all-zero guesses through the ten
    high-gain converter paths. The reference lines get first guesses only.
    """
    # Hold y, yb and the band decoder and guess the servo's amplifier too. Without them most ff
    # decks needed gmin stepping (doc/failures/oscillator-ff-gmin-stepping.md).
    state = held.ring(vdd) | held.converters(vdd) | converter_outputs(vdd) | decoder_state(vdd, band)
    guesses = held.bias_guess(vdd) | servo_guess(vdd)
    text = held.lines(".ic", state) + "\n" + held.lines(".nodeset", guesses)
    return text, state


def band_of(settings):
    """The band code that a deck's band0 to band2 settings give."""
    return sum(1 << bit for bit in range(3) if float(settings[f"band{bit}"]) > float(settings["vdd"]) / 2)


def deck(settings):
    template = string.Template((ROOT / "benches" / "vco.sp").read_text())
    return template.substitute(settings)


def checked_deck(settings, name):
    """The deck, refused unless its start is held."""
    text = deck(settings)
    held.require(text, held_state(float(settings["vdd"]), band_of(settings))[1], name)
    return text


def settings_for(folder, name, band, vctrl, vdd, temp, stop, step):
    settings = {
        "header": spice.header(), "netlist": spice.netlist(), "vdd": vdd, "low": round(vdd - SWING, 4),
        "vctrl": vctrl, "temp": temp, "wave": folder / f"{name}.txt", "stop": f"{stop:.4g}", "step": f"{step:.4g}",
        "held": held_state(vdd, band)[0],
    }
    for bit in range(3):
        settings[f"band{bit}"] = vdd if band >> bit & 1 else 0
    return settings


def ring_crossings(data):
    """Rising zero crossings of o0p - o0n."""
    return measure.edges(data["time"], data["v(o0p)"] - data["v(o0n)"], 0.0)


def check_started(data, name):
    """Raise unless o0p - o0n swings at least SWING peak to peak after SETTLE.

    A ring left off by an operating point that fell back to the transient one sits at its
    balanced point, where numerical noise crosses zero as often as a running ring.
    """
    missing = [key for key in ("time", "v(o0p)", "v(o0n)") if key not in data]
    if missing:
        raise measure.MeasureError(f"{name}: the wave has no {missing[0]}")
    ring = data["v(o0p)"] - data["v(o0n)"]
    settled = ring[data["time"] > SETTLE]
    if settled.size < 2:
        raise measure.MeasureError(f"{name}: no samples after {SETTLE * 1e9:g} ns")
    swing = float(np.ptp(settled))
    if not swing >= SWING:
        raise spice.SimulationError(f"{name}: the ring swings {swing:.3g} V after start-up, less than {SWING} V")


def simulate(folder, name, band, vctrl, vdd, temp):
    """Frequency at one band and control voltage, and whether phase 0 followed the ring."""
    guess = expected(band, vctrl)

    # A run that was too short for the frequency is repeated once, sized from what it saw.
    for attempt in range(2):
        stop = SETTLE + CYCLES / guess
        settings = settings_for(folder, name, band, vctrl, vdd, temp, stop, 1 / (50 * 1.3 * guess))
        wave = settings["wave"]
        if wave.exists():
            wave.unlink()
        spice.run(checked_deck(settings, name), folder, name, minutes=30, outputs=[wave.name])

        # count edges on phase 0 and on the ring after start-up
        data = measure.read_wrdata(wave)
        time = data["time"]
        check_started(data, name)
        ring = data["v(o0p)"] - data["v(o0n)"]
        measured = ring_crossings(data)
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


def servo(folder, name, band, vdd, temp, vctrl=VMID, step=SERVO_STEP, workers=1):
    """Single-pole fit of the frequency's response to a vctrl step: (time constant, old hertz, new hertz).

    A second run with the same source breakpoints and no step takes out the start-up drift. With
    workers = 2 the two runs go side by side.
    """
    guess = expected(band, vctrl)
    start = SETTLE + SERVO_BEFORE / guess
    after = max(SERVO_AFTER, SERVO_CYCLES / guess)

    # A slow band gets one more pair of runs with a record long enough for its pole.
    for attempt in range(2):
        def crossings_of(run, after=after):
            label, size = run
            source = (f"pwl(0 {vctrl:.4f} {start:.5g} {vctrl:.4f} "
                      f"{start + SERVO_EDGE:.5g} {vctrl + size:.4f})")
            settings = settings_for(folder, f"{name}_{label}", band, source, vdd, temp, start + after,
                                    1 / (50 * 1.3 * guess))
            wave = settings["wave"]
            if wave.exists():
                wave.unlink()
            spice.run(checked_deck(settings, f"{name}_{label}"), folder, f"{name}_{label}", minutes=30,
                      outputs=[wave.name])

            # both crossings of the ring's own stage 0, which the converters only delay
            data = measure.read_wrdata(wave)
            check_started(data, f"{name}_{label}")
            ring = data["v(o0p)"] - data["v(o0n)"]
            both = np.sort(np.concatenate([measure.edges(data["time"], ring, 0.0),
                                           measure.edges(data["time"], ring, 0.0, rising=False)]))
            return both[both > SETTLE]

        runs = (("flat", 0.0), ("step", step))
        crossings = dict(zip([label for label, _ in runs], spice.each(crossings_of, runs, workers=workers)))

        # Half cycles are counted, so the fitted frequencies are halved.
        try:
            tau, old, new = oscillator.servo_pole(crossings["flat"], crossings["step"], start + SERVO_EDGE / 2)
            return tau, old / 2, new / 2
        except measure.MeasureError as error:
            if attempt or "too soon" not in str(error):
                raise
            after *= 2
            print(f"{name}: {error}, running again for {after * 1e9:.0f} ns", flush=True)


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
    tau, old, new = servo(folder, f"servo_band{band}", band, vdd, temp)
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
        hertz, followed = simulate(folder, f"band{band}_{int(round(vctrl * 1000))}mv", band, vctrl, vdd, temp)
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
        lambda label, volts, degrees: simulate(folder, label, band, vctrl, volts, degrees)[0], vdd, temp)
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
