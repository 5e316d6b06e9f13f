"""Static phase error of the detector and pump"""

import re
import string

import numpy as np

from . import command, print_figures
from .. import held, measure, spice

ROOT = spice.ROOT
LEVELS = (0.8, 1.0, 1.2)
PERIOD = 20e-9
FIRST_EDGE = 2e-9
EDGE = 80e-12

# Cap the step at 50 a cycle and let the deck's charge tolerance (chgtol 0.1 fC) set the steps at
# the edges, because the figure rests on charges under 1 fC. At sample 3 of each corner this gave the
# figure of a fixed 10 ps step within 1.3 ps, for a fifth of the Newton iterations. At ngspice's
# default chgtol of 10 fC, a 50 ps cap moved a figure at tt by 19 ps.
STEP = PERIOD / 50

# Each cycle's edges take up to about 190 steps at that tolerance, so the count bound allows 200 a
# cycle beside the capped steps, twice over.
EDGE_POINTS = 200


# Settle for three cycles at zero offset, then measure at zero, early and late fb. With two
# settling cycles the worst sample moved by 4% at tt and 5% at ff.
# When the charge keeps one sign between the early and late cycles, the zero lies outside them,
# so the run is repeated with the next, wider offset; the last still failing is an error.
STEP_OFFSETS = (300e-12, 2e-9, 6e-9)
MEASURED = (2, 3, 4)


# Both clocks start low, so both edge stages wait precharged with the reset released, and every
# flag flip-flop holds a low. The flip-flops' outputs float while their clock is low.
PFD_HIGH = ("nup", "ndn", "rstb0", "anyb", "errb", "xeu.n1", "xeu.a1", "xed.n1", "xed.a1",
            "xfa.qb", "xfb.qb", "xfs.qb")
PFD_LOW = ("upi", "dni", "rst", "any", "flaga", "flagfb", "flagb")

# the filter's two capacitors, preset by the deck's own .ic to each control level
FILTER = ("vctrl", "xlf.vc1")


def pfd_cleared(vdd, prefix=""):
    """The PFD and its outputs between edges, with both inputs low and no flag set."""
    inner = f"{prefix}xpfd."
    state = {inner + name: vdd for name in PFD_HIGH} | {inner + name: 0.0 for name in PFD_LOW}
    outputs = {"up": 0.0, "dn": 0.0, "upb": vdd, "dnb": vdd, "phase_err": 0.0}
    return state | {prefix + name: volts for name, volts in outputs.items()}


def held_state(vdd):
    """.ic and .nodeset lines of the detector decks' start, and the nodes that must be held.

    The reference, ring_bias (xrb here) and the pump's PMOS bias line get first guesses, since
    each has an off state. With the PFD alone held, every operating point at ff needed gmin
    stepping. Holding the clocks at their start levels and the pump's two nodes under its en
    switches as well, with the guess on vbp, let plain Newton converge at every corner.
    """
    state = pfd_cleared(vdd) | {"ref": 0.0, "fb": 0.0, "xcp.nd": 0.0, "xcp.bt": 0.0}
    guess = {node: volts for node, volts in held.bias_guess(vdd, bias="xrb").items()
             if not node.startswith("xring.")}
    guess["xcp.vbp"] = round(vdd - 1.36, 4)
    text = held.lines(".ic", state) + "\n" + held.lines(".nodeset", guess)
    return text, set(state) | set(FILTER)


def checked_deck(template, settings, vdd, name):
    """The deck from benches/<template>, refused unless its start is held."""
    text = string.Template((ROOT / "benches" / template).read_text()).substitute(settings)
    held.require(text, held_state(vdd)[1], name)
    return text


def offsets_for(step_offset):
    """fb offset of each cycle: three at zero, then early and late by step_offset."""
    return (0.0, 0.0, 0.0, -step_offset, step_offset)


def filter_capacitors():
    """Current vectors of every capacitor in the loopfilter cell, as ngspice names them inside xlf."""
    text = spice.netlist().read_text()
    match = re.search(r"^\s*\.subckt\s+loopfilter\b.*?^\s*\.ends\b", text, re.I | re.M | re.S)
    if not match:
        raise spice.SimulationError("the cell netlist holds no loopfilter subcircuit")
    names = []
    for line in match[0].splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if name.startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in (field.lower() for field in fields):
            names.append(f"@c.xlf.{name}.c1[i]")
        elif name.startswith("c"):
            names.append(f"@c.xlf.{name}[i]")
    if not names:
        raise spice.SimulationError("the loopfilter subcircuit holds no capacitor")
    return names


def fb_points(vdd, offsets):
    """PWL corners of the fb source, each rising edge moved by its cycle's offset."""
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = FIRST_EDGE + cycle * PERIOD + offset
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


def stop_for(offsets):
    return FIRST_EDGE + (len(offsets) - 0.5) * PERIOD


def points_for(offsets):
    """Count of accepted time points that bounds each transient of the deck."""
    return round(2 * (stop_for(offsets) / STEP + EDGE_POINTS * len(offsets))) + spice.POINT_SLACK


