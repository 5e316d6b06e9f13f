"""Random jitter estimate from the ISF and .noise"""

import math
import os
import re
import string
from pathlib import Path

import numpy as np

from . import bias, held, measure, oscillator, spice

ROOT = spice.ROOT

# integration band of the specification's jitter row
BAND = (10e3, 25e6)

# assumed reference floor, not simulated
REFERENCE_FLOOR_DBC = -140.0

# charge kicks
KICKS = 20
KICK_CYCLES = 2
SETTLE_CYCLES = 1.0
CHECK_CYCLES = 0.75
DRIFT_ORDER = 7
START_CYCLES = 10
LEAD_CYCLES = 2.5
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
ISF_HARMONICS = 5
STEPS_PER_CYCLE = 200

# cyclostationary noise
BIAS_POINTS = 12
HARMONICS = 8
RING_NODES = 10
SPECTRUM = (1e3, 1e10)

# frequencies of the control path's split by source group, 10 kHz to 25 MHz
SPLIT_FREQUENCIES = (1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2.5e7)

# divider and PFD transient, at N = 16, with en released at EDGE_START
EDGE_START = 2e-9

# a step of vlow at the replica and its level shifter, which moves vpl alone
# The replica servo rings for about 20 cycles after the held start, so the first window opens at
# 20 ns. Each later window opens 13 ns after the step's edge, five time constants of a 60 MHz
# servo pole.
SWING_STEP = 5e-3
STEP_START = 20e-9
STEP_WINDOW = 12e-9
STEP_SETTLE = 13e-9
STEP_EDGE = 20e-12
STEP_STEPS_PER_CYCLE = 50

SOURCES = ("ring", "control", "pump", "filter", "reference", "divider")

# control-path groups whose noise moves vpl alone and leaves the ring's tails where they are
VPL_ALONE = ("replica", "servo", "vlow")


class JitterError(measure.MeasureError):
    """An input of the estimate is missing, garbled or out of range."""


# PFD between edges with ref and fb low: both edge stages precharged, reset and error flags cleared
PFD_HIGH = ("nup", "ndn", "rstb0", "u2", "d2", "anyb", "xany.m", "xeu.n1", "xeu.a1", "xed.n1", "xed.a1",
            "xfa.qb", "xfb.qb", "xfs.qb")
PFD_LOW = ("upi", "dni", "rst", "u1", "ub1", "ub2", "d1", "db1", "db2", "any")

# divider held in reset by en with its clock low
# The TSPC output nodes x1, x2 and xfb float while ck is low, so they are held at the levels the
# reset leaves: q1 high, q2 low and fb low.
DIVIDER_HIGH = ("q1", "x2", "xfb", "xj0", "xj1", "xj2", "d1")
DIVIDER_LOW = ("x1", "q2", "jck", "j0", "j1", "j2", "ck")


def _deck(name, settings):
    template = string.Template((ROOT / "benches" / name).read_text())
    return template.substitute(settings)


def pfd_waiting(vdd, prefix="xpfd.", outputs=("up", "dn", "upb", "dnb")):
    """The PFD's nodes with both inputs low and no edge pending, and its outputs (up, dn, upb, dnb)."""
    state = {prefix + name: vdd for name in PFD_HIGH} | {prefix + name: 0.0 for name in PFD_LOW}
    for name, volts in zip(outputs, (0.0, 0.0, vdd, vdd)):
        state[name] = volts
    return state


def divider_reset(vdd, prefix="xdivider.", output="fb"):
    """The divider's nodes while en is low and its clock is low, with fb low."""
    state = {prefix + name: vdd for name in DIVIDER_HIGH} | {prefix + name: 0.0 for name in DIVIDER_LOW}
    state[output] = 0.0
    return state


def kicked_ring_start(vdd, band):
    """.ic and .nodeset lines of the kicked ring's start, and the nodes they must hold.

    The start is the oscillator deck's (ketzo.oscillator.held_state), with the band decoder at
    the band's code.
    """
    return oscillator.held_state(vdd, band)


def edges_start(vdd, vctrl):
    """.ic lines of the divider, PFD, pump and filter deck, and the nodes they must hold."""
    state = divider_reset(vdd) | pfd_waiting(vdd) | {"vctrl": vctrl, "xfilter.vc1": vctrl}
    return held.lines(".ic", state), state


def reference_guess(vdd, bias="xringbias", servo=True):
    """.nodeset lines for the lines of bias_ref and ring_bias, and of the servo's vpl when servo is set."""
    guess = held.bias_guess(vdd, bias=bias)
    if not servo:
        guess.pop("xring.vpl")
    return held.lines(".nodeset", guess)


def ring_sources(vdd):
    """Voltage sources that hold the ten ring nodes at held.ring's switched state."""
    return "\n".join(f"vheld{node[1:]} {node} 0 {volts:.6g}" for node, volts in held.ring(vdd).items())


def require_sources(deck, nodes, name):
    """Raise unless a voltage source from each node to ground holds it in the deck."""
    driven = set()
    for line in deck.splitlines():
        fields = line.lower().split()
        if len(fields) >= 4 and fields[0].startswith("v") and fields[2] == "0":
            driven.add(fields[1])
    missing = sorted(set(node.lower() for node in nodes) - driven)
    if missing:
        raise spice.SimulationError(f"{name}: no source holds {', '.join(missing[:4])}")


def isf_deck(settings):
    """The kicked ring's deck, refused unless its start is held."""
    text = _deck("isf.sp", settings)
    held.require(text, kicked_ring_start(float(settings["vdd"]), oscillator.band_of(settings))[1], "isf")
    return text


def edges_deck(settings):
    """The divider, PFD, pump and filter deck, refused unless its start is held."""
    text = _deck("edges.sp", settings)
    held.require(text, edges_start(float(settings["vdd"]), float(settings["vctrl"]))[1], "edges")
    return text


