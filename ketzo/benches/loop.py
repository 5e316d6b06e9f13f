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
from .. import held, lock, measure, spice

ROOT = spice.ROOT
TARGET_HZ = 800e6
REFERENCE_HZ = 50e6
BAND_STEP = 1.10
WINDOW = (0.8, 1.2)
FIT_POINTS = (0.9, 1.1)

# The slow mode's time constant is about 21 reference cycles, so after 110 cycles the last 50
# errors still spanned 30.5 ps at tt. The settling run's 185 cycles leave them within 0.1 ps.
CLOSED_CYCLES = 185

# Newton iterations the closed run may take a reference cycle. The tt and ss runs took about
# 4,500 a cycle, and a corner that would need more than this is not run.
ITERATIONS_PER_CYCLE = 7_300

# time step: 50 a cycle at 800 MHz
STEP = 25e-12
FIT_STOP = 45e-9
FIT_SETTLE = 15e-9
PRE_STOP = 60e-9

# nodes that the loop deck drives from sources
DRIVEN = {"vdd", "vdd_driver", "ref_source", "en", "fast", "lf_preset", "n0", "n1", "n2", "n3", "n4",
          "band0", "band1", "band2", "dtrim0", "dtrim1", "dtrim2", "dtrim3"}


# The PFD's edge stages store their state on dynamic nodes, which an operating point leaves set
# or cleared by chance. One left set holds UP or DN on until the next edge of the other input, so
# every transient starts with the PFD cleared and no edge pending, as it stands between edges.
PFD_HIGH = ("nup", "ndn", "rstb0", "u2", "d2", "anyb", "xany.m")
PFD_LOW = ("upi", "dni", "rst", "u1", "ub1", "ub2", "d1", "db1", "db2", "any")

# edge stage of each input, and the buffered input that clocks it
PFD_EDGES = (("xeu", "refi"), ("xed", "fbi"))

# error-flag flip-flops with their clocks and outputs
PFD_FLAGS = (("xfa", "refd", "flaga"), ("xfb", "fbd", "flagfb"), ("xfs", "refd", "flagb"))

# The pump's nodes follow the PFD's outputs, so they are left to the transient's own operating point.
PUMP = "xpll.xcp."

# divider-alone run before the loop deck, clocked at 800 MHz
# From state 000, fb rises on the fifth clock edge. The run stops in the sixth cycle, so the loop
# deck's first fb edge comes about 19 ns after its start, when the ring has settled. With the
# third cycle the first edge came at 3.1 ns, and the ring's start-up put +481 ppm into the offset
# fitted over the transistor run's first three cycles at tt.
DIVIDER_CYCLES = 6
DIVIDER_PERIOD = 1.25e-9
DIVIDER_STEP = 10e-12


def pfd_cleared(vdd):
    """Node voltages of the transistor PFD and its outputs after a reset, named as in the loop deck."""
    state = {f"xpll.xpfd.{name}": vdd for name in PFD_HIGH} | {f"xpll.xpfd.{name}": 0.0 for name in PFD_LOW}
    return state | {"xpll.up": 0.0, "xpll.dn": 0.0, "xpll.upb": vdd, "xpll.dnb": vdd}