def settings_for(vdd, offsets, capacitors):
    stop = stop_for(offsets)
    return {
        "header": spice.header(), "netlist": spice.netlist(), "held": held_state(vdd)[0],
        "first": f"{FIRST_EDGE:.6g}", "edge": f"{EDGE:.6g}", "high": f"{PERIOD / 2 - EDGE:.6g}",
        "period": f"{PERIOD:.6g}", "fb_points": fb_points(vdd, offsets), "step": f"{STEP:.6g}", "stop": f"{stop:.6g}",
        "levels": " ".join(f"{level:g}" for level in LEVELS), "saved": " ".join(capacitors),
        "filter_current": " + ".join(capacitors), "wave": "pfdcp",
    }


def simulate(folder, vdd, offsets):
    settings = settings_for(vdd, offsets, filter_capacitors())
    spice.run(checked_deck("pfdcp.sp", settings, vdd, "pfdcp"), folder, "pfdcp", points_for(offsets))
    return {level: measure.read_wrdata(folder / f"pfdcp_{level:g}") for level in LEVELS}


def pulse_near(time, wave, name, level, centre):
    """Rising and falling crossing of the pulse that starts nearest centre."""
    rises = measure.edges(time, wave[name], level, rising=True)
    falls = measure.edges(time, wave[name], level, rising=False)
    if rises.size == 0:
        raise measure.MeasureError(f"{name} never rises")
    rise = rises[np.argmin(np.abs(rises - centre))]
    later = falls[falls > rise]
    if later.size == 0:
        raise measure.MeasureError(f"{name} does not fall after {rise:g} s")
    return rise, later[0]


def cycle_figures(wave, vdd, expected):
    """Offset at the pins, net filter charge and reset overlap of each measured cycle."""
    time = wave["time"]
    ref_edges = measure.edges(time, wave["v(ref)"], vdd / 2)
    fb_edges = measure.edges(time, wave["v(fb)"], vdd / 2)
    if ref_edges.size != expected or fb_edges.size != expected:
        raise measure.MeasureError(f"{ref_edges.size} ref and {fb_edges.size} fb edges, {expected} expected")

    offsets, charges, overlaps = [], [], []
    for cycle in MEASURED:
        start, stop = ref_edges[cycle] - PERIOD / 2, ref_edges[cycle] + PERIOD / 2
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 50:
            raise measure.MeasureError(f"too few samples in cycle {cycle}")
        offsets.append(fb_edges[cycle] - ref_edges[cycle])
        charges.append(np.trapezoid(wave["ifilter"][inside], time[inside]))

        # Overlap of up and dn is the reset pulse
        centre = max(ref_edges[cycle], fb_edges[cycle])
        up_rise, up_fall = pulse_near(time, wave, "v(up)", vdd / 2, centre)
        dn_rise, dn_fall = pulse_near(time, wave, "v(dn)", vdd / 2, centre)
        overlaps.append(min(up_fall, dn_fall) - max(up_rise, dn_rise))
    return np.array(offsets), np.array(charges), np.array(overlaps)


def main():
    folder, vdd = spice.run_folder("pfdcp"), spice.vdd()
    print(f"pfdcp at corner {spice.corner() or 'unnamed'}, vdd {vdd:g} V", flush=True)
    for attempt, step_offset in enumerate(STEP_OFFSETS):
        offsets = offsets_for(step_offset)
        waves = simulate(folder, vdd, offsets)
        cycles = {level: cycle_figures(waves[level], vdd, len(offsets)) for level in LEVELS}
        one_sign = [level for level, (_, charges, _) in cycles.items() if np.all(charges > 0) or np.all(charges < 0)]
        if not one_sign or attempt == len(STEP_OFFSETS) - 1:
            break
        print(f"the charge keeps one sign within {step_offset * 1e12:.0f} ps at vctrl "
              f"{' '.join(f'{level:g}' for level in one_sign)} V, running again with fb "
              f"{STEP_OFFSETS[attempt + 1] * 1e12:.0f} ps early and late", flush=True)

    figures, errors = {}, []
    for level in LEVELS:
        offsets, charges, overlaps = cycles[level]
        tag = f"{level:.1f}".replace(".", "p")
        order = np.argsort(offsets)
        early, zero, late = order
        print(f"vctrl {level:g} V: offsets {' '.join(f'{o * 1e12:.1f}' for o in offsets)} ps, "
              f"charges {' '.join(f'{q * 1e15:.3f}' for q in charges)} fC", flush=True)

        # Read the pump currents from the charge slope on each side of zero
        figures[f"icp_up_ua_{tag}"] = (charges[late] - charges[zero]) / (offsets[late] - offsets[zero]) * 1e6
        figures[f"icp_dn_ua_{tag}"] = (charges[zero] - charges[early]) / (offsets[zero] - offsets[early]) * 1e6
        error = measure.zero_charge_offset(offsets, charges)
        figures[f"static_err_{tag}_ps"] = error * 1e12
        errors.append(error * 1e12)
        if level == 1.0:
            figures["reset_pulse_ps"] = overlaps[zero] * 1e12

    figures["static_phase_err_ps"] = measure.worst_magnitude(errors)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    command("pfdcp bench", main)
