"""Ring and bias at the crossings"""

import math
import os
import tomllib
from pathlib import Path

import numpy as np

from . import command
from .. import measure, oscillator, spice

ROOT = spice.ROOT
REFERENCE = "tt"
CROSSINGS = ("ss_cold", "ff_hot_low", "ss_passives_low", "ff_passives_high")
BANDS = (0, 7)
WINDOW = oscillator.WINDOW
SETTLE = oscillator.SETTLE

# A stopped ring sits at its balanced point with millivolts across the pair, and the least swing
# of a running ring at the crossings was 0.37 V, so 0.1 V peak to peak tells the two apart.
LIVE_SWING = 0.1
LEAST_EDGES = 3
# A ring far slower than its guess gets one longer run, sized from the edges it made.
WANTED_EDGES = oscillator.CYCLES - 2

KIT_FILES = (
    "continuous/parameters_fet_{process}.spice", "continuous/parameters_res_{res_set}.spice",
    "continuous/parameters_cap_{cap_set}.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
    "corners/{process}.spice", "corners/{process}/specialized_cells.spice",
    "rescap/res_{res}__cap_{cap}.spice", "rescap/res_{res}__cap_{cap}__lin.spice",
)


def read_corners(limits, crossings):
    """{name: corner} of REFERENCE from the limits file and of CROSSINGS from the crossings file."""
    found = {}
    for path, names in ((Path(limits), (REFERENCE,)), (Path(crossings), CROSSINGS)):
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise spice.SimulationError(f"can't read the corners of {path}: {error}") from None
        listed = {corner.get("name"): corner for corner in table.get("corner", [])}
        for name in names:
            if name not in listed:
                raise spice.SimulationError(f"{path} defines no corner {name}")
            found[name] = listed[name]
    return found