def pfd_edges(start, vdd):
    """Precharge nodes n1 and a1 of both edge stages for the input levels in start, no edge pending.

    A stage whose input is low is precharged (n1 and a1 high) and waits for the rising edge. A stage
    whose input is high has taken its edge and been reset (n1 and a1 low). An operating point of
    the loop deck found fb high with n1 still high, which is an edge not yet taken: at tt it turned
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


def pfd_start(ref_high, fb_high, vdd):
    """The PFD between edges for the given input levels, with its error flags low.

    A flag flip-flop's qb floats while its clock is low, and its x while the clock is high, so
    both are held with the edge stages.
    """
    levels = {"refi": ref_high, "refd": ref_high, "fbi": fb_high, "fbd": fb_high, "refb": not ref_high,
              "fbb": not fb_high}
    state = pfd_cleared(vdd) | {f"xpll.xpfd.{node}": vdd if high else 0.0 for node, high in levels.items()}
    state |= pfd_edges(state, vdd)
    for flop, clock, output in PFD_FLAGS:
        name = f"xpll.xpfd.{flop}."
        state |= {name + "x": vdd, name + "y": 0.0 if levels[clock] else vdd, name + "qb": vdd,
                  f"xpll.xpfd.{output}": 0.0}
    return state | {"xpll.xpfd.errb": vdd, "phase_err": 0.0}


def converter_start(vdd):
    """The ten converters and their tap loads at the levels of the held ring, named as in the loop deck.

    Tap 0 drives the divider's clock input and the duty detector, taps 1 to 9 their dummies.
    """
    state = held.converters(vdd, instance="xpll.xconv", tap="xpll.tap{k}", tap_loads=())
    for k, high in enumerate(held.converter_inputs_high()):
        if k == 0:
            loads = ("xpll.xdiv.xclkin.mid", "xpll.xduty.xin.a")
        else:
            loads = (f"xpll.xdivload{k}.mid", f"xpll.xdutyload{k}.a")
        state |= {node: 0.0 if high else vdd for node in loads}
    return state


def reference_low(vdd):
    """The reference driver's two stages with ref low.

    Without them plain Newton failed at ss and took gmin stepping (27 s); with them it converged.
    """
    return {"xdriver.mid": vdd, "ref": 0.0}


def duty_start(vdd):
    """The duty detector with ref low: comparator precharged, output latch low, both averages at mid-supply."""
    state = {f"xpll.xduty.{node}": vdd / 2 for node in ("xfp.mid", "vp", "xfn.mid", "vn")}
    state |= {f"xpll.xduty.{node}": vdd for node in ("o1", "o2", "xsa.x1", "xsa.x2", "qb")}
    return state | {"duty_hi": 0.0}


def last_point(text):
    """{node: volts} at the last point of an ngspice ASCII raw file, without the devices' internal nodes."""
    lines = [line.strip() for line in text.splitlines()]
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [line.split()[1].lower() for line in lines[first:first + count]]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise spice.SimulationError("the raw file has no list of variables or no values") from None
    if count < 1 or points < 1 or len(numbers) != points * (count + 1):
        raise spice.SimulationError(f"the raw file holds {len(numbers)} numbers for {points} points of {count} variables")
    state = {}
    for name, value in zip(names, numbers[-count:]):
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if match:
            try:
                state[match[1]] = float(value)
            except ValueError:
                raise spice.SimulationError(f"the raw file gives {value!r} for {name}") from None
    return state


def deck(settings):
    template = string.Template((ROOT / "benches" / "loop.sp").read_text())
    return template.substitute(settings)


def preset_lines(state, guesses):
    """.ic lines for state and .nodeset lines for guesses, without the nodes that sources drive.

    KLU can't take an .ic on a node that only a source drives.
    """
    state = {node: volts for node, volts in sorted(state.items()) if node not in DRIVEN}
    text = held.lines(".ic", state, per_line=8)
    return text + ("\n" + held.lines(".nodeset", guesses) if guesses else "")