def noise_bias_deck(settings):
    """The control path's noise deck, refused unless sources hold the ring."""
    text = _deck("noise_bias.sp", settings)
    require_sources(text, held.ring(float(settings["vdd"])), "noise_bias")
    return text


def step_times():
    """The three windows of a step run (before, during, after) and the times the step rises and falls."""
    spans, start = [], STEP_START
    for _ in range(3):
        spans.append((start, start + STEP_WINDOW))
        start += STEP_WINDOW + STEP_SETTLE
    return spans, spans[0][1], spans[1][1]


def step_levels(level, size):
    """PWL points of a line at level, stepped by size from the end of the first window to the end of the second."""
    _, rise, fall = step_times()
    return [(0.0, level), (rise, level), (rise + STEP_EDGE, level + size), (fall, level + size),
            (fall + STEP_EDGE, level)]


def step_source(level, size):
    """A PWL source's values for step_levels."""
    return oscillator.pwl([value for point in step_levels(level, size) for value in point])


def step_start(vdd, band, forced=False):
    """.ic and .nodeset lines of a step run's start, and the nodes they must hold (the oscillator deck's).

    A run whose vpl is forced by a source takes no guess there.
    """
    return oscillator.held_state(vdd, band, servo=not forced)


def step_deck(settings):
    """The ring's deck for steps of vpl, refused unless its start is held."""
    text = _deck("vpl_step.sp", settings)
    held.require(text, step_start(float(settings["vdd"]), oscillator.band_of(settings))[1], "vpl_step")
    return text


def _base(vdd, temp, band):
    settings = {"header": spice.header(), "netlist": spice.netlist(), "vdd": f"{vdd:g}", "temp": f"{temp:g}"}
    for bit in range(3):
        settings[f"band{bit}"] = f"{vdd:g}" if band >> bit & 1 else "0"
    return settings


# Spectra and sensitivities

def read_spectrum(path, column="inoise_spectrum"):
    """Frequency and noise density (per rtHz) of one column of an ngspice noise wrdata file."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise JitterError(f"can't read {path}: {error}") from None
    if len(lines) < 3:
        raise JitterError(f"{path} holds {max(len(lines) - 1, 0)} rows, 2 needed")
    names = lines[0]
    if names[0].lower() != "frequency" or column not in names:
        raise JitterError(f"{path}: header {' '.join(names)!r} lacks frequency or {column}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise JitterError(f"{path}: line {number} has {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise JitterError(f"{path}: line {number} holds a field that is not a number") from None
    table = np.array(rows)
    frequency, density = table[:, 0], table[:, names.index(column)]
    if not np.all(np.isfinite(table)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise JitterError(f"{path}: frequencies are not positive and increasing, or a value is not finite")
    if np.any(density < 0) or not np.any(density > 0):
        raise JitterError(f"{path}: {column} is negative or all zero")
    return frequency, density


def interpolate(frequency, values, hertz):
    """Log-log interpolation of a positive spectrum, refusing to extrapolate."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    hertz = np.atleast_1d(np.asarray(hertz, dtype=float))
    if np.any(hertz < frequency[0] * 0.999) or np.any(hertz > frequency[-1] * 1.001):
        raise JitterError(f"{hertz.min():.3g} to {hertz.max():.3g} Hz lies outside the spectrum's "
                          f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(hertz), np.log(frequency), np.log(floor)))


