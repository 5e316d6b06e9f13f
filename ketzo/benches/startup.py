"""Bias and ring start from power-on"""

import os
import re
import string

import numpy as np

from . import command, print_figures
from .. import bias, measure, spice
from ..oscillator import expected

ROOT = spice.ROOT

# power-on sequence: supply ramp, then en, fast and lf_preset on one reference edge
RAMP = 1e-6
EN_RISE = 1.2e-6
EDGE = 100e-12
# relock: supply and en up from the start, fast and lf_preset raised later
RELOCK_RISE = 0.1e-6

BAND = 4
DTRIM = 8
RATIO = 16
N_BITS = {12: "01100", 13: "01101", 14: "01110", 15: "01111", 16: "10000"}

# Each bias run lasts long enough after its start that a line settling well past the row's
# 2 us still gets a time, and its last microsecond gives the final value.
BIAS_SPAN = 8e-6
FINAL_SPAN = 1e-6
TOLERANCE = 0.01
# the final value must hold within a tenth of the tolerance over its span
FLAT = 0.001
BIAS_POINTS = 20000

# Every line must sit in its range to count as started. The state with no current that a line
# can also hold sits at vmid near 10 mV, vlow at vdd, vbn below 0.4 V and vpl near 40 mV.
LINES = ("vbn", "vbs", "vlow", "vmid", "vpl")
COLUMNS = {"vbn": "v(vbn)", "vbs": "v(vbs)", "vlow": "v(vlow)", "vmid": "v(vmid)", "vpl": "v(xring.vpl)"}
LIVE = {"vbn": (0.5, None), "vbs": (0.5, None), "vmid": (0.6, 1.4), "vpl": (0.1, None)}
# vlow is live when it sits at least this far below vdd
LEAST_SWING = 0.2

# held ring stage in the bias deck, o0p at vdd and o0n one swing below
HOLD_SWING = 0.45

# The ring is kicked 1 us after en, when the bias that fast closes should have risen.
KICK_DELAY = 1e-6
KICK_CURRENT = 100e-6
# A ring that starts on its own before the kick shows this much across o0p and o0n, and ends the
# wait for the kick. At rest the ring sits at its balanced point, where the two are equal.
STARTED = 0.2
# The ring run stops at the fb edge that ends the last period. Its stop time, which a ring that
# never runs reaches, allows 90 periods of a low guess of band 4 after the kick.
RING_CYCLES = 90
RING_LEAD = 5e-9
# The output step is a fiftieth of a period. The maximum step stays at 5 ns, because it would
# hold over the supply ramp too, so ngspice's own control sets the step of the running ring.
STEPS_PER_CYCLE = 50
RING_POINTS = 60000
# Two fb periods after the first fb edge show that the divider counts N from its start. A third
# cost about a fifth of the bench's CPU at ff.
PERIODS = 2

# Nodes that a startup deck may start with .ic: the loop filter's own, which are no bias lines.
FILTER_NODES = ("vctrl", "xlf.vc1")


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points) + ")"


def step_at(moment, vdd):
    """A control rising from 0 to vdd at moment with a 100 ps edge."""
    return pwl([(0, 0), (moment, 0), (moment + EDGE, vdd)])


def refuse_guesses(text, name, allowed=FILTER_NODES):
    """Raise unless the deck starts every node from its own solution.

    A .nodeset is refused outright, and an .ic unless every node it names is one of allowed.
    A transient with uic and an instance with ic= are refused too, because either skips the
    operating point.
    """
    # join continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    allowed = {node.lower() for node in allowed}

    for line in lines:
        stripped = line.strip().lower()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith(".nodeset"):
            raise spice.SimulationError(f"{name}: a .nodeset guesses the start: {line.strip()}")
        if stripped.startswith(".ic"):
            nodes = re.findall(r"v\(([^)]+)\)\s*=", stripped)
            if not nodes:
                raise spice.SimulationError(f"{name}: an .ic that names no node: {line.strip()}")
            held = sorted(set(node.strip() for node in nodes) - allowed)
            if held:
                raise spice.SimulationError(f"{name}: an .ic holds {', '.join(held)}, "
                                            f"which only {', '.join(sorted(allowed))} may start from")
        if re.match(r"\.?tran\b.*\buic\b", stripped):
            raise spice.SimulationError(f"{name}: a transient with uic skips the operating point")
        if re.match(r"[a-z]\S*\s.*\bic\s*=", stripped) and not stripped.startswith("."):
            raise spice.SimulationError(f"{name}: an instance starts from ic=: {line.strip()}")
    return text