class Bench:
    """The loop deck on transistors, every transient started from the held state."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        self.runs = 0
        self.divider = None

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
        """Node voltages of the divider alone after a few clock cycles, stopped with the clock high.

        The held ring puts tap 0 high, and the TSPC stages' precharged nodes float while the clock
        is high, so they are held at the levels of a running divider. Names are the loop deck's.
        """
        if self.divider is not None:
            return self.divider
        # stop halfway through the last cycle's high phase
        delay, high = DIVIDER_PERIOD / 2, DIVIDER_PERIOD / 2 - 50e-12
        stop = delay + (DIVIDER_CYCLES - 1) * DIVIDER_PERIOD + 50e-12 + high / 2
        text = string.Template((ROOT / "benches" / "divider_start.sp").read_text()).substitute(
            header=self.header, netlist=self.netlist, vdd=f"{self.vdd:g}", delay=f"{delay:.6g}",
            high=f"{high:.6g}", period=f"{DIVIDER_PERIOD:.6g}", step=f"{DIVIDER_STEP:.6g}", stop=f"{stop:.6g}",
            keep=f"{stop - 2 * DIVIDER_STEP:.6g}", raw="divider_start.raw")
        raw = self.folder / "divider_start.raw"
        if raw.exists():
            raw.unlink()
        spice.run(text, self.folder, "divider_start")
        found = last_point(raw.read_text())
        if found.get("clk", 0.0) < self.vdd / 2:
            raise spice.SimulationError("divider_start: the clock is not high at the end of the run")
        if found.get("fb", 0.0) < self.vdd / 2:
            raise spice.SimulationError("divider_start: fb is not high at the end of the run")
        state = {f"xpll.{node}": volts for node, volts in found.items() if node.startswith("xdiv.")}
        if not state:
            raise spice.SimulationError("divider_start: the run gives no divider node")
        self.divider = state | {"fb": found["fb"]}
        return self.divider

    def start(self, band=None, vctrl=None):
        """The held state of every transient: ring, converters, divider, PFD, duty detector and ref low.

        band and vctrl are not used; the held state is the same at every band and control voltage.
        """
        divider = self.divider_state()
        ring = held.ring(self.vdd, prefix="xpll.")
        fb_high = divider["fb"] > self.vdd / 2
        return (ring | divider | converter_start(self.vdd) | pfd_start(False, fb_high, self.vdd)
                | duty_start(self.vdd) | reference_low(self.vdd))

    def guesses(self):
        return held.bias_guess(self.vdd, prefix="xpll.", bias="xrb")

    def required(self, forced):
        """Nodes that a transient's .ic lines must hold."""
        nodes = set(self.start()) | {"xpll.xlf.vc1"}
        return nodes if forced is not None else nodes | {"vctrl"}

    def checked_deck(self, settings, forced, name):
        """The deck, refused unless its start is held."""
        text = deck(settings)
        held.require(text, self.required(forced) - DRIVEN, name)
        return text

    def simulate(self, name, band, ref, stop, vstart, start, forced=None):
        """A transient from the held state start, with C2 at vstart and C1 at start's xpll.xlf.vc1 or vstart.

        The .ic lines hold their nodes only while the transient's own operating point is solved, and
        a run without uic releases them at the first step.
        """
        state = {"xpll.xlf.vc1": vstart} | dict(start) | {"vctrl": vstart}
        if forced is not None:
            state.pop("vctrl")
        vectors = "v(ref) v(fb) v(vctrl) v(xpll.xlf.vc1) v(ph0) i(vsupply)"
        settings = self.settings(band, ref, forced) | {
            "held": preset_lines(state, self.guesses()),
            "analysis": f".options klu\n.save {vectors}\n.tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
            "output": f"run\nwrdata {name}.data {vectors}\nrusage all",
        }
        text = self.checked_deck(settings, forced, name)
        self.runs += 1
        log = spice.run(text, self.folder, name)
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


class StandIns(Bench):
    """The loop deck on the behavioural stand-ins, each transient started from an operating point.

    kick starts the stand-in ring, and a transistor PFD among the stand-ins is started cleared.
    """

    def __init__(self, folder, header, netlist, vdd, kick, real_pfd):
        super().__init__(folder, header, netlist, vdd)
        self.kick, self.real_pfd = kick, real_pfd

    def start(self, band=None, vctrl=None):
        """Every node voltage of the loop deck's operating point with vctrl held, the ring kicked.

        The operating point can fall back to ngspice's transient one, whose time swings with the
        solver, so both solvers run side by side and the first to finish gives it.
        """
        name = f"op_b{band}_{vctrl:.3f}".replace(".", "p")
        text = deck(self.settings(band, "0", vctrl, fast=True) | {"held": preset_lines(self.kick, {}),
                                                                  "analysis": ".options klu",
                                                                  "output": "op\nprint all"})
        self.runs += 1
        default = "".join(line + "\n" for line in text.splitlines() if not line.strip().lower().startswith(".options klu"))
        solver, log = spice.race([(f"{name}_klu", text), (f"{name}_default", default)], self.folder)
        print(f"operating point from {solver}", flush=True)
        nodes = {}
        for line in log.splitlines():
            match = re.fullmatch(r"\s*([a-z_][\w.]*)\s*=\s*(\S+)\s*", line, re.I)
            if match and "#" not in match[1] and match[1].lower() not in ("vctrl", "xpll.xlf.vc1"):
                nodes[match[1].lower()] = float(match[2])
        if not {"xpll.vbn", "ref", "vdd"} <= set(nodes):
            raise spice.SimulationError(f"{name}: the operating point lacks the bias nodes")
        nodes |= self.kick
        if self.real_pfd:
            nodes = {node: volts for node, volts in nodes.items() if not node.startswith(PUMP)}
            nodes |= pfd_cleared(self.vdd)
            nodes |= pfd_edges(nodes, self.vdd)
        return nodes

    def guesses(self):
        return {}

    def required(self, forced):
        return set(self.kick)


