"""Closed-loop lock at 800 MHz"""

import argparse
import math
import os
import re
import string
import time
from pathlib import Path

import numpy as np

from . import command
from .. import measure, spice

ROOT = spice.ROOT
TARGET_HZ = 800e6
REFERENCE_HZ = 50e6
BAND_STEP = 1.10
WINDOW = (0.8, 1.2)
FIT_POINTS = (0.9, 1.1)
HELD_CYCLES = 50

# Newton iterations the closed run may take. The tt and ss runs took about half a million;
# a corner that would need more is not run, so that CI keeps to its time.
ITERATION_BUDGET = 800_000

# time step: 50 a cycle at 800 MHz
STEP = 25e-12
FIT_STOP = 45e-9
FIT_SETTLE = 15e-9
PRE_STOP = 60e-9

# The whole deck's operating point falls back to ngspice's transient operating point, whose time
# swings from seconds to many minutes with the solver and the corner: 29 s with KLU and over 14
# minutes without it at ff, over 6 minutes with KLU and about 2 minutes without it at tt. Both
# solvers run side by side and the first to finish gives the operating point.
OPERATING_POINT_MINUTES = 20

# nodes that the loop deck drives from sources
DRIVEN = {"vdd", "vdd_driver", "ref_source", "en", "fast", "lf_preset", "n0", "n1", "n2", "n3", "n4",
          "band0", "band1", "band2", "dtrim0", "dtrim1", "dtrim2", "dtrim3"}


# The PFD's edge stages store their state on dynamic nodes, which the operating point leaves set
# or cleared by chance. One left set holds UP or DN on until the next edge of the other input, so
# every transient starts with the PFD cleared and no edge pending, as it stands between edges.
PFD_HIGH = ("nup", "ndn", "rstb0", "u2", "d2", "anyb", "xany.m")
PFD_LOW = ("upi", "dni", "rst", "u1", "ub1", "ub2", "d1", "db1", "db2", "any")

# edge stage of each input, and the buffered input that clocks it
PFD_EDGES = (("xeu", "refi"), ("xed", "fbi"))

# The pump's nodes follow the PFD's outputs, so they are left to the transient's own operating point.
PUMP = "xpll.xcp."


def pfd_cleared(vdd):
    """Node voltages of the transistor PFD and its outputs after a reset, named as in the loop deck."""
    state = {f"xpll.xpfd.{name}": vdd for name in PFD_HIGH} | {f"xpll.xpfd.{name}": 0.0 for name in PFD_LOW}
    return state | {"xpll.up": 0.0, "xpll.dn": 0.0, "xpll.upb": vdd, "xpll.dnb": vdd}


def pfd_edges(start, vdd):
    """Precharge nodes n1 and a1 of both edge stages for the input levels in start, no edge pending.

    A stage whose input is low is precharged (n1 and a1 high) and waits for the rising edge. A stage
    whose input is high has taken its edge and been reset (n1 and a1 low). The operating point of
    the loop deck finds fb high with n1 still high, which is an edge not yet taken: at tt it turned
    DN on for the 12 ns up to the first ref edge and pulled vctrl down by 0.15 V.
    """
    state = {}
    for stage, node in PFD_EDGES:
        level = start.get(f"xpll.xpfd.{node}")
        if level is None or not math.isfinite(level):
            raise spice.SimulationError(f"the start state has no level of the PFD's {node}")
        for inner in ("n1", "a1"):
            state[f"xpll.xpfd.{stage}.{inner}"] = 0.0 if level > vdd / 2 else vdd
    return state


def deck(settings):
    template = string.Template((ROOT / "benches" / "loop.sp").read_text())
    return template.substitute(settings)