def kick_shifts(edges, kicks, period, settle, drift=DRIFT_ORDER):
    """Shift of the ring's edges after each kick, from one least-squares fit of every edge class.

    edges is a list of edge-time arrays, one a class (for example rising and falling crossings of
    each stage); kicks are the kick times. Each class runs at a common period with its own offset,
    a slow drift (Legendre polynomials in time up to the order drift) is allowed, and every kick
    adds a step to all later edges. Edges from a twentieth of a period before a kick to settle
    after it are left out. A positive shift makes the later edges late.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise JitterError("kick times must be a non-empty increasing list")
    if not period > 0 or not settle >= 0:
        raise JitterError("period must be positive and settle not negative")
    if len(edges) < 1:
        raise JitterError("no edge classes")

    rows, times = [], []
    classes = len(edges)
    drift = max(int(drift) - 1, 0)
    first = min(np.min(series) for series in edges)
    last = max(np.max(series) for series in edges)
    for index, series in enumerate(edges):
        series = np.asarray(series, dtype=float)
        if series.ndim != 1 or series.size < 3 or not np.all(np.isfinite(series)):
            raise JitterError(f"edge class {index} has fewer than 3 finite edges")
        if np.any(np.diff(series) <= 0):
            raise JitterError(f"edge class {index} is not increasing")

        # Number the cycles from the spacing, so a missing edge would show as a gap
        cycles = np.rint((series - series[0]) / period)
        if np.any(np.diff(cycles) != 1):
            raise JitterError(f"edge class {index} skips or repeats a cycle")
        for time, cycle in zip(series, cycles):
            # Leave out edges just before a kick too, which a late kick pulse can still reach
            since = time - kicks
            if np.any((since > -0.05 * period) & (since < settle)):
                continue
            row = np.zeros(classes + 1 + drift + kicks.size)
            row[index] = 1.0
            row[classes] = cycle
            scaled = (2 * time - first - last) / max(last - first, period)
            for order in range(drift):
                row[classes + 1 + order] = np.polynomial.legendre.legval(scaled, [0] * (order + 2) + [1])
            row[classes + 1 + drift:] = since >= settle
            rows.append(row)
            times.append(time)

    matrix = np.array(rows)
    if matrix.shape[0] < matrix.shape[1] + 2:
        raise JitterError(f"{matrix.shape[0]} usable edges for {matrix.shape[1]} unknowns")

    # Each kick needs edges on both sides of it
    steps = matrix[:, classes + 1 + drift:]
    covered = (steps.min(axis=0) == 0) & (steps.max(axis=0) == 1)
    if not np.all(covered):
        raise JitterError("a kick has no settled edge before or after it")
    for column in range(kicks.size - 1):
        between = (steps[:, column] == 1) & (steps[:, column + 1] == 0)
        if not np.any(between):
            raise JitterError(f"no settled edge between kicks {column} and {column + 1}")

    solution, *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    return solution[classes + 1 + drift:]


def kick_phases(rising, kicks, period):
    """Phase (0 to 1) of each kick after the last rising reference edge before it."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        before = rising[rising <= kick]
        if before.size == 0:
            raise JitterError(f"no reference edge before the kick at {kick:.4g} s")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def fourier_fit(phases, values, harmonics, extra=None):
    """Least-squares Fourier series through values at phases (0 to 1); returns a function of phase.

    extra is an optional column fitted alongside the series and left out of the function.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 3 + (extra is not None):
        raise JitterError(f"{phases.size} points for {harmonics} harmonics")

    def basis(phase):
        phase = np.atleast_1d(phase)
        columns = [np.ones_like(phase)]
        for k in range(1, harmonics + 1):
            columns += [np.cos(2 * np.pi * k * phase), np.sin(2 * np.pi * k * phase)]
        return np.stack(columns, axis=1)

    matrix = basis(phases)
    if extra is not None:
        matrix = np.column_stack([matrix, extra])
    weights, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    series = weights[:2 * harmonics + 1]
    curve = lambda phase: basis(phase) @ series  # noqa: E731
    curve.extra = float(weights[-1]) if extra is not None else 0.0
    return curve


def isf_from_kicks(edges, rising, kicks, charges, period, settle, harmonics=6, drift=DRIFT_ORDER):
    """Γ per unit charge (rad/C, positive where a positive charge advances the phase) on a fine phase grid.

    charges holds the signed charge of each kick, or one charge for all. When both signs occur, a
    shift that does not follow the sign of the charge (the even part of the response, or a numerical
    phase error at each kick) is fitted apart and returned as even_shift in seconds.
    """
    charges = np.broadcast_to(np.asarray(charges, dtype=float), np.shape(kicks))
    if np.any(charges == 0) or not np.all(np.isfinite(charges)):
        raise JitterError("every kick needs a finite charge that is not zero")
    shifts = kick_shifts(edges, kicks, period, settle, drift)
    phases = kick_phases(rising, kicks, period)
    gamma = -2 * np.pi / period * shifts / charges
    both = np.any(charges > 0) and np.any(charges < 0)
    scale = np.max(np.abs(charges))
    extra = scale / charges if both else None
    harmonics = min(harmonics, (len(kicks) - 4) // 2)
    curve = fourier_fit(phases, gamma, harmonics, extra)
    grid = np.arange(360) / 360
    values = curve(grid)
    rms = float(np.sqrt(np.mean(values ** 2)))
    fitted = curve(phases) + (extra * curve.extra if both else 0)
    residual = float(np.sqrt(np.mean((fitted - gamma) ** 2)))
    return {"phases": phases, "gamma": gamma, "grid": grid, "curve": values,
            "even_shift": -curve.extra * scale * period / (2 * np.pi),
            "rms": rms, "dc": float(np.mean(values)), "residual": residual}


def cyclostationary(grid, gamma, points, spectra, offsets, f0, harmonics=HARMONICS):
    """Free-running phase noise S_phi (rad^2/Hz, one-sided) of one node from Γ and noise at bias points.

    points are the bias phases (0 to 1) and spectra a function (point index, hertz) -> current
    density in A/rtHz. The dc term of Γ times the noise modulation carries the noise at the offset
    itself (flicker included); harmonic k carries the noise near k f0.
    """
    points = np.asarray(points, dtype=float)
    order = np.argsort(points)
    points = points[order]
    offsets = np.asarray(offsets, dtype=float)

    def modulated(hertz):
        # periodic interpolation of the density across the bias points
        densities = np.array([spectra(index, hertz) for index in order])
        wrapped = np.concatenate([points - 1, points, points + 1])
        stacked = np.concatenate([densities, densities, densities])
        return np.array([np.interp(grid, wrapped, stacked[:, column]) for column in range(stacked.shape[1])])

    # Sum the dc term at every offset
    modulation = modulated(offsets)
    dc = np.mean(gamma[None, :] * modulation, axis=1)
    total = dc ** 2

    # Add the harmonics near k f0
    for k in range(1, harmonics + 1):
        weight = gamma * modulated(np.array([k * f0]))[0]
        coefficient = np.mean(weight * np.exp(-2j * np.pi * k * grid))
        total = total + 2 * abs(coefficient) ** 2
    return total / (2 * np.pi * offsets) ** 2


# Integration and sum

def integrate_jitter(offsets, s_phi, f0, band=BAND):
    """RMS time jitter (s) of a one-sided phase spectrum (rad^2/Hz) over band, log-trapezoid."""
    offsets = np.asarray(offsets, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if offsets.shape != s_phi.shape or offsets.size < 2:
        raise JitterError("offsets and spectrum differ in length or hold under 2 points")
    if np.any(np.diff(offsets) <= 0) or np.any(s_phi < 0) or not np.all(np.isfinite(s_phi)):
        raise JitterError("offsets must increase and the spectrum be finite and not negative")
    if offsets[0] > band[0] * 1.0001 or offsets[-1] < band[1] * 0.9999:
        raise JitterError(f"the spectrum covers {offsets[0]:.3g} to {offsets[-1]:.3g} Hz, not the band")
    grid = np.geomspace(band[0], band[1], 2000)
    values = interpolate(offsets, s_phi, grid)
    variance = np.trapezoid(values, grid)
    return math.sqrt(variance) / (2 * math.pi * f0)


def total_jitter(by_source):
    """Root-sum-square of independent sources (s); each must be a finite number."""
    if not by_source:
        raise JitterError("no sources")
    total = 0.0
    for name, value in by_source.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise JitterError(f"source {name} has no valid jitter: {value!r}")
        total += value ** 2
    return math.sqrt(total)


def dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi) / 2)


# Simulations

def lock_vctrl(loop):
    """Control voltage at which the loop's band runs at n fref; it must lie inside the window."""
    from . import model
    vctrl = loop.oscillator.solve(loop.band, loop.n * loop.fref)
    low, high = model.WINDOW
    if not low <= vctrl <= high:
        raise JitterError(f"band {loop.band} reaches {loop.n * loop.fref / 1e6:.1f} MHz at {vctrl:.3f} V, "
                          f"outside {low} to {high} V")
    return vctrl


