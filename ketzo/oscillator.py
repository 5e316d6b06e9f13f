"""Oscillator measurements, and the oscillator deck that the vco and model benches and the jitter estimate run"""

import string

import numpy as np

from . import held, measure, spice
from .measure import MeasureError, _increasing, _number, _series

PHASES = 10


def spacing_errors(phase_times, period):
    """Spacing of each phase to the next, less a tenth of the period, for ten phases timed in any cycle."""
    times = _series("phase times", phase_times, PHASES)
    if times.size != PHASES:
        raise MeasureError(f"{times.size} phase times, {PHASES} needed")
    period = _number("period", period)
    if period <= 0:
        raise MeasureError(f"period {period:g} is not positive")

    # fold every step into one period
    following = np.roll(times, -1)
    steps = np.mod(following - times, period)
    errors = steps - period / PHASES
    if np.any(np.abs(errors) >= period / (2 * PHASES)):
        raise MeasureError("a phase is more than half a spacing from its place, so the order is wrong")
    return errors


def drift(frequencies, reference):
    """Relative change from the reference temperature to each other one, as {temperature: fraction}."""
    if reference not in frequencies:
        raise MeasureError(f"no frequency at the reference temperature {reference}")
    base = _number("reference frequency", frequencies[reference])
    if base <= 0:
        raise MeasureError("the reference frequency is not positive")
    changes = {}
    for temperature, value in frequencies.items():
        if temperature == reference:
            continue
        changes[temperature] = (_number("frequency", value) - base) / base
    if not changes:
        raise MeasureError("no temperature other than the reference")
    return changes


def drift_per_kelvin(changes, reference):
    """The relative change per kelvin (a slope, so cooling that raises the frequency is negative) of largest size."""
    if not changes:
        raise MeasureError("no drift to rate")
    rates = {}
    for temperature, change in changes.items():
        span = _number("temperature", temperature) - _number("reference", reference)
        if span == 0:
            raise MeasureError("a temperature equals the reference")
        rates[temperature] = _number("change", change) / span
    worst = max(rates, key=lambda temperature: abs(rates[temperature]))
    return rates[worst]


RFCF_CELL = "ring_cell"
RFCF_DEVICES = ("xrfp", "xcfp", "xrfn", "xcfn")