class Bench:
    def __init__(self, folder, header, netlist, vdd, kick, cleared=None):
        self.folder, self.header, self.netlist, self.vdd, self.kick = Path(folder), header, netlist, vdd, kick
        self.cleared = pfd_cleared(vdd) if cleared is None else cleared
        self.runs = 0

    def settings(self, band, ref, forced, fast=False):
        settings = {
            "header": self.header, "netlist": self.netlist, "root": ROOT, "vdd": f"{self.vdd:g}", "ref": ref,
            "fast": f"{self.vdd:g}" if fast else "0",
            "control_voltage": f"vforce vctrl 0 {forced:.6g}" if forced is not None else "",
        }
        for bit in range(3):
            settings[f"band{bit}"] = f"{self.vdd:g}" if band >> bit & 1 else "0"
        return settings

    def divider_state(self):
        """Node voltages of the divider alone with its clock held low, named as in the loop deck."""
        text = string.Template((ROOT / "benches" / "divider_start.sp").read_text()).substitute(
            header=self.header, netlist=self.netlist, vdd=f"{self.vdd:g}")
        log = spice.run(text, self.folder, "divider_start", minutes=2)
        nodes = {}
        for line in log.splitlines():
            match = re.fullmatch(r"\s*(xdiv\.[\w.]+)\s*=\s*(\S+)\s*", line, re.I)
            if match:
                nodes[f"xpll.{match[1].lower()}"] = float(match[2])
        if not nodes:
            raise spice.SimulationError("divider_start: the operating point printed no divider node")
        return nodes

    def operating_point(self, band, vctrl):
        """Every node voltage of the loop deck with vctrl held."""
        name = f"op_b{band}_{vctrl:.3f}".replace(".", "p")

        # Offer the fallback the divider's state with its clock low, and the ring kicked. Runs with these
        # .ic lines took 1 to 6.4 minutes at tt, and one run without them went on for over 8 minutes.
        state = self.divider_state() | {"xpll.tap0": 0.0, "xpll.xdiv.ck": 0.0} | self.kick
        cards = [f"v({node})={volts:.6g}" for node, volts in sorted(state.items())]
        preset = "\n".join(".ic " + " ".join(cards[index:index + 8]) for index in range(0, len(cards), 8))
        # Bypass the reference filters here. The fallback operating point ramps the supply in a few
        # nanoseconds, so filtered lines would stay near zero and hold the reference off.
        text = deck(self.settings(band, "0", vctrl, fast=True) | {"preset": preset, "analysis": ".options klu",
                                                                  "output": "op\nprint all"})
        self.runs += 1
        default = "".join(line + "\n" for line in text.splitlines() if not line.strip().lower().startswith(".options klu"))
        solver, log = spice.race([(f"{name}_klu", text), (f"{name}_default", default)], self.folder,
                                 minutes=OPERATING_POINT_MINUTES)
        print(f"operating point from {solver}", flush=True)
        nodes = {}
        for line in log.splitlines():
            match = re.fullmatch(r"\s*([a-z_][\w.]*)\s*=\s*(\S+)\s*", line, re.I)
            if match and "#" not in match[1] and match[1].lower() not in ("vctrl", "xpll.xlf.vc1"):
                nodes[match[1].lower()] = float(match[2])
        if not {"xpll.vbn", "ref", "vdd"} <= set(nodes):
            raise spice.SimulationError(f"{name}: the operating point lacks the bias nodes")
        return nodes

    def simulate(self, name, band, ref, stop, vstart, start, forced=None):
        """A transient from the state start, with vctrl and C1 at vstart and the ring kicked.

        Every node of start carries an .ic, so the transient's own operating point has only the
        devices' internal nodes to solve and converges at once. A start with uic would leave those
        internal body nodes at zero and upset the preset at the first step.
        """
        missing = sorted(set(self.cleared) - set(start))
        if missing:
            raise spice.SimulationError(f"{name}: the start state has no node {missing[0]} of the PFD")
        cleared = (self.cleared | pfd_edges(start, self.vdd)) if self.cleared else {}
        state = {"xpll.xlf.vc1": vstart} | dict(start) | {"vctrl": vstart} | self.kick | cleared
        if forced is not None:
            state.pop("vctrl")

        # Leave out the nodes that sources drive, which KLU can't take an .ic on, and the pump's.
        state = {node: volts for node, volts in state.items()
                 if node not in DRIVEN and not (self.cleared and node.startswith(PUMP))}
        cards = [f"v({node})={volts:.6g}" for node, volts in sorted(state.items())]
        preset = "\n".join(".ic " + " ".join(cards[index:index + 8]) for index in range(0, len(cards), 8))
        vectors = "v(ref) v(fb) v(vctrl) v(xpll.xlf.vc1) v(ph0) i(vsupply)"
        settings = self.settings(band, ref, forced) | {
            "preset": preset,
            "analysis": f".options klu\n.save {vectors}\n.tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
            "output": f"run\nwrdata {name}.data {vectors}\nrusage all",
        }
        self.runs += 1
        log = spice.run(deck(settings), self.folder, name, minutes=90)
        found = re.findall(r"Transient iterations\s*=\s*(\d+)", log)
        if len(found) != 1:
            raise spice.SimulationError(f"{name}: the log gives no count of transient iterations")
        self.iterations = int(found[0])
        return measure.read_wrdata(self.folder / f"{name}.data")

    def frequency(self, band, vctrl, start):
        wave = self.simulate(f"fit_b{band}_{vctrl:.3f}".replace(".", "p"), band, "0", FIT_STOP, vctrl, start, forced=vctrl)
        hertz = measure.frequency(wave["time"], wave["v(ph0)"], self.vdd / 2, settle=FIT_SETTLE)
        print(f"fit: band {band} vctrl {vctrl:.3f} V -> {hertz / 1e6:.2f} MHz", flush=True)
        return hertz