def ring_kicks(folder, settings, f0):
    """Run the kicked ring and return its edges, kick times and one unkicked cycle of bias voltages."""
    period = 1 / f0
    start = START_CYCLES * period
    kicks = start + period * (KICK_CYCLES * np.arange(KICKS) + np.arange(KICKS) / KICKS)
    stop = kicks[-1] + KICK_CYCLES * period

    # Alternate the sign of the kicks so that their shifts do not add up to a ramp, which the fit
    # could not tell from a small error in the period
    charges = KICK_CHARGE * (-1.0) ** np.arange(KICKS)
    points = ["0 0"]
    for time, charge in zip(kicks, charges):
        peak = 2 * charge / KICK_WIDTH
        points.append(f"{time - KICK_WIDTH / 2:.6e} 0 {time:.6e} {peak:.6e} {time + KICK_WIDTH / 2:.6e} 0")
    wave = folder / "isf.txt"
    if wave.exists():
        wave.unlink()
    step = period / STEPS_PER_CYCLE
    deck = isf_deck(settings | {
        "kicks": " ".join(points), "wave": wave, "step": f"{step:.4g}", "stop": f"{stop:.6g}",
        "held": kicked_ring_start(float(settings["vdd"]), oscillator.band_of(settings))[0]})
    print(f"isf: {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC, alternating in sign, over {stop * 1e9:.0f} ns",
          flush=True)
    spice.run(deck, folder, "isf")
    data = measure.read_wrdata(wave)
    time = data["time"]

    # Time every stage both ways from shortly before the first kick
    # The replica servo rings for about 20 cycles after the held start and moves the period by a
    # few ps at first. The edges of the first cycles would pull the fit's drift, so they are left out.
    edges = []
    for stage in range(5):
        difference = data[f"v(o{stage}p)"] - data[f"v(o{stage}n)"]
        for rising in (True, False):
            found = measure.edges(time, difference, 0.0, rising=rising)
            edges.append(found[found > start - LEAD_CYCLES * period])
    rising = edges[0]
    expected = (stop - start) * f0 + LEAD_CYCLES
    if rising.size < 0.8 * expected:
        raise JitterError(f"the ring made {rising.size} cycles in the kicked run, about {expected:.0f} expected")
    measured = float(np.median(np.diff(rising)))

    # A ring far from the lock point would give Γ at the wrong frequency and bunch the kicks in phase
    if abs(measured * f0 - 1) > 0.1:
        raise JitterError(f"the ring runs at {1e-6 / measured:.1f} MHz, not near the lock point's {f0 / 1e6:.1f} MHz")
    print(f"isf: the ring runs at {1e-6 / measured:.1f} MHz", flush=True)

    # Take the bias points from the last whole cycle before the first kick
    before = rising[rising < kicks[0] - 0.1 * measured]
    if before.size < 2:
        raise JitterError("no whole ring cycle before the first kick")
    origin = before[-2]
    cycle = {}
    names = ["v(o4p)", "v(o4n)", "v(o1p)", "v(o1n)", "v(vbn)", "v(vbs)", "v(xring.vpl)"]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    for name in names:
        cycle[name] = np.interp(origin + phases * measured, time, data[name])
    return edges, rising, kicks, charges, measured, phases, cycle


def ring_noise(folder, base, phases, cycle):
    """Current noise into o0p at each bias point, as a function (index, hertz) -> A/rtHz."""
    lines, waves = [], []
    for index in range(len(phases)):
        wave = folder / f"noise_ring_{index}.txt"
        if wave.exists():
            wave.unlink()
        waves.append(wave)
        for source, name in (("vinp", "v(o4n)"), ("vinn", "v(o4p)"), ("vnextp", "v(o1p)"), ("vnextn", "v(o1n)"),
                             ("vbias", "v(vbn)"), ("vstatic", "v(vbs)"), ("vload", "v(xring.vpl)")):
            lines.append(f"alter {source} dc = {cycle[name][index]:.6f}")
        lines.append(f"noise v(o0p) iprobe dec 10 {SPECTRUM[0]:g} {SPECTRUM[1]:g}")
        lines.append(f"setplot noise{2 * index + 1}")
        lines.append(f"wrdata {wave} inoise_spectrum onoise_spectrum")
    first = {"o4n": "v(o4n)", "o4p": "v(o4p)", "o1p": "v(o1p)", "o1n": "v(o1n)", "vbn": "v(vbn)", "vbs": "v(vbs)",
             "vpl": "v(xring.vpl)"}
    deck = _deck("noise_ring.sp", base | {key: f"{cycle[name][0]:.6f}" for key, name in first.items()}
                 | {"analyses": "\n".join(lines)})
    print(f"ring noise at {len(phases)} points of the cycle", flush=True)
    spice.run(deck, folder, "noise_ring")
    spectra = [read_spectrum(wave) for wave in waves]
    return lambda index, hertz: interpolate(*spectra[index], hertz)


