"""Divider count, delay, power and clock load"""

import string

import numpy as np

from . import command, print_figures
from .. import held, measure, spice

ROOT = spice.ROOT
RATIOS = (12, 14, 16)
CLOCKS = (800e6, 1.6e9)
STEPS_PER_CYCLE = 50
ENABLE_CYCLES = 6
RESET_CYCLES = 3
FB_PERIODS = 3


# The run starts with the clock and en low, where the reset holds the counter at 000 and d1
# high. Every TSPC output x floats while its clock is low, so each is held at the level that
# state gives, with the gates after it. Without ck itself held as well, the operating point at
# ff still needed gmin stepping.
FLOPS_HIGH = ("xj0", "xj1", "xj2", "xfb", "x2", "q1", "d1", "j1n", "j2n")
FLOPS_LOW = ("ck", "x1", "q2", "j0", "j1", "j2", "jck", "mode")


def held_state(vdd, instance="xdut", fb="fb"):
    """.ic lines of the divider in reset with its clock low, and the nodes that must be held."""
    state = {f"{instance}.{name}": vdd for name in FLOPS_HIGH}
    state |= {f"{instance}.{name}": 0.0 for name in FLOPS_LOW} | {fb: 0.0}
    return held.lines(".ic", state), set(state)


def deck(settings):
    return string.Template((ROOT / "benches" / "divider.sp").read_text()).substitute(settings)


def checked_deck(settings, vdd, name):
    """The deck, refused unless its start is held."""
    text = deck(settings)
    held.require(text, held_state(vdd)[1], name)
    return text


def codes(ratio):
    return {f"n{bit}": "vdd" if ratio >> bit & 1 else "0" for bit in range(5)}


def clock_counts(clock_edges, fb_edges):
    """Clock edges in each fb period, from the edge after one fb edge up to the next fb edge."""
    clock = np.asarray(clock_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if clock.size < 2 or fb.size < 2:
        raise measure.MeasureError(f"{clock.size} clock edges and {fb.size} fb edges, two of each needed")
    if np.any(np.diff(clock) <= 0) or np.any(np.diff(fb) <= 0):
        raise measure.MeasureError("edge times are not increasing")
    if fb[0] < clock[0] or fb[-1] > clock[-1]:
        raise measure.MeasureError("the fb edges are not inside the clock run")
    return np.diff(np.searchsorted(clock, fb))


def edge_delay(clock_edges, fb_edges):
    """Mean time from the clock edge before each fb edge to that fb edge."""
    clock = np.asarray(clock_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if clock.size == 0 or fb.size == 0:
        raise measure.MeasureError("no clock or no fb edges")
    behind = np.searchsorted(clock, fb) - 1
    if np.any(behind < 0):
        raise measure.MeasureError("an fb edge comes before the first clock edge")
    return float(np.mean(fb - clock[behind]))


def charge(time, current, start, stop):
    """Charge delivered by a supply source between two times (ngspice counts it negative)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size != current.size:
        raise measure.MeasureError(f"{time.size} times and {current.size} currents")
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"too few samples between {start:g} and {stop:g} s")
    return float(-np.trapezoid(current[inside], time[inside]))


def settings_for(name, ratio, hertz, vdd):
    period = 1 / hertz

    # Start the clock half a cycle in and raise en a few cycles later
    # The run covers the first fb edge, which comes within N cycles, and FB_PERIODS more.
    enable_at = (ENABLE_CYCLES + 0.3) * period
    stop = enable_at + (ratio * (FB_PERIODS + 2) + 4) * period
    return {
        "header": spice.header(), "netlist": spice.netlist(), "vdd": f"{vdd:g}",
        "period": f"{period:.6g}", "high": f"{period / 2 - 60e-12:.6g}", "delay": f"{period / 2:.6g}",
        "enable_at": f"{enable_at:.6g}", "step": f"{period / STEPS_PER_CYCLE:.6g}", "stop": f"{stop:.6g}",
        "wave": f"{name}.data", "held": held_state(vdd)[0], **codes(ratio),
    }


def simulate(folder, name, ratio, hertz, vdd):
    spice.run(checked_deck(settings_for(name, ratio, hertz, vdd), vdd, name), folder, name)
    return measure.read_wrdata(folder / f"{name}.data")


def check_reset(wave, clock_edges, vdd, name):
    """Raise unless fb stays low from a few clock edges in until en rises."""
    enabled = measure.edges(wave["time"], wave["v(en)"], vdd / 2)
    if enabled.size != 1:
        raise measure.MeasureError(f"{name}: en rose {enabled.size} times")

    # Skip the start, where the dynamic stages hold arbitrary states
    held = (wave["time"] > clock_edges[RESET_CYCLES - 1]) & (wave["time"] < enabled[0])
    if not np.any(held) or wave["v(fb)"][held].max() > vdd / 2:
        raise measure.MeasureError(f"{name}: fb was not held low while en was low")


def main():
    folder, vdd = spice.run_folder("divider"), spice.vdd()
    print(f"divider at corner {spice.corner() or 'unnamed'}, vdd {vdd:g} V", flush=True)
    count_errors = 0
    figures = {}

    for hertz in CLOCKS:
        for ratio in RATIOS:
            name = f"n{ratio}_{hertz / 1e6:.0f}mhz"
            wave = simulate(folder, name, ratio, hertz, vdd)
            clock_edges = measure.edges(wave["time"], wave["v(clk)"], vdd / 2)
            fb_edges = measure.edges(wave["time"], wave["v(fb)"], vdd / 2)
            if fb_edges.size < FB_PERIODS + 1:
                raise measure.MeasureError(f"{name}: {fb_edges.size} fb rising edges, {FB_PERIODS + 1} needed")
            check_reset(wave, clock_edges, vdd, name)

            # Count clock edges in the last fb periods
            fb_edges = fb_edges[-(FB_PERIODS + 1):]
            counts = clock_counts(clock_edges, fb_edges)
            errors = int(np.count_nonzero(counts != ratio))
            count_errors += errors
            print(f"{name}: clock edges per fb period {' '.join(str(c) for c in counts)}, {errors} wrong", flush=True)

            if hertz == CLOCKS[0] and ratio == max(RATIOS):
                figures["fb_delay_ps"] = edge_delay(clock_edges, fb_edges) * 1e12

                # Average supply power over whole fb periods
                start, stop = fb_edges[0], fb_edges[-1]
                time = wave["time"]
                figures["power_uw"] = charge(time, wave["i(vdivider)"], start, stop) * vdd / (stop - start) * 1e6

                # Compare the charge of each loaded driver with the open one
                cycles = np.count_nonzero((clock_edges > start) & (clock_edges <= stop))
                bare = charge(time, wave["i(vlastbare)"], start, stop)
                for figure, source in (("clk_cin_ff", "i(vlast)"), ("load_cin_ff", "i(vlastdummy)")):
                    figures[figure] = (charge(time, wave[source], start, stop) - bare) / (cycles * vdd) * 1e15

    print(f"count_errors = {count_errors}")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    command("divider bench", main)