def fit(bench, first_band=4, attempts=4):
    """Band and vctrl for 800 MHz from the oscillator at this corner."""
    band = first_band
    start = bench.operating_point(band, sum(WINDOW) / 2)
    centre = bench.frequency(band, sum(WINDOW) / 2, start)
    band = min(7, max(0, band + round(math.log(TARGET_HZ / centre) / math.log(BAND_STEP))))
    tried = {}
    for _ in range(attempts):
        low, high = (bench.frequency(band, volts, start) for volts in FIT_POINTS)
        if high <= low:
            raise measure.MeasureError(f"band {band}: frequency does not rise with vctrl ({low:.4g} to {high:.4g} Hz)")
        gain = (high - low) / (FIT_POINTS[1] - FIT_POINTS[0])
        tried[band] = (FIT_POINTS[0] + (TARGET_HZ - low) / gain, gain)

        # move one band when the lock point sits far from vmid
        volts = tried[band][0]
        step = 1 if volts > 1.1 else -1 if volts < 0.9 else 0
        if step == 0 or not 0 <= band + step <= 7 or band + step in tried:
            break
        band += step
    band = min(tried, key=lambda key: abs(tried[key][0] - 1.0))
    volts, gain = tried[band]
    if not WINDOW[0] <= volts <= WINDOW[1]:
        raise measure.MeasureError(f"no band reaches 800 MHz inside the control window (best band {band} at {volts:.3f} V)")

    # refine once at the estimate
    hertz = bench.frequency(band, volts, start)
    volts += (TARGET_HZ - hertz) / gain
    return band, volts, gain


