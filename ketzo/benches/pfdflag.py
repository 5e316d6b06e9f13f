"""Detector error flag check"""

from time import monotonic

import numpy as np

from . import command, pfdcp, print_figures
from .. import measure, spice

ROOT = spice.ROOT
PERIOD = 20e-9
FIRST_EDGE = 5e-9
EDGE = 80e-12
# Cap the step at 50 a cycle and let ngspice's step control place the edges, because the offsets
# are far from the 1 ns at which the flag turns.
STEP = PERIOD / 50
VSTART = 1.0


# Two settling cycles, then eight held, of which the last six are sampled
CYCLES = 10
SAMPLED = 6

# fb shift in ps and whether phase_err must read high
CASES = ((-2000, True), (-100, False), (0, False), (100, False), (2000, True))


def flag_samples(time, ref, flag, level, cycles=SAMPLED):
    """Flag level at the middle of each of the last whole reference cycles, True where high."""
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise measure.MeasureError(f"cycles must be a positive whole number, not {cycles!r}")
    cycles = int(cycles)
    rises = measure.edges(time, ref, level)

    # Check the flag against the time axis
    try:
        flag = np.asarray(flag, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError("the flag is not a list of numbers") from None
    time = np.asarray(time, dtype=float)
    if flag.shape != time.shape:
        raise measure.MeasureError(f"time has {time.size} samples and the flag {flag.size}")
    if not np.all(np.isfinite(flag)):
        raise measure.MeasureError("the flag holds a value that is not finite")
    if rises.size < cycles + 1:
        raise measure.MeasureError(f"{max(rises.size - 1, 0)} whole reference cycles, {cycles} needed")

    # Sample halfway between successive ref edges
    middles = (rises[-cycles - 1:-1] + rises[-cycles:]) / 2
    return np.interp(middles, time, flag) > level


def stop_time():
    return FIRST_EDGE + CYCLES * PERIOD + 4e-9


def points():
    """Count of accepted time points that bounds each transient, with the pfdcp bench's allowance for edges."""
    return round(2 * (stop_time() / STEP + pfdcp.EDGE_POINTS * (CYCLES + 1))) + spice.POINT_SLACK


def settings_for(vdd):
    stop = stop_time()
    return {
        "header": spice.header(), "netlist": spice.netlist(), "vstart": f"{VSTART:g}",
        "held": pfdcp.held_state(vdd)[0],
        "first": f"{FIRST_EDGE:.6g}", "edge": f"{EDGE:.6g}", "high": f"{PERIOD / 2 - EDGE:.6g}",
        "period": f"{PERIOD:.6g}", "step": f"{STEP:.6g}", "stop": f"{stop:.6g}",
        "shifts": " ".join(str(shift) for shift, _ in CASES), "wave": "pfdflag",
    }


def simulate(folder, vdd):
    deck = pfdcp.checked_deck("pfdflag.sp", settings_for(vdd), vdd, "pfdflag")
    spice.run(deck, folder, "pfdflag", points())
    return {shift: measure.read_wrdata(folder / f"pfdflag_{shift}") for shift, _ in CASES}


def case_figures(wave, vdd):
    """Offset of fb at the pins and the flag samples of one case."""
    for name in ("time", "v(ref)", "v(fb)", "v(phase_err)"):
        if name not in wave:
            raise measure.MeasureError(f"the waveform has no {name}")
    time = wave["time"]

    # Check that every cycle ran
    ref_edges = measure.edges(time, wave["v(ref)"], vdd / 2)
    fb_edges = measure.edges(time, wave["v(fb)"], vdd / 2)
    if ref_edges.size != CYCLES + 1 or fb_edges.size != CYCLES + 1:
        raise measure.MeasureError(f"{ref_edges.size} ref and {fb_edges.size} fb edges, {CYCLES + 1} expected")
    errors, counts = measure.phase_errors(ref_edges, fb_edges)
    if np.any(counts[-SAMPLED:] != 1):
        raise measure.MeasureError("a sampled cycle does not hold exactly one fb edge")

    samples = flag_samples(time, wave["v(ref)"], wave["v(phase_err)"], vdd / 2)
    return float(np.mean(errors[-SAMPLED:])), samples


def main():
    started = monotonic()
    folder, vdd = spice.run_folder("pfdflag"), spice.vdd()
    print(f"pfdflag at corner {spice.corner() or 'unnamed'}, vdd {vdd:g} V", flush=True)
    waves = simulate(folder, vdd)

    # Compare every case with its expected level
    failing, high = 0, {}
    for shift, expected in CASES:
        offset, samples = case_figures(waves[shift], vdd)
        high[shift] = float(np.mean(samples))
        if np.any(samples != expected):
            failing += 1
        pattern = "".join("1" if sample else "0" for sample in samples)
        print(f"fb shift {shift:+d} ps: {offset * 1e12:+.1f} ps at the pins, phase_err {pattern}, "
              f"expected {'high' if expected else 'low'}", flush=True)

    figures = {
        "flag_errors": failing,
        "flag_late_high": high[2000],
        "flag_early_high": high[-2000],
        "flag_zero_high": high[0],
    }
    print_figures(figures)
    print(f"pfdflag took {monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    command("pfdflag bench", main)