def reached(time, stop, name, points=None, done=False):
    """Raise unless the transient reached its stop time, or ended as done before it, within its
    count of points. The error names the points it got."""
    time = np.asarray(time, dtype=float)
    if time.size == 0:
        raise spice.SimulationError(f"{name}: the transient wrote no point")
    if points is not None and time.size >= points:
        raise spice.SimulationError(f"{name}: the transient met its count of {points} points at {time[-1]:.6g} s")
    if not (done or time[-1] >= stop * (1 - 1e-9)):
        raise spice.SimulationError(f"{name}: the transient stopped at {time[-1]:.6g} s after {time.size} points, "
                                    f"short of {stop:.6g} s")


def line_start(time, value, start, live, tolerance=TOLERANCE, span=FINAL_SPAN, flat=FLAT):
    """Seconds from start until value stays within tolerance of its final value, and a note.

    The final value is the mean over the last span, which must hold within flat of it. A line that
    still moves, or whose final value is outside live (low, high, either None), gets the time from
    start to the end of the trace, a lower bound, and a note that says why.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be one-dimensional and of one length")
    if not time[0] <= start < time[-1] - span:
        raise measure.MeasureError(f"start {start:g} s leaves no final span of {span:g} s in the trace")
    low, high = live
    whole = float(time[-1] - start)
    try:
        final = bias.final_level(time, value, span, flat)
    except measure.MeasureError:
        return whole, f"still moving at the end, {value[-1]:.4g} V"
    if (low is not None and final < low) or (high is not None and final > high):
        return whole, f"no start, final value {final:.4g} V"
    return bias.settle_time(time, value, start, final, tolerance), ""


def live_range(line, vdd):
    if line == "vlow":
        return (None, round(vdd - LEAST_SWING, 4))
    return LIVE[line]


def fb_periods(ph_edges, fb_edges, count=PERIODS):
    """The first count fb periods in ph0 cycles, and the ph0 edge that the first fb edge follows.

    Each fb edge is assigned the last ph0 edge at or before it, so a period is the difference of
    the ph0 edge numbers (counted from 1) of two successive fb edges. Edges before the first ph0
    edge are refused, and so is a trace with fewer than count + 1 fb edges.
    """
    ph = measure._increasing("ph0 edges", measure._series("ph0 edges", ph_edges, 1))
    fb = measure._increasing("fb edges", measure._series("fb edges", fb_edges, 0))
    if int(count) != count or count < 1:
        raise measure.MeasureError(f"count must be a positive whole number, not {count!r}")
    count = int(count)
    if fb.size < count + 1:
        raise measure.MeasureError(f"{fb.size} fb edges, {count + 1} needed for {count} periods")
    fb = fb[:count + 1]
    if fb[0] < ph[0]:
        raise measure.MeasureError("fb rises before the first ph0 edge")
    if fb[-1] > ph[-1] + (ph[-1] - ph[0]):
        raise measure.MeasureError("the ph0 edges end long before the last fb edge")
    numbers = np.searchsorted(ph, fb, side="right")
    return [int(cycles) for cycles in np.diff(numbers)], int(numbers[0])


def period_error(periods, ratio):
    """Largest |period - ratio| over the periods, in ph0 cycles."""
    if not periods:
        raise measure.MeasureError("no fb periods")
    return max(abs(int(period) - ratio) for period in periods)


def first_edge(edges, start):
    """The first edge after start, or None."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > start]
    return float(later[0]) if later.size else None


# bias decks