def mixed_netlist(real):
    """Stand-ins from circuits/behavioural, with the named blocks as transistors."""
    files = []
    for path in sorted((ROOT / "circuits" / "behavioural").glob("*.sp")):
        if path.stem in real:
            files.append(ROOT / "circuits" / path.name)
            if path.stem == "ring_core":
                files.append(ROOT / "circuits" / "ring_cell.sp")
        else:
            files.append(path)
    unknown = set(real) - {path.stem for path in files}
    if unknown:
        raise spice.SimulationError(f"no block named {', '.join(sorted(unknown))}")
    print("netlist: " + ", ".join(f"{path.stem} ({'transistors' if path.parent.name == 'circuits' else 'behavioural'})" for path in files), flush=True)
    return "".join(path.read_text() + "\n" for path in files)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="run on the stand-ins in circuits/behavioural")
    parser.add_argument("--real", default="", help="with --behavioural: blocks, separated by commas, taken from circuits/ instead")
    parser.add_argument("--cycles", type=int, default=110, help="reference cycles after the first reference edge")
    parser.add_argument("--plot", help="write the lock transient to this PNG instead of the run folder")
    args = parser.parse_args(argv)
    started = time.monotonic()

    if args.behavioural:
        real = [name for name in args.real.split(",") if name]
        folder = ROOT / "build" / "behavioural" / ("_".join(real) or "stand-ins")
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n")
        netlist = folder / "cells.spice"
        netlist.write_text(mixed_netlist(real))
        vdd = 1.8
        kick = {"xpll.xring.x0.state": 0.5}
        cleared = pfd_cleared(vdd) if "pfd" in real else {}
    else:
        folder, header, netlist, vdd = spice.run_folder("loop"), spice.header(), spice.netlist(), spice.vdd()
        kick = {f"xpll.o{stage}{side}": volts for stage in range(5) for side, volts in (("p", vdd), ("n", vdd - 0.45))}
        cleared = None
    bench = Bench(folder, header, netlist, vdd, kick, cleared)

    # fit band and vctrl
    band, vlock, gain = fit(bench)
    print(f"fit: band {band}, vctrl {vlock:.4f} V for 800 MHz, {gain / 1e6:.1f} MHz/V", flush=True)

    # find the first fb edge with the reference held low
    start = bench.operating_point(band, vlock)
    wave = bench.simulate("first_edge", band, "0", PRE_STOP, vlock, start)
    fb_edges = measure.edges(wave["time"], wave["v(fb)"], vdd / 2)
    if fb_edges.size == 0:
        raise measure.MeasureError("fb never rose before the reference was started")
    delay = fb_edges[0] + 1e-9
    print(f"first fb edge at {fb_edges[0] * 1e9:.3f} ns; reference starts at {delay * 1e9:.3f} ns", flush=True)

    # skip a closed run that would exceed the iteration budget
    period = 1 / REFERENCE_HZ
    estimate = bench.iterations / PRE_STOP * (delay + args.cycles * period)
    print(f"first-edge run: {bench.iterations} iterations, closed run estimated at {estimate / 1e6:.2f} million", flush=True)
    if estimate > ITERATION_BUDGET:
        raise spice.SimulationError(f"the closed run would take about {estimate / 1e6:.2f} million iterations at this corner, "
                                    f"over the budget of {ITERATION_BUDGET / 1e6:.2f} million, so it was not run")

    # close the loop with the reference 1 ns late
    ref = f"pulse(0 {vdd:g} {delay:.6g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})"
    stop = delay + args.cycles * period
    wave = bench.simulate("closed", band, ref, stop, vlock, start)

    # judge the last reference cycles
    t = wave["time"]
    ref_edges = measure.edges(t, wave["v(ref)"], vdd / 2)
    fb_edges = measure.edges(t, wave["v(fb)"], vdd / 2)
    errors, counts = measure.phase_errors(ref_edges, fb_edges)
    held = measure.lock_held(ref_edges, fb_edges, cycles=HELD_CYCLES)
    last = errors[-HELD_CYCLES:]

    # power over the held cycles
    start = ref_edges[-HELD_CYCLES - 1]
    inside = t >= start
    current = -np.trapezoid(wave["i(vsupply)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    power = current * vdd

    plot(Path(args.plot) if args.plot else bench.folder / "lock.png", ref_edges, errors, t, wave["v(vctrl)"], spice.corner() or "stand-ins")
    print(f"initial_phase_err_ps = {errors[0] * 1e12:.1f}")
    print(f"final_phase_err_ps = {np.nanmean(last) * 1e12:.2f}")
    print(f"phase_wander_ps = {np.nanmax(np.abs(last - np.nanmean(last))) * 1e12:.2f}")
    print(f"band = {band}")
    print(f"vctrl_fit_v = {vlock:.4f}")
    print(f"vctrl_final_v = {np.mean(wave['v(vctrl)'][inside]):.4f}")
    print(f"simulations = {bench.runs}")
    print(f"closed_iterations = {bench.iterations}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"lock_held = {int(held)}")
    return 0


def plot(path, ref_edges, errors, t, vctrl, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    centres = ref_edges[1:1 + errors.size] * 1e6
    upper.plot(centres, errors * 1e12, ".-", markersize=3)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"Lock at 800 MHz, {corner}")
    upper.grid(True, alpha=0.3)
    lower.plot(t * 1e6, vctrl)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    print(f"wrote {path}", flush=True)


if __name__ == "__main__":
    command("loop bench", main)