def without_rfcf(text, cell=RFCF_CELL, devices=RFCF_DEVICES):
    """The netlist text with the RF-CF devices taken out of the ring cell, and nothing else changed.

    Each device must stand exactly once in the cell's subcircuit. A device line may go on in
    continuation lines (+), which go with it.
    """
    if not isinstance(text, str):
        raise MeasureError("the netlist is not text")
    lines = text.splitlines(keepends=True)

    # find the cell's subcircuit
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell]
    if len(starts) != 1:
        raise MeasureError(f"the netlist holds {len(starts)} subcircuits named {cell}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().lstrip().startswith(".ends")]
    if not ends:
        raise MeasureError(f"the subcircuit {cell} has no .ends")
    end = ends[0]

    # mark each device line with its continuations
    wanted = {name.lower() for name in devices}
    found, dropped = {}, set()
    for index in range(start + 1, end):
        fields = lines[index].split()
        if not fields or fields[0].lower() not in wanted:
            continue
        name = fields[0].lower()
        found[name] = found.get(name, 0) + 1
        dropped.add(index)
        following = index + 1
        while following < end and lines[following].lstrip().startswith("+"):
            dropped.add(following)
            following += 1
    missing = sorted(wanted - set(found))
    if missing:
        raise MeasureError(f"the subcircuit {cell} has no {', '.join(missing)}")
    repeated = sorted(name for name, count in found.items() if count > 1)
    if repeated:
        raise MeasureError(f"the subcircuit {cell} holds {', '.join(repeated)} more than once")
    return "".join(line for index, line in enumerate(lines) if index not in dropped)


def gain_pct(with_network, without_network):
    """Frequency gain in percent of a ring with a network over the same ring without it."""
    faster = _number("frequency with the network", with_network)
    bare = _number("frequency without the network", without_network)
    if faster <= 0 or bare <= 0:
        raise MeasureError("a frequency is not positive")
    return (faster / bare - 1) * 100


def lock_point(curves, volts, target):
    """Band whose middle point lies nearest the target, and the control voltage that reaches it there.

    curves maps each band to its frequencies at the control voltages in volts, which rise.
    """
    volts = _increasing("control voltages", _series("control voltages", volts, 2))
    if not curves:
        raise MeasureError("no bands")
    target = _number("target", target)
    middle = volts.size // 2
    checked = {}
    for band, frequencies in curves.items():
        values = _series(f"band {band}", frequencies, volts.size)
        if values.size != volts.size:
            raise MeasureError(f"band {band} has {values.size} frequencies for {volts.size} control voltages")
        if np.any(values <= 0):
            raise MeasureError(f"band {band} holds a frequency that is not positive")
        checked[band] = _increasing(f"band {band}", values)

    # pick the band as the search does, then interpolate inside it
    band = min(checked, key=lambda key: abs(np.log(checked[key][middle] / target)))
    values = checked[band]
    if not values[0] <= target <= values[-1]:
        raise MeasureError(f"band {band} spans {values[0] / 1e6:.1f} to {values[-1] / 1e6:.1f} MHz, "
                           f"which misses {target / 1e6:.1f} MHz")
    return band, float(np.interp(target, values, volts))


def servo_pole(reference_edges, stepped_edges, step_time, least_edges=4, tolerance=1e-12):
    """Time constant, old and new frequency of a step, from two runs alike up to step_time.

    One run has the step and the other has not, so their common start-up drift cancels in the
    difference s_n - r_n. Once the response has settled that difference grows as
    -(df / f) ((t - ts) - tau), and the lag tau is the single pole's time constant.
    """
    reference = _increasing("reference edges", _series("reference edges", reference_edges, 3 * least_edges))
    stepped = _increasing("stepped edges", _series("stepped edges", stepped_edges, 3 * least_edges))
    step_time = _number("step time", step_time)
    count = min(reference.size, stepped.size)
    reference, stepped = reference[:count], stepped[:count]

    # the runs must agree before the step
    before = reference < step_time
    if before.sum() < 2 or np.any(np.abs(stepped[before] - reference[before]) > tolerance):
        raise MeasureError("the two runs differ before the step, or the step comes too early")
    since = reference[~before] - step_time
    lead = stepped[~before] - reference[~before]
    if since.size < 2 * least_edges:
        raise MeasureError(f"{since.size} edges after the step, {2 * least_edges} needed")

    # fit the settled line, moving its start to four time constants
    start, tau = since[-1] / 2, None
    for _ in range(20):
        late = since >= start
        if late.sum() < least_edges:
            fitted = f" ({tau:.3g} s)" if tau is not None else ""
            raise MeasureError(f"the record ends {since[-1]:.3g} s after the step, too soon for its "
                               f"time constant{fitted}")
        slope, intercept = np.polyfit(since[late], lead[late], 1)
        if slope == 0:
            raise MeasureError("the frequency did not move, so there is no pole to fit")
        tau = -intercept / slope
        if tau < 0:
            raise MeasureError(f"the edges lead an instantaneous step by {-tau:.3g} s, which no pole gives")
        if start >= 4 * tau:
            break
        start = 4 * tau
    else:
        raise MeasureError("the settled line did not converge")

    gain = -slope
    if abs(gain) < 1e-5:
        raise MeasureError("the frequency did not move, so there is no pole to fit")
    frequency = (late.sum() - 1) / (reference[~before][late][-1] - reference[~before][late][0])
    return tau, frequency, frequency * (1 + gain)


# The oscillator deck: the ring with its bias, converters and tap loads at fixed codes

ROOT = spice.ROOT
BANDS = range(8)
WINDOW = (0.8, 1.2)
VMID = 1.0
SWING = 0.45
SETTLE = 3e-9
CYCLES = 6
SUPPLY_STEP = 0.05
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


def held_state(vdd, band, servo=True):
    """.ic and .nodeset lines of the oscillator deck's start, and the nodes that must be held.

    The ring is held at one switched state and every converter, with its tap loads, at the levels
    that state gives, because Newton's method finds no way from all-zero guesses through the ten
    high-gain converter paths. The reference lines get first guesses only, and vpl none when servo
    is false (a deck whose source forces it).
    """
    # Hold y, yb and the band decoder and guess the servo's amplifier too. Without them most ff
    # decks needed gmin stepping (doc/failures/oscillator-ff-gmin-stepping.md).
    state = held.ring(vdd) | held.converters(vdd) | converter_outputs(vdd) | decoder_state(vdd, band)
    guesses = held.bias_guess(vdd) | servo_guess(vdd)
    if not servo:
        guesses.pop("xring.vpl")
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


def time_step(guess):
    """50 steps a cycle at 1.3 times the guess, since the guess runs low."""
    return 1 / (50 * 1.3 * guess)


def record(band, vctrl, guess=None):
    """Stop time and time step of one frequency run, sized from guess or else the low guess."""
    guess = expected(band, vctrl) if guess is None else guess
    return SETTLE + CYCLES / guess, time_step(guess)


def finished(data, stop, name):
    """Raise unless a wave reaches its stop time, as printed in the deck, and its ring runs."""
    if data["time"][-1] < float(f"{stop:.4g}") * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: the wave ends at {data['time'][-1]:.4g} s, short of {stop:.4g} s")
    check_started(data, name)


def levels(vctrl, start=None, size=0.0):
    """The control source's PWL values: vctrl, stepped by size at start, or flat where start is None.

    Every run of a deck gets the same count of values, so that a later run can alter the source.
    A flat run's corner lies far past its stop, where it adds no time point.
    """
    start = 1e-3 if start is None else start
    return (0.0, vctrl, start, vctrl, start + SERVO_EDGE, vctrl + size)


def pwl(values):
    return "pwl(" + " ".join(f"{value:.10g}" for value in values) + ")"


def transient(step, stop, wave):
    return f"tran {step:.4g} {stop:.4g}\nwrdata {wave} v(ph0) v(o0p) v(o0n)"


def settings_for(folder, name, band, vctrl, vdd, temp, stop, step, netlist=None):
    """Settings of a deck with one transient, whose wave goes to folder/name.txt, on the bench's netlist or another."""
    wave = folder / f"{name}.txt"
    settings = {
        "header": spice.header(), "netlist": netlist or spice.netlist(), "vdd": vdd, "low": round(vdd - SWING, 4),
        "vctrl": vctrl, "temp": temp, "wave": wave, "stop": f"{stop:.4g}", "step": f"{step:.4g}",
        "runs": transient(step, stop, wave), "held": held_state(vdd, band)[0],
    }
    for bit in range(3):
        settings[f"band{bit}"] = vdd if band >> bit & 1 else 0
    return settings


def sequence(folder, name, band, vdd, temp, runs, netlist=None):
    """Run several transients of one band in one ngspice process: {label: wave data}.

    runs holds (label, control levels, stop, step), or (label, control levels, stop, step, temperature)
    for a run at a temperature other than temp. The netlist is read and expanded once, which costs
    about 10 s of CPU, and every transient starts from its own held operating point, so each run
    gives what a deck of its own gives.
    """
    if not runs:
        raise spice.SimulationError(f"{name}: no runs")
    runs = [tuple(run) + (temp,) * (5 - len(run)) for run in runs]
    waves = {run[0]: folder / f"{name}_{run[0]}.txt" for run in runs}
    if len(waves) != len(runs):
        raise spice.SimulationError(f"{name}: two runs share a label")
    for wave in waves.values():
        if wave.exists():
            wave.unlink()

    # the first run's source is the deck's own, the later ones alter it
    label, values, stop, step, degrees = runs[0]
    settings = settings_for(folder, name, band, pwl(values), vdd, degrees, stop, step, netlist)
    lines = [transient(step, stop, waves[label])]
    for label, values, stop, step, later in runs[1:]:
        lines += ["destroy all", "alter @vcontrol[pwl] = [ " + " ".join(f"{value:.10g}" for value in values) + " ]"]
        if later != degrees:
            lines.append(f"option temp={later:g}")
            degrees = later
        lines.append(transient(step, stop, waves[label]))
    settings["runs"] = "\n".join(lines)
    spice.run(checked_deck(settings, name), folder, name)

    found = {}
    for label, _, stop, _, _ in runs:
        data = measure.read_wrdata(waves[label])
        finished(data, stop, f"{name}_{label}")
        found[label] = data
    return found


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


def frequency_of(data, name, vdd):
    """(hertz, whether phase 0 followed the ring), or (None, a better guess) for a run too short for CYCLES."""
    if "v(ph0)" not in data:
        raise measure.MeasureError(f"{name}: the wave has no v(ph0)")
    time = data["time"]
    ring = data["v(o0p)"] - data["v(o0n)"]

    # count edges on phase 0 and on the ring after start-up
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
        raise spice.SimulationError(f"{name}: {measured.size} ring cycles after start-up, {CYCLES - 2} needed")
    print(f"{name}: {measured.size} cycles measured, running again for {CYCLES}", flush=True)
    return None, 0.9 * measure.frequency(time, ring, 0.0, settle=SETTLE)


def simulate(folder, name, band, vctrl, vdd, temp, netlist=None):
    """Frequency at one band and control voltage, and whether phase 0 followed the ring."""
    return sweep(folder, name, band, [vctrl], vdd, temp, netlist=netlist)[0][vctrl]


def sweep(folder, name, band, volts, vdd, temp, servo_at=None, step=SERVO_STEP, netlist=None):
    """Frequencies at each control voltage of one band, and the servo step at servo_at, in one process.

    Returns ({vctrl: (hertz, followed)}, (time constant, old hertz, new hertz) or None). A run too
    short for its frequency is repeated once on its own, sized from what it saw, and so is a servo
    record too short for its pole.
    """
    single = len(volts) == 1 and servo_at is None
    labels = {vctrl: None if single else f"{int(round(vctrl * 1000))}mv" for vctrl in volts}
    runs = [(labels[vctrl], levels(vctrl), *record(band, vctrl)) for vctrl in volts]
    if servo_at is not None:
        servo_plan = servo_runs(band, servo_at, step)
        runs += servo_plan[0]

    # one run alone keeps the deck's own name for its wave
    if single:
        (_, values, stop, time_step), = runs
        found = {None: run_one(folder, name, band, values, stop, time_step, vdd, temp, netlist)}
    else:
        found = sequence(folder, name, band, vdd, temp, runs, netlist)

    frequencies = {}
    for vctrl in volts:
        label = name if single else f"{name}_{labels[vctrl]}"
        hertz, followed = frequency_of(found[labels[vctrl]], label, vdd)
        if hertz is None:
            hertz, followed = rerun(folder, name if single else f"{label}_again", band, vctrl, vdd, temp, followed,
                                    netlist)
        frequencies[vctrl] = (hertz, followed)

    pole = None
    if servo_at is not None:
        try:
            pole = servo_fit(found["flat"], found["step"], servo_plan[1])
        except measure.MeasureError as error:
            if "too soon" not in str(error):
                raise
            print(f"{name}: {error}, running the servo step again for {2 * servo_plan[2] * 1e9:.0f} ns", flush=True)
            pole = servo(folder, f"{name}_servo", band, vdd, temp, servo_at, step, after=2 * servo_plan[2])
    return frequencies, pole


def temperatures(folder, name, band, vctrl, vdd, temps):
    """Frequency at one band and control voltage at each of temps, in one process: {temperature: hertz}.

    A run too short for its frequency is repeated once in a deck of its own.
    """
    runs = [(f"{index}", levels(vctrl), *record(band, vctrl), degrees) for index, degrees in enumerate(temps)]
    found = sequence(folder, name, band, vdd, temps[0], runs)
    frequencies = {}
    for (label, *_, degrees) in runs:
        hertz, guess = frequency_of(found[label], f"{name}_{label}", vdd)
        if hertz is None:
            hertz = rerun(folder, f"{name}_{label}_again", band, vctrl, vdd, degrees, guess)[0]
        frequencies[degrees] = hertz
    return frequencies


def rerun(folder, name, band, vctrl, vdd, temp, guess, netlist=None):
    """A run too short for its frequency, repeated in a deck of its own sized from the guess it gave."""
    data = run_one(folder, name, band, levels(vctrl), *record(band, vctrl, guess), vdd, temp, netlist)
    hertz, followed = frequency_of(data, name, vdd)
    if hertz is None:
        raise spice.SimulationError(f"{name}: too few ring cycles after start-up twice")
    return hertz, followed


def run_one(folder, name, band, values, stop, step, vdd, temp, netlist=None):
    """One transient in a deck of its own, its wave in folder/name.txt."""
    settings = settings_for(folder, name, band, pwl(values), vdd, temp, stop, step, netlist)
    wave = settings["wave"]
    if wave.exists():
        wave.unlink()
    spice.run(checked_deck(settings, name), folder, name)
    data = measure.read_wrdata(wave)
    finished(data, stop, name)
    return data


def servo_runs(band, vctrl, step, after=None):
    """The servo step's two runs, alike but for the step, with the step's time and the record after it."""
    guess = expected(band, vctrl)
    start = SETTLE + SERVO_BEFORE / guess
    after = max(SERVO_AFTER, SERVO_CYCLES / guess) if after is None else after
    runs = [(label, levels(vctrl, start, size), start + after, time_step(guess))
            for label, size in (("flat", 0.0), ("step", step))]
    return runs, start + SERVO_EDGE / 2, after


def servo_fit(flat, stepped, step_time):
    """(time constant, old hertz, new hertz) from the waves of the servo step's two runs."""
    def crossings(data):
        # both crossings of the ring's own stage 0, which the converters only delay
        ring = data["v(o0p)"] - data["v(o0n)"]
        both = np.sort(np.concatenate([measure.edges(data["time"], ring, 0.0),
                                       measure.edges(data["time"], ring, 0.0, rising=False)]))
        return both[both > SETTLE]

    # Half cycles are counted, so the fitted frequencies are halved.
    tau, old, new = servo_pole(crossings(flat), crossings(stepped), step_time)
    return tau, old / 2, new / 2


def servo(folder, name, band, vdd, temp, vctrl=VMID, step=SERVO_STEP, workers=1, after=None):
    """Single-pole fit of the frequency's response to a vctrl step: (time constant, old hertz, new hertz).

    A second run with the same source breakpoints and no step takes out the start-up drift. With
    workers = 2 the two runs go side by side in decks of their own, otherwise one after the other
    in one deck. A record too short for the pole is run again once, twice as long.
    """
    tries = 1 if after else 2
    for attempt in range(tries):
        runs, step_time, after = servo_runs(band, vctrl, step, after)
        if workers >= 2:
            found = dict(zip(("flat", "step"), spice.each(
                lambda run: run_one(folder, f"{name}_{run[0]}", band, *run[1:], vdd, temp), runs, workers=workers)))
        else:
            found = sequence(folder, name, band, vdd, temp, runs)
        try:
            return servo_fit(found["flat"], found["step"], step_time)
        except measure.MeasureError as error:
            if attempt + 1 == tries or "too soon" not in str(error):
                raise
            after *= 2
            print(f"{name}: {error}, running again for {after * 1e9:.0f} ns", flush=True)