def step_run(folder, base, vctrl, f0, name, swing, force=""):
    """One step run at the lock point: (change of frequency in Hz, change of vpl in V, their ratio, vpl before)."""
    vdd = float(base["vdd"])
    spans, _, _ = step_times()
    stop = spans[-1][1]
    wave = folder / f"{name}.txt"
    if wave.exists():
        wave.unlink()
    deck = step_deck(base | {"vctrl": f"{vctrl:.6f}", "swing": swing, "force": force, "wave": wave,
                             "held": step_start(vdd, oscillator.band_of(base), bool(force))[0],
                             "step": f"{1 / (f0 * STEP_STEPS_PER_CYCLE):.4g}", "stop": f"{stop:.6g}"})
    spice.run(deck, folder, name)
    data = measure.read_wrdata(wave)
    if data["time"][-1] < 0.999 * stop:
        raise JitterError(f"{name}: the wave ends at {data['time'][-1] * 1e9:.2f} ns, short of {stop * 1e9:.2f} ns")
    try:
        return measure.step_slope(data["time"], data["v(o0p)"] - data["v(o0n)"], data["v(xring.vpl)"], spans)
    except (KeyError, measure.MeasureError) as error:
        raise JitterError(f"{name}: {error}") from None


def vpl_steps(folder, base, vctrl, f0):
    """The ring's own sensitivity to vpl (Hz/V), and its response to a step that moves vpl alone through the servo.

    The first run steps vlow at the replica and its level shifter, so that the servo moves vpl
    and nothing else. The second forces the five cells' vpl with a source, from the level the
    first run found, by the same change. Returns (forced slope, servo slope).
    """
    print(f"vpl step: {SWING_STEP * 1e3:g} mV on vlow at the replica and its level shifter", flush=True)
    change, moved, servo, level = step_run(folder, base, vctrl, f0, "vpl_step", step_source(0.0, SWING_STEP))
    print(f"vpl step: vpl moved {moved * 1e3:+.3f} mV from {level:.4f} V and the ring {change / 1e6:+.3f} MHz, "
          f"{servo / 1e9:+.3f} GHz/V", flush=True)

    # Force vpl by the change the servo made
    force = "vforce xring.vpl 0 " + step_source(level, moved)
    change, moved, forced, _ = step_run(folder, base, vctrl, f0, "vpl_forced", "dc 0", force)
    print(f"vpl forced: vpl moved {moved * 1e3:+.3f} mV and the ring {change / 1e6:+.3f} MHz, "
          f"{forced / 1e9:+.3f} GHz/V", flush=True)
    return forced, servo


def control_noise(folder, base, vctrl):
    """Control-path noise at vpl and at vbn (V/rtHz), each source group's share of the noise power at vpl, and the gains.

    The gains are each line's gain from vctrl at low frequency. The gain from vctrl to vpl falls
    above a few MHz, but the ring follows vpl itself at once, so the noise at vpl is converted
    with the gain at low frequency rather than the gain at each frequency. The shares are those of
    source_shares at SPLIT_FREQUENCIES.
    """
    waves = {"vpl": folder / "noise_vpl.txt", "vbn": folder / "noise_vbn.txt"}
    tables = [folder / f"noise_split_{index}.txt" for index in range(len(SPLIT_FREQUENCIES))]
    for path in [*waves.values(), *tables]:
        if path.exists():
            path.unlink()
    vdd = float(base["vdd"])
    deck = noise_bias_deck(base | {"vctrl": f"{vctrl:.6f}", "vpl_wave": waves["vpl"], "vbn_wave": waves["vbn"],
                                   "ring": ring_sources(vdd), "guess": reference_guess(vdd),
                                   "summaries": split_runs(tables)})
    print("control path noise", flush=True)
    spice.run(deck, folder, "noise_bias")

    # Split the noise at vpl by source group
    try:
        summary = {hertz: table.read_text() for hertz, table in zip(SPLIT_FREQUENCIES, tables)}
    except (OSError, UnicodeDecodeError) as error:
        raise JitterError(f"a noise summary of the control path is missing: {error}") from None
    shares = source_shares("".join(summary.values()))
    for name, share in largest_devices(summary[1e6]):
        print(f"control path at 1 MHz: {name} carries {share * 100:.0f}% of the noise power at vpl", flush=True)
    for index, hertz in enumerate(SPLIT_FREQUENCIES):
        if hertz in (1e5, 1e6, 1e7):
            split = ", ".join(f"{name} {values[index] * 100:.1f}%" for name, values in shares.items())
            print(f"control path at {hertz:.0e} Hz: {split}", flush=True)

    # Read each line's noise and its gain from vctrl
    lines, gains = {}, {}
    for name, wave in waves.items():
        frequency, inputs = read_spectrum(wave)
        _, outputs = read_spectrum(wave, "onoise_spectrum")
        gains[name] = low_frequency_gain(frequency, outputs / inputs)
        lines[name] = (frequency, outputs)
    return lines, shares, gains


def split_runs(tables, frequencies=SPLIT_FREQUENCIES):
    """Control lines of one noise run at vpl per frequency, each printing every device's noise to its table."""
    if len(tables) != len(frequencies):
        raise JitterError(f"{len(tables)} tables for {len(frequencies)} frequencies")
    return "\n".join(f"noise v(xring.vpl) vcontrol dec 1 {hertz:g} {hertz:g} 1\nprint all > {table}"
                     for hertz, table in zip(frequencies, tables))