def bias_settings(case, vdd, temp, folder):
    """Settings of benches/startup_bias.sp for one case, and the moment its figures start from."""
    ramp = pwl([(0, 0), (RAMP, vdd)])
    held = pwl([(0, 0), (RAMP, round(vdd - HOLD_SWING, 4))])
    settings = {"header": spice.header(), "netlist": spice.netlist(), "temp": temp,
                "wave": folder / f"{case}.txt", "step": "1n", "maxstep": "5n", "points": BIAS_POINTS}
    if case == "power_on":
        rise = step_at(EN_RISE, vdd)
        settings |= {"supply": ramp, "en": rise, "fast": rise, "preset": rise, "high": ramp,
                     "dn": 0, "dnb": ramp, "holdhigh": ramp, "holdlow": held, "filter": ""}
        start = EN_RISE
    elif case == "relock":
        rise = step_at(RELOCK_RISE, vdd)
        settings |= {"supply": vdd, "en": vdd, "fast": rise, "preset": rise, "high": vdd,
                     "dn": vdd, "dnb": 0, "holdhigh": vdd, "holdlow": round(vdd - HOLD_SWING, 4),
                     "filter": ("* A lost reference leaves DN set and pumps vctrl to 0 V. These two nodes are\n"
                                "* the loop filter's, not bias lines.\n"
                                ".ic v(vctrl)=0 v(xlf.vc1)=0")}
        start = RELOCK_RISE
    else:
        raise ValueError(f"no bias case {case!r}")
    settings["stop"] = f"{start + BIAS_SPAN:.6g}"
    return settings, start


def bias_deck(settings, name):
    text = string.Template((ROOT / "benches" / "startup_bias.sp").read_text()).substitute(settings)
    return refuse_guesses(text, name)


def bias_case(folder, case, vdd, temp):
    """Start time and final value of every line of one case."""
    settings, start = bias_settings(case, vdd, temp, folder)
    wave = settings["wave"]
    if wave.exists():
        wave.unlink()
    log = spice.run(bias_deck(settings, case), folder, case)
    if "@done" not in log:
        raise spice.SimulationError(f"{case}: the deck stopped before writing its waves")
    data = measure.read_wrdata(wave)
    reached(data["time"], float(settings["stop"]), case, BIAS_POINTS)
    return bias_figures(data, case, start, vdd)


def bias_figures(data, case, start, vdd):
    """Start time of every line of a bias wave, and how many lines never started."""
    figures, dead = {}, 0
    for line in LINES:
        column = COLUMNS[line]
        if column not in data:
            raise measure.MeasureError(f"{case}: the wave has no {column}")
        seconds, note = line_start(data["time"], data[column], start, live_range(line, vdd))
        figures[f"{line}_start_us_{case}"] = seconds * 1e6
        final = float(data[column][-1])
        print(f"{case}: {line} within {TOLERANCE:.0%} of {final:.4g} V after {seconds * 1e6:.3f} us"
              + (f" ({note}, so the time is the run's length)" if note else ""), flush=True)
        dead += bool(note)
    figures[f"dead_lines_{case}"] = dead
    return figures


# ring deck

def ring_settings(vdd, temp, folder):
    """Settings of benches/startup_ring.sp, with the ring run sized from a low guess of band 4."""
    ramp = pwl([(0, 0), (RAMP, vdd)])
    rise = step_at(EN_RISE, vdd)
    period = 1 / expected(BAND, 0.8)
    kick = EN_RISE + KICK_DELAY
    stop = kick + RING_LEAD + RING_CYCLES * period
    settings = {"header": spice.header(), "netlist": spice.netlist(), "temp": temp, "wave": folder / "ring.txt",
                "supply": ramp, "en": rise, "fast": rise, "preset": rise, "high": ramp,
                "kick": f"{KICK_CURRENT:.6g}", "kickat": f"{kick:.6g}", "enat": f"{EN_RISE:.6g}",
                "startlevel": f"{STARTED:.6g}",
                "step": f"{period / STEPS_PER_CYCLE:.4g}", "maxstep": "5n", "stop": f"{stop:.6g}",
                "points": RING_POINTS, "fbedges": PERIODS + 1, "level": f"{vdd / 2:.4g}"}
    codes = {f"band{bit}": BAND >> bit & 1 for bit in range(3)}
    codes |= {f"dtrim{bit}": DTRIM >> bit & 1 for bit in range(4)}
    codes |= {f"n{bit}": int(N_BITS[RATIO][4 - bit]) for bit in range(5)}
    for name, bit in codes.items():
        settings[name] = ramp if bit else 0
    return settings


def ring_deck(settings, name):
    text = string.Template((ROOT / "benches" / "startup_ring.sp").read_text()).substitute(settings)
    return refuse_guesses(text, name)