def fit(bench, first_band=4, attempts=4):
    """Band and vctrl for 800 MHz from the oscillator at this corner."""
    band = first_band
    start = bench.start(band, sum(WINDOW) / 2)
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
    parser.add_argument("--cycles", type=int, default=CLOSED_CYCLES, help="reference cycles after the first reference edge")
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
        bench = StandIns(folder, header, netlist, vdd, {"xpll.xring.x0.state": 0.5}, "pfd" in real)
    else:
        folder, header, netlist, vdd = spice.run_folder("loop"), spice.header(), spice.netlist(), spice.vdd()
        bench = Bench(folder, header, netlist, vdd)

    # fit band and vctrl
    band, vlock, gain = fit(bench)
    print(f"fit: band {band}, vctrl {vlock:.4f} V for 800 MHz, {gain / 1e6:.1f} MHz/V", flush=True)

    # find the first fb edge with the reference held low
    start = bench.start(band, vlock)
    wave = bench.simulate("first_edge", band, "0", PRE_STOP, vlock, start)
    fb_edges = measure.edges(wave["time"], wave["v(fb)"], vdd / 2)
    if fb_edges.size == 0:
        raise measure.MeasureError("fb never rose before the reference was started")
    delay = fb_edges[0] + 1e-9
    print(f"first fb edge at {fb_edges[0] * 1e9:.3f} ns; reference starts at {delay * 1e9:.3f} ns", flush=True)

    # skip a closed run that would exceed the iteration budget
    if args.cycles < lock.HELD_CYCLES:
        raise measure.MeasureError(f"{args.cycles} reference cycles leave no {lock.HELD_CYCLES} to judge")
    period = 1 / REFERENCE_HZ
    estimate = bench.iterations / PRE_STOP * (delay + args.cycles * period)
    budget = ITERATIONS_PER_CYCLE * (args.cycles + 1)
    print(f"first-edge run: {bench.iterations} iterations, closed run estimated at {estimate / 1e6:.2f} million", flush=True)
    if estimate > budget:
        raise spice.SimulationError(f"the closed run would take about {estimate / 1e6:.2f} million iterations at this corner, "
                                    f"over the budget of {budget / 1e6:.2f} million, so it was not run")

    # close the loop with the reference 1 ns late
    ref = f"pulse(0 {vdd:g} {delay:.6g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})"
    stop = delay + args.cycles * period
    wave = bench.simulate("closed", band, ref, stop, vlock, start)

    # judge the last reference cycles
    t = wave["time"]
    errors, counts, rising = closed_errors(t, wave["v(ref)"], wave["v(fb)"], vdd, args.cycles)
    locked = bool(np.all(counts == 1)) and lock.settled(errors, counts)
    last = errors[-lock.HELD_CYCLES:]

    # power over the held cycles
    power = lock.mean_power(t, wave["i(vsupply)"], rising[errors.size - lock.HELD_CYCLES], t[-1], vdd)

    plot(Path(args.plot) if args.plot else bench.folder / "lock.png", rising[:errors.size], errors, t, wave["v(vctrl)"],
         spice.corner() or "stand-ins")
    print(f"initial_phase_err_ps = {errors[0] * 1e12:.1f}")
    print(f"final_phase_err_ps = {np.nanmean(last) * 1e12:.2f}")
    print(f"phase_span_ps = {np.ptp(last) * 1e12:.2f}")
    print(f"slipped_cycles = {int(np.count_nonzero(counts != 1))}")
    print(f"band = {band}")
    print(f"vctrl_fit_v = {vlock:.4f}")
    print(f"vctrl_final_v = {np.mean(wave['v(vctrl)'][t >= rising[errors.size - lock.HELD_CYCLES]]):.4f}")
    print(f"simulations = {bench.runs}")
    print(f"closed_iterations = {bench.iterations}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"lock_held = {int(locked)}")
    return 0


def closed_errors(time, ref, fb, vdd, cycles):
    """Phase error and fb count of each reference cycle of the closed run, and the rising edges of ref.

    Cycles run between falling edges of ref, as the logic counts them, from the run's start, where
    ref is low. The run must give every one of its cycles.
    """
    rising = measure.edges(time, ref, vdd / 2)
    falling = measure.edges(time, ref, vdd / 2, rising=False)
    errors, counts = lock.cycle_errors(rising, np.concatenate([[0.0], falling]), measure.edges(time, fb, vdd / 2))
    if errors.size < cycles:
        raise measure.MeasureError(f"the closed run gave {errors.size} reference cycles of {cycles}")
    return errors, counts, rising


def plot(path, ref_edges, errors, t, vctrl, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    upper.plot(ref_edges * 1e6, errors * 1e12, ".-", markersize=3)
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