def source_shares(summary, frequencies=SPLIT_FREQUENCIES, groups=bias.CONTROL_GROUPS, blocks=bias.CONTROL_BLOCKS):
    """Each group's share of the output noise power at each frequency, from ngspice noise summaries.

    summary holds the 'print all' output of one single-frequency noise run per frequency. Every
    device must fall in a group, and the groups must carry the printed total. Returns
    {group: array of shares, one a frequency}.
    """
    try:
        found, totals = bias.contributions(summary)
    except measure.MeasureError as error:
        raise JitterError(f"noise summary: {error}") from None
    printed = np.array(sorted(found))
    shares = {name: np.zeros(len(frequencies)) for name in groups}
    for index, hertz in enumerate(frequencies):
        near = printed[np.isclose(printed, hertz, rtol=1e-6)]
        if near.size != 1:
            raise JitterError(f"the noise summary holds no table at {hertz:g} Hz")
        key = float(near[0])
        try:
            powers = {name: value ** 2 for name, value in bias.group(found[key], groups, blocks).items()}
        except measure.MeasureError as error:
            raise JitterError(f"noise summary at {hertz:g} Hz: {error}") from None
        unknown = [name for name in found[key] if not name.startswith(tuple(blocks))]
        if unknown:
            raise JitterError(f"noise summary at {hertz:g} Hz: {', '.join(unknown[:3])} is in no source group")
        whole = sum(powers.values())
        output = totals[key][0] ** 2
        if not abs(whole - output) <= 1e-3 * output:
            raise JitterError(f"the source groups carry {whole / output * 100:.2f}% of the noise power "
                              f"at {hertz:g} Hz, not all of it")
        for name, power in powers.items():
            shares[name][index] = power / whole
    extra = [hertz for hertz in printed if not np.any(np.isclose(hertz, frequencies, rtol=1e-6))]
    if extra:
        raise JitterError(f"the noise summary holds a table at {extra[0]:g} Hz, which is not asked for")
    return shares


def shares_at(shares, hertz, frequencies=SPLIT_FREQUENCIES):
    """Shares interpolated in log frequency, held at the end values outside the frequencies."""
    position = np.log(np.asarray(hertz, dtype=float))
    return {name: np.interp(position, np.log(frequencies), values) for name, values in shares.items()}


def control_phase(offsets, density, shares, tail_gain, vpl_gain, alone=VPL_ALONE, frequencies=SPLIT_FREQUENCIES):
    """Free-running phase noise (rad^2/Hz) of each control-path group, from the noise density at vpl (V/rtHz).

    S_phi,g(f) = G_g^2 share_g(f) v_n(f)^2 / f^2

    A group that moves the tails changes vpl as vctrl does, so G_g is Kvco over the gain from vctrl
    to vpl (tail_gain). A group in alone moves vpl with the tails unchanged, and the ring follows
    that at its own sensitivity to vpl (vpl_gain). Both gains are in Hz per V of vpl.
    """
    missing = sorted(set(alone) - set(shares))
    if missing:
        raise JitterError(f"no source group named {', '.join(missing)}")
    for name, gain in (("tail_gain", tail_gain), ("vpl_gain", vpl_gain)):
        if not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain == 0:
            raise JitterError(f"{name} is not a finite gain: {gain!r}")
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    if density.shape != offsets.shape or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise JitterError("the noise at vpl differs from the offsets in length, or is negative or not finite")
    free = density ** 2 / offsets ** 2
    return {name: (vpl_gain if name in alone else tail_gain) ** 2 * share * free
            for name, share in shares_at(shares, offsets, frequencies).items()}


def split_jitter(offsets, parts, f0):
    """Jitter (s) of each group's phase spectrum, and of their sum, to which they must add up in power."""
    jitters = {name: integrate_jitter(offsets, s_phi, f0) for name, s_phi in parts.items()}
    whole = integrate_jitter(offsets, sum(parts.values()), f0)
    added = total_jitter(jitters)
    if not abs(added ** 2 - whole ** 2) <= 0.01 * whole ** 2:
        raise JitterError(f"the groups add up to {added * 1e12:.3f} ps, not the path's {whole * 1e12:.3f} ps")
    return jitters, whole


def low_frequency_gain(frequency, gain, below=10e3):
    """Gain of a path at low frequency, which must be flat within 5% below the given frequency."""
    low = gain[frequency <= below]
    if low.size < 2 or not np.all(low > 0):
        raise JitterError(f"fewer than two points of the path's gain below {below:g} Hz")
    if low.max() > 1.05 * low.min():
        raise JitterError(f"the path's gain is not flat below {below:g} Hz: {low.min():.4g} to {low.max():.4g}")
    return float(np.median(low))


def largest_devices(log, count=4):
    """The devices with the largest share of the output noise power, from an ngspice noise summary."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*onoise[._](\S+)\s*=\s*(\S+)\s*", line)
        if match and match[1] not in ("spectrum", "total"):
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise JitterError(f"a noise summary line is garbled: {line.strip()}") from None
    total = re.search(r"^\s*onoise_spectrum\s*=\s*(\S+)", log, re.M)
    if not values or not total:
        raise JitterError("the noise summary lists no device or no total")

    # Keep whole devices, not their parts (.id, _thermal, .1overf and the like)
    devices = {name: value for name, value in values.items()
               if not any(name.startswith(other) and name[len(other)] in "._" for other in values if other != name)}
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)[:count]
    whole = float(total[1]) ** 2
    return [(re.sub(r"^[a-z]\.|\.m?sky130_fd_pr__\w+$", "", name), value ** 2 / whole) for name, value in ranked]


def pump_noise(folder, base, vctrl):
    """Pump current noise with UP and DN on, and the filter's Norton noise at vctrl (A/rtHz)."""
    waves = {"pump": folder / "noise_pump.txt", "filter": folder / "noise_filter.txt"}
    for wave in waves.values():
        if wave.exists():
            wave.unlink()
    deck = _deck("noise_pump.sp", base | {"vctrl": f"{vctrl:.6f}", "pump_wave": waves["pump"],
                                          "filter_wave": waves["filter"],
                                          "guess": reference_guess(float(base["vdd"]), servo=False)})
    print("pump and filter noise", flush=True)
    spice.run(deck, folder, "noise_pump")
    return {name: read_spectrum(wave) for name, wave in waves.items()}