def ring(folder, vdd, temp):
    """Time from en to the ring's first ph0 edge and the first fb periods in ph0 cycles."""
    settings = ring_settings(vdd, temp, folder)
    wave = settings["wave"]
    if wave.exists():
        wave.unlink()
    log = spice.run(ring_deck(settings, "ring"), folder, "ring")
    if "@done" not in log:
        raise spice.SimulationError("ring: the deck stopped before writing its waves")
    data = measure.read_wrdata(wave)
    stop = float(settings["stop"])
    if "v(fb)" not in data:
        raise measure.MeasureError("ring: the wave has no v(fb)")
    fb = measure.edges(data["time"], data["v(fb)"], vdd / 2)
    reached(data["time"], stop, "ring", RING_POINTS, done=np.sum(fb > EN_RISE) >= PERIODS + 1)
    return ring_figures(data, vdd, EN_RISE, float(settings["kickat"]), stop)


def ring_figures(data, vdd, en, kick, stop, ratio=RATIO):
    """First ph0 edge after en, steps a cycle and the first fb periods of a ring wave.

    A ring that never runs gets the run's length as its first-edge time and N as its period
    error. A ring that runs but gives fewer fb edges than the periods need raises.
    """
    for column in ("time", "v(ph0)", "v(fb)"):
        if column not in data:
            raise measure.MeasureError(f"ring: the wave has no {column}")
    time = data["time"]

    # Count edges after en only, because the outputs follow the supply ramp.
    level = vdd / 2
    ph = measure.edges(time, data["v(ph0)"], level)
    ph = ph[ph > en]
    fb = measure.edges(time, data["v(fb)"], level)
    fb = fb[fb > en]
    figures = {}
    first = first_edge(ph, en)
    if first is None:
        print("ring: no ph0 edge after en, so the first-edge time is the run's length and the fb periods "
              "count as wrong by N", flush=True)
        figures["ring_first_edge_ns"] = (stop - en) * 1e9
        figures["fb_period_error_cycles"] = ratio
        return figures
    figures["ring_first_edge_ns"] = (first - en) * 1e9
    figures["ring_kick_to_edge_ns"] = (first - kick) * 1e9
    print(f"ring: first ph0 edge {figures['ring_first_edge_ns']:.1f} ns after en, "
          f"{figures['ring_kick_to_edge_ns']:.2f} ns after the kick", flush=True)

    # Count the solver's points in every ph0 cycle
    cycles = [int(np.sum((time > a) & (time <= b))) for a, b in zip(ph[:-1], ph[1:])]
    if cycles:
        figures["ring_steps_per_cycle_min"] = min(cycles)
        figures["ph0_period_ns"] = float(np.median(np.diff(ph))) * 1e9

    periods, number = fb_periods(ph, fb)
    for index, count in enumerate(periods, start=1):
        figures[f"fb_period{index}_cycles"] = count
    figures["fb_first_edge_ph0"] = number
    figures["fb_period_error_cycles"] = period_error(periods, ratio)
    print(f"ring: fb first rises after ph0 edge {number}, then every {', '.join(map(str, periods))} ph0 cycles "
          f"(N = {ratio})", flush=True)
    return figures


def main():
    folder = spice.run_folder("startup")
    vdd = spice.vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    print(f"startup bench at corner {spice.corner() or '?'}, vdd {vdd} V, {temp} C, band {BAND}, "
          f"dtrim {DTRIM}, N = {RATIO}", flush=True)

    # Run the ring deck beside the two bias decks
    jobs = {"ring": lambda: ring(folder, vdd, temp),
            "power_on": lambda: bias_case(folder, "power_on", vdd, temp),
            "relock": lambda: bias_case(folder, "relock", vdd, temp)}
    results = dict(zip(jobs, spice.each(lambda name: jobs[name](), jobs, workers=2)))

    figures = {}
    for name in ("power_on", "relock", "ring"):
        figures |= results[name]
    starts = [f"{line}_start_us_{case}" for case in ("power_on", "relock") for line in LINES]
    for line in LINES:
        figures[f"{line}_start_us"] = bias.largest(figures, [f"{line}_start_us_{case}" for case in ("power_on", "relock")])
    figures["bias_start_us"] = bias.largest(figures, starts)
    figures["dead_lines"] = figures["dead_lines_power_on"] + figures["dead_lines_relock"]
    print_figures(figures)
    return 0


if __name__ == "__main__":
    command("startup bench", main)