def header_text(kit, corner):
    """The models of one corner from the kit's combined library, laid out as signoff's own header."""
    kit = Path(kit)
    name = corner.get("name", "?")
    try:
        process, vdd, temp = str(corner["process"]), float(corner["vdd"]), float(corner["temp"])
    except (KeyError, TypeError, ValueError):
        raise spice.SimulationError(f"corner {name} lacks a process, vdd or temp") from None
    res, cap = corner.get("res"), corner.get("cap")
    if (res is None) != (cap is None) or any(level not in (None, "low", "high") for level in (res, cap)):
        raise spice.SimulationError(f"corner {name} has res {res!r} and cap {cap!r}; both or neither must be "
                                    "low or high")

    # name every file of the corner
    fields = {"process": process, "res_set": res or "nom", "cap_set": cap or "nom",
              "res": res or "typical", "cap": cap or "typical"}
    files = [kit / pattern.format(**fields) for pattern in KIT_FILES]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise spice.SimulationError(f"corner {name}: the kit has no {missing[0]}")

    lines = [f"* {name}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    lines += [".option seed=1 method=trap", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.SimulationError("PDK_ROOT is not set, so the kit's models can't be found")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


def ring_point(data, name):
    """Swing, vlow and frequency of one run, as a dict.

    The swing is the peak to peak of o0p - o0n over the second half of the record after SETTLE, so
    that a ring dying out from its held start shows the swing it is left with. hertz is None for a
    ring with no cycle or with fewer than LEAST_EDGES rising edges, and rough is timed from two.
    """
    missing = [key for key in ("time", "v(o0p)", "v(o0n)", "v(vlow)") if key not in data]
    if missing:
        raise measure.MeasureError(f"{name}: the wave has no {missing[0]}")
    time = measure._increasing(f"{name}: time", measure._series(f"{name}: time", data["time"], 2))
    columns = [measure._series(f"{name}: {key}", data[key], 2) for key in ("v(o0p)", "v(o0n)", "v(vlow)")]
    if any(column.size != time.size for column in columns):
        raise measure.MeasureError(f"{name}: the wave's columns differ in length")
    ring, low = columns[0] - columns[1], columns[2]

    # take the second half of the settled record
    late = time >= (SETTLE + time[-1]) / 2
    if not time[-1] > SETTLE or late.sum() < 2:
        raise measure.MeasureError(f"{name}: no samples after {SETTLE * 1e9:g} ns")
    swing = float(np.ptp(ring[late]))
    vlow = float(np.mean(low[late]))

    # count rising crossings after start-up
    edges = measure.edges(time, ring, 0.0)
    edges = edges[edges > SETTLE]
    live = swing >= LIVE_SWING
    rough = float((edges.size - 1) / (edges[-1] - edges[0])) if live and edges.size >= 2 else None
    return {"swing": swing, "vlow": vlow, "edges": int(edges.size), "span": float(time[-1] - SETTLE),
            "rough": rough, "hertz": rough if edges.size >= LEAST_EDGES else None}


def longer_guess(point):
    """A frequency guess for the longer run of a live ring with too few edges, or None when none is needed.

    The guess is low on purpose, so that the longer run holds WANTED_EDGES. A ring with one edge or
    none gets a record about twelve times as long.
    """
    if point["swing"] < LIVE_SWING or point["edges"] >= WANTED_EDGES:
        return None
    if point["rough"]:
        return 0.9 * point["rough"]
    return 0.5 / point["span"]


def swing_ratios(crossing_swings, reference_swings):
    """(least, greatest) of each crossing point's swing over the reference's at the same band and vctrl.

    Both map (band, vctrl) or (corner, band, vctrl) keys ending in (band, vctrl) to volts.
    """
    if not crossing_swings:
        raise measure.MeasureError("no crossing points")
    ratios = []
    for key, swing in crossing_swings.items():
        point = tuple(key[-2:])
        if point not in reference_swings:
            raise measure.MeasureError(f"no reference swing at band {point[0]}, {point[1]} V")
        base = measure._number("reference swing", reference_swings[point])
        if not base >= LIVE_SWING:
            raise measure.MeasureError(f"the reference ring swings {base:.3g} V at band {point[0]}, {point[1]} V, "
                                       "so it has stopped")
        ratios.append(measure._number("swing", swing) / base)
    return min(ratios), max(ratios)


def lowest_worst(frequencies):
    """Greatest over the crossings of the low window end's frequency; a ring with no cycle counts as infinite."""
    if not frequencies:
        raise measure.MeasureError("no low-end frequencies")
    return max(math.inf if hertz is None else measure._number("frequency", hertz) for hertz in frequencies)


def highest_worst(frequencies):
    """Least over the crossings of the high window end's frequency; a ring with no cycle counts as zero."""
    if not frequencies:
        raise measure.MeasureError("no high-end frequencies")
    return min(0.0 if hertz is None else measure._number("frequency", hertz) for hertz in frequencies)


def backward_bands(bands):
    """How many bands tune backwards or make no cycle, from (f at WINDOW[0], f at WINDOW[1]) pairs."""
    count = 0
    for pair in bands:
        if len(pair) != 2:
            raise measure.MeasureError(f"a band has {len(pair)} frequencies, not 2")
        low, high = pair
        if low is None or high is None:
            count += 1
            continue
        low, high = measure._number("frequency", low), measure._number("frequency", high)
        if low <= 0 or high <= 0:
            raise measure.MeasureError("a frequency is not positive")
        count += not high > low
    return count


# Runs

def settings(header, band, source, vdd, temp, runs):
    values = {"header": header, "netlist": spice.netlist(), "vdd": vdd, "temp": temp, "vctrl": source,
              "runs": runs, "held": oscillator.held_state(vdd, band)[0]}
    for bit in range(3):
        values[f"band{bit}"] = vdd if band >> bit & 1 else 0
    return values


def transient(step, stop, wave):
    return f"tran {step:.4g} {stop:.4g}\nwrdata {wave} v(o0p) v(o0n) v(vlow)"


def band_deck(folder, name, header, band, vdd, temp, plan):
    """(deck, count of time points, {label: (wave, stop)}) that runs [(label, vctrl, guess)] of one band.

    Each transient is bounded by the count of time points that its stop time would take at the step
    of the band's own guess. A slow ring's longer run is stepped at its own guess, and its fast edges
    need more points than that step alone would give.
    """
    lines, records, points = [], {}, 0
    for index, (label, vctrl, guess) in enumerate(plan):
        stop, step = oscillator.record(band, vctrl, guess)
        finest = min(step, oscillator.record(band, vctrl)[1])
        points = max(points, spice.tran_points(f"{finest:.4g} {stop:.4g}"))
        wave = folder / f"{name}_{label}.txt"
        records[label] = (wave, stop)
        if index:
            values = " ".join(f"{value:.10g}" for value in oscillator.levels(vctrl))
            lines += ["destroy all", f"alter @vcontrol[pwl] = [ {values} ]"]
        lines.append(transient(step, stop, wave))
    first = oscillator.pwl(oscillator.levels(plan[0][1]))
    deck = oscillator.checked_deck(settings(header, band, first, vdd, temp, "\n".join(lines)), name)
    return deck, points, records


def run_points(folder, name, header, band, vdd, temp, plan):
    """Run [(label, vctrl, guess)] of one band in one ngspice process: {label: wave data}."""
    deck, points, records = band_deck(folder, name, header, band, vdd, temp, plan)
    for wave, _ in records.values():
        if wave.exists():
            wave.unlink()
    spice.run(deck, folder, name, points=points)

    found = {}
    for label, (wave, stop) in records.items():
        data = measure.read_wrdata(wave)
        if data["time"][-1] < float(f"{stop:.4g}") * (1 - 1e-6):
            raise spice.SimulationError(f"{name}_{label}: the wave ends at {data['time'][-1]:.4g} s, "
                                        f"short of {stop:.4g} s")
        found[label] = data
    return found


def band_points(folder, corner, header, band):
    """{vctrl: ring_point} at both window ends of one band at one corner."""
    name = f"{corner['name']}_band{band}"
    vdd, temp = float(corner["vdd"]), float(corner["temp"])
    labels = {vctrl: f"{int(round(vctrl * 1000))}mv" for vctrl in WINDOW}
    waves = run_points(folder, name, header, band, vdd, temp, [(labels[vctrl], vctrl, None) for vctrl in WINDOW])
    points = {vctrl: ring_point(waves[labels[vctrl]], f"{name}_{labels[vctrl]}") for vctrl in WINDOW}

    # run the slow points again, longer, in one process
    guesses = {vctrl: longer_guess(point) for vctrl, point in points.items()}
    plan = [(labels[vctrl], vctrl, guess) for vctrl, guess in guesses.items() if guess]
    for label, vctrl, guess in plan:
        print(f"{name}_{label}: {points[vctrl]['edges']} ring edges, running again for a guess of "
              f"{guess / 1e6:.1f} MHz", flush=True)
    if plan:
        again = run_points(folder, f"{name}_again", header, band, vdd, temp, plan)
        for label, vctrl, _ in plan:
            points[vctrl] = ring_point(again[label], f"{name}_again_{label}")

    for vctrl, point in points.items():
        shown = "no cycle" if point["hertz"] is None else f"{point['hertz'] / 1e6:.1f} MHz"
        print(f"{corner['name']} band {band} at {vctrl} V: {shown}, swing {point['swing']:.3f} V, "
              f"vdd - vlow {vdd - point['vlow']:.3f} V", flush=True)
    return points


def main():
    folder = spice.run_folder("crossbias")
    kit = kit_folder()
    corners = read_corners(ROOT / "signoff" / "ketzo.limits.toml", ROOT / "sweeps" / "crossings.toml")
    print(f"crossbias bench: bands {BANDS[0]} and {BANDS[1]} at {WINDOW[0]} and {WINDOW[1]} V, "
          f"at {REFERENCE} and {', '.join(CROSSINGS)}", flush=True)

    # write each corner's header
    headers = {}
    for name, corner in corners.items():
        headers[name] = folder / f"header_{name}.spice"
        headers[name].write_text(header_text(kit, corner))
        print(f"{name}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
              f"passives {corner.get('res', 'typical')}", flush=True)

    # run every band at every corner
    jobs = [(name, band) for name in corners for band in BANDS]
    results = spice.each(lambda job: band_points(folder, corners[job[0]], headers[job[0]], job[1]), jobs)
    points = {(name, band, vctrl): point for (name, band), found in zip(jobs, results)
              for vctrl, point in found.items()}

    # judge the crossings against the reference
    crossing = {key: point for key, point in points.items() if key[0] != REFERENCE}
    reference = {key[1:]: point["swing"] for key, point in points.items() if key[0] == REFERENCE}
    least, greatest = swing_ratios({key: point["swing"] for key, point in crossing.items()}, reference)
    low_end = lowest_worst([crossing[name, BANDS[0], WINDOW[0]]["hertz"] for name in CROSSINGS])
    high_end = highest_worst([crossing[name, BANDS[-1], WINDOW[1]]["hertz"] for name in CROSSINGS])
    backward = backward_bands([(crossing[name, band, WINDOW[0]]["hertz"], crossing[name, band, WINDOW[1]]["hertz"])
                               for name in CROSSINGS for band in BANDS])
    swings = [point["swing"] for point in crossing.values()]

    # report figures
    print(f"swing_least_ratio = {least:.4f}")
    print(f"swing_greatest_ratio = {greatest:.4f}")
    print(f"swing_least_v = {min(swings):.4f}")
    print(f"swing_greatest_v = {max(swings):.4f}")
    print(f"band{BANDS[0]}_low_worst_mhz = {low_end / 1e6:.2f}")
    print(f"band{BANDS[-1]}_high_worst_mhz = {high_end / 1e6:.2f}")
    print(f"backward_bands = {backward}")
    print(f"stopped_points = {sum(point['hertz'] is None for point in crossing.values())}")
    for name in corners:
        references = [float(corners[name]["vdd"]) - points[name, band, vctrl]["vlow"]
                      for band in BANDS for vctrl in WINDOW]
        print(f"{name}_swing_reference_v = {np.mean(references):.4f}")
        for band in BANDS:
            for vctrl in WINDOW:
                point = points[name, band, vctrl]
                label = f"{name}_band{band}_{int(round(vctrl * 1000))}mv"
                if point["hertz"] is not None:
                    print(f"{label}_mhz = {point['hertz'] / 1e6:.2f}")
                print(f"{label}_swing_v = {point['swing']:.4f}")
    return 0


if __name__ == "__main__":
    command("crossbias bench", main)