def edge_figures(folder, base, vctrl, f0, fref):
    """PFD overlap of UP and DN (s) and the divider's fb rising slope (V/s) from one transient."""
    vdd = float(base["vdd"])
    clock_period = 1 / f0
    ref_period = 1 / fref
    wave = folder / "edges.txt"
    if wave.exists():
        wave.unlink()

    # Stop after the second reference edge's overlap. The first fb edge after en and the first
    # overlap gave the same figures as the later ones to 0.01 ps, so none is left out.
    ref_delay = EDGE_START + ref_period / 2
    stop = ref_delay + ref_period + 2e-9
    deck = edges_deck(base | {
        "vctrl": f"{vctrl:.6f}", "held": edges_start(vdd, round(vctrl, 6))[0],
        "en_start": f"{EDGE_START:.6g}", "en_high": f"{EDGE_START + 100e-12:.6g}",
        "clock_edge": f"{clock_period / 10:.4g}", "clock_high": f"{clock_period * 0.4:.4g}",
        "clock_period": f"{clock_period:.6g}", "ref_delay": f"{ref_delay:.6g}",
        "ref_high": f"{ref_period / 2 - 100e-12:.6g}", "ref_period": f"{ref_period:.6g}",
        "step": f"{clock_period / STEPS_PER_CYCLE:.4g}", "stop": f"{stop:.6g}", "wave": wave})
    print("divider edge and PFD overlap", flush=True)
    spice.run(deck, folder, "edges")
    data = measure.read_wrdata(wave)
    time = data["time"]
    if time[-1] < 0.999 * stop:
        raise JitterError(f"the edges transient ends at {time[-1] * 1e9:.2f} ns, short of {stop * 1e9:.2f} ns")
    settle = EDGE_START

    # Measure the fb slope at half supply
    rises = measure.edges(time, data["v(fb)"], vdd / 2)
    rises = rises[rises > settle]
    if rises.size < 2:
        raise JitterError(f"fb made {rises.size} rising edges after en, 2 needed")
    slopes = []
    for edge in rises:
        window = (time > edge - 30e-12) & (time < edge + 30e-12)
        if np.count_nonzero(window) < 3:
            raise JitterError("too few samples around an fb edge")
        slopes.append(np.polyfit(time[window], data["v(fb)"][window], 1)[0])

    # Time the overlap of UP and DN, both above half supply
    both = np.minimum(data["v(up)"], data["v(dn)"])
    starts = measure.edges(time, both, vdd / 2, rising=True)
    starts = starts[starts > settle]
    ends = measure.edges(time, both, vdd / 2, rising=False)
    overlaps = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            overlaps.append(later[0] - start)
    if len(overlaps) < 2:
        raise JitterError(f"UP and DN overlapped {len(overlaps)} times, 2 needed")
    overlap = float(np.median(overlaps))
    if not 20e-12 < overlap < 0.2 * ref_period:
        raise JitterError(f"UP and DN overlap for {overlap * 1e12:.0f} ps, outside 20 ps to a fifth of the period")
    return overlap, float(np.median(slopes))


def divider_noise(folder, base, slope):
    """RMS time noise (s) of the divider's output edge, from its output stage at the switching point."""
    # Find the switching point with the stage tied from output to input
    analysis = "op\nlet threshold = v(fb)\nprint threshold"
    tie = _deck("noise_divider.sp", base | {"drive": "rtie stagein fb 1", "analysis": analysis})
    log = spice.run(tie, folder, "divider_threshold")
    threshold = spice.measures(log).get("threshold")
    if threshold is None:
        raise JitterError("the divider stage's switching point was not printed")
    vdd = float(base["vdd"])
    if not 0.2 * vdd < threshold < 0.8 * vdd:
        raise JitterError(f"the divider stage switches at {threshold:.3f} V, far from half of {vdd:g} V")
    wave = folder / "noise_divider.txt"
    if wave.exists():
        wave.unlink()
    analysis = (f"noise v(fb) vin dec 10 {SPECTRUM[0]:g} 1e11\nsetplot noise1\n"
                f"wrdata {wave} inoise_spectrum onoise_spectrum")
    deck = _deck("noise_divider.sp", base | {"drive": f"vin stagein 0 dc {threshold:.6f} ac 1",
                                             "analysis": analysis})
    spice.run(deck, folder, "noise_divider")
    frequency, density = read_spectrum(wave, "onoise_spectrum")
    variance = float(np.trapezoid(density ** 2, frequency))
    return math.sqrt(variance) / abs(slope)


# Estimate

def estimate(folder, loop, corner, vctrl=None):
    """Random jitter estimate of the locked loop at its lock point (vctrl solved from the loop when not given)."""
    from . import model

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    if vctrl is None:
        vctrl = lock_vctrl(loop)
    f0 = loop.n * loop.fref
    kvco = loop.oscillator.gain(loop.band, vctrl)
    print(f"jitter at {corner}: band {loop.band}, vctrl {vctrl:.4f} V, {f0 / 1e6:.1f} MHz, "
          f"Kvco {kvco / 1e6:.1f} MHz/V", flush=True)
    base = _base(vdd, temp, loop.band)

    # Run the kicked ring and the other blocks' decks side by side
    def ring():
        kicked = ring_kicks(folder, base | {"vctrl": f"{vctrl:.6f}"}, f0)
        return kicked, ring_noise(folder, base, kicked[5], kicked[6])

    def divider():
        overlap, slope = edge_figures(folder, base, vctrl, f0, loop.fref)
        return overlap, slope, divider_noise(folder, base, slope)

    tasks = [ring, lambda: control_noise(folder, base, vctrl), lambda: pump_noise(folder, base, vctrl), divider,
             lambda: vpl_steps(folder, base, vctrl, f0)]
    (kicked, spectra), (control, shares, gains), pump, (overlap, slope, divider_rms), (forced, servo) = spice.each(
        lambda task: task(), tasks)
    edges, rising, kicks, charges, period, phases, cycle = kicked
    print(f"PFD overlap {overlap * 1e12:.0f} ps, fb slope {slope * 1e-9:.2f} V/ns, "
          f"divider edge noise {divider_rms * 1e15:.1f} fs", flush=True)

    # Find Γ from the kicks
    isf = isf_from_kicks(edges, rising, kicks, charges, period, SETTLE_CYCLES * period, ISF_HARMONICS)
    f_ring = 1 / period
    print(f"isf: rms {isf['rms']:.4g} rad/C, dc {isf['dc']:.4g} rad/C, "
          f"fit residual {isf['residual'] / isf['rms'] * 100:.1f}% of rms, "
          f"shift of either sign {isf['even_shift'] * 1e12:+.3f} ps a kick", flush=True)

    # Refit with a shorter settling time to show how far the kicks had settled
    check = isf_from_kicks(edges, rising, kicks, charges, period, CHECK_CYCLES * period, ISF_HARMONICS)
    print(f"isf: with {CHECK_CYCLES:g} cycles of settling the rms moves {(check['rms'] / isf['rms'] - 1) * 100:+.1f}% "
          f"and the dc {(check['dc'] - isf['dc']) / isf['rms'] * 100:+.1f}% of rms", flush=True)

    # Convert vpl through the tails, or through the ring's own sensitivity
    tail_gain = kvco / gains["vpl"]
    print(f"vpl: the tails' groups convert at {tail_gain / 1e9:.3f} GHz/V (Kvco over dvpl/dvctrl "
          f"{gains['vpl']:.4f}), {', '.join(VPL_ALONE)} at {abs(forced) / 1e9:.3f} GHz/V, the ring's own; "
          f"the step through the servo gives {servo / forced:.3f} times the latter", flush=True)

    # Build the free-running and input phase spectra
    offsets = np.geomspace(1e3, 1e8, 301)
    ring_free = RING_NODES * cyclostationary(isf["grid"], isf["curve"], phases, spectra, offsets, f_ring)
    control_parts = control_phase(offsets, interpolate(*control["vpl"], offsets), shares, tail_gain, forced)
    control_free = sum(control_parts.values())
    pump_current = overlap * loop.fref * interpolate(*pump["pump"], offsets) ** 2
    filter_current = interpolate(*pump["filter"], offsets) ** 2
    reference_phi = np.full_like(offsets, 2 * 10 ** (REFERENCE_FLOOR_DBC / 10))
    divider_phi = np.full_like(offsets, (2 * np.pi * loop.fref) ** 2 * 2 * divider_rms ** 2 / loop.fref)

    # Shape by the loop
    error = np.abs(model.error_transfer(loop, vctrl, offsets)) ** 2
    pump_gain = np.abs(model.pump_transfer(loop, vctrl, offsets)) ** 2
    reference_gain = np.abs(model.reference_transfer(loop, vctrl, offsets)) ** 2
    shaped = {
        "ring": ring_free * error,
        "control": control_free * error,
        "pump": pump_current * pump_gain,
        "filter": filter_current * pump_gain,
        "reference": reference_phi * reference_gain,
        "divider": divider_phi * reference_gain,
    }

    by_source = {name: integrate_jitter(offsets, spectrum, f0) * 1e12 for name, spectrum in shaped.items()}
    total = total_jitter(by_source)
    by_control = {name: value * 1e12 for name, value in
                  split_jitter(offsets, {name: part * error for name, part in control_parts.items()}, f0)[0].items()}
    print("control path by source group: " + ", ".join(f"{name} {value:.2f} ps" for name, value in by_control.items()),
          flush=True)
    ring_1mhz = float(dbc(interpolate(offsets, ring_free, 1e6))[0])
    plot(folder / "phase_noise.png", offsets, shaped, ring_free, corner, total)
    return {
        "total_ps": total,
        "by_source": by_source,
        "by_control": by_control,
        "ring_dbc_1mhz": ring_1mhz,
        "control_dbc_1mhz": float(dbc(interpolate(offsets, control_free, 1e6))[0]),
        "control_vbn_dbc_1mhz": float(dbc((kvco / gains["vbn"] * interpolate(*control["vbn"], 1e6)) ** 2 / 1e12)[0]),
        "isf_rms": isf["rms"],
        "isf_dc": isf["dc"],
        "vctrl": vctrl,
        "ring_hz": f_ring,
        "pfd_overlap_ps": overlap * 1e12,
        "divider_edge_fs": divider_rms * 1e15,
        "vpl_step_hz_per_v": servo,
        "vpl_gain_hz_per_v": forced,
        "tail_gain_hz_per_v": tail_gain,
        "vpl_step_ratio": servo / forced,
    }


def plot(path, offsets, shaped, ring_free, corner, total):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name in SOURCES:
        axes.semilogx(offsets, dbc(shaped[name]), label=name)
    axes.semilogx(offsets, dbc(sum(shaped.values())), "k", linewidth=2, label=f"total, {total:.2f} ps rms")
    axes.semilogx(offsets, dbc(ring_free), "k:", label="ring, free-running")
    axes.axvspan(*BAND, color="0.93", zorder=0)
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {corner}, estimate from .noise and the ISF (schematic)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"wrote {path}", flush=True)
