"""Bias path noise, settling and supply"""

import os
import string
from pathlib import Path

from . import command
from .. import bias, held, measure, spice

ROOT = spice.ROOT
BAND = 3
VCTRL = 1.0
# The load cells' vpl at 0 V turns their loads fully on, which keeps every tail saturated.
VPL = 0.0
NOISE_FREQUENCIES = (1e5, 1e6, 1e7)
SUPPLY_STEP = 0.05
GAIN_STEP = 0.05
WINDOW = (0.8, 1.2)
TEMPERATURE_ENDS = (-40, 125)

# en rises at 0.1 us, and every line has settled by 2.5 us at ss. While fast is high the band code
# then steps every 0.7 us from 3 to 4, 5, 4, 7 and back to 3. Out of band 4, the step to 5 is the
# slowest at ss and the step to 7 at tt. fast falls at 6 us. The filtered lines then settle with
# time constants near 40 us at ss, so the run lasts 300 us.
EN_RISE = 0.1e-6
BAND_STEPS = ((2.5e-6, 4), (3.2e-6, 5), (3.9e-6, 4), (4.6e-6, 7), (5.3e-6, 3))
FAST_FALL = 6e-6
EDGE = 100e-12
STOP = 300e-6
# 5 ns steps put the band step times within about 2 ns of those at 1 ns steps.
MAX_STEP = "5n"
# The settling after fast falls runs in a deck of its own with 100 ns steps, because 5 ns steps over
# the whole 300 us took about 60000 points, nearly all of the bench's CPU. The first deck stops soon
# after fast falls, and the band steps of the second, at its coarse step, give no figure.
FAST_STOP = 6.2e-6
SLOW_MAX_STEP = "100n"
FINAL_SPAN = 5e-6
# Every line must hold its final value to a tenth of the slow tolerance over that span.
SETTLED = 0.0001
LEVEL_SPAN = 0.1e-6
FAST_TOLERANCE = 0.01
SLOW_TOLERANCE = 0.001
STEP_TOLERANCE = 0.01
LINES = ("vbn", "vbs", "vlow", "vmid")
TAIL_LINES = ("vbn", "vbs")
STEPPED = ("vbs", "vbn", "tail")
# lines that the band code does not set, held to their level across the steps
HELD_LINES = ("vlow", "vmid")


# ring cells of the load, every one with its inputs on these nets
CELLS = 5
HELD_INPUTS = ("vdd", "vlow")


def held_cells(text, name):
    """Raise unless the deck's ring load is held by construction: five ring_cell instances, each
    with its inputs on vdd and vlow, so that every cell sits in one switched state and none drives
    another. .op and .noise ignore .ic, so this is the only hold those decks can have.
    """
    cells = [line.split() for line in text.splitlines()
             if line.strip().lower().startswith("x") and line.split()[-1].lower() == "ring_cell"]
    if len(cells) != CELLS:
        raise spice.SimulationError(f"{name}: {len(cells)} ring cells, {CELLS} expected")
    for fields in cells:
        if len(fields) != 11:
            raise spice.SimulationError(f"{name}: {fields[0]} has {len(fields) - 2} ports, 9 expected")
        if tuple(node.lower() for node in fields[1:3]) != HELD_INPUTS:
            raise spice.SimulationError(f"{name}: {fields[0]} reads {fields[1]} and {fields[2]}, "
                                        f"not the held levels on {' and '.join(HELD_INPUTS)}")


def deck(name, settings):
    """The deck from benches/<name>, refused unless its ring load is held and no transient uses uic."""
    text = string.Template((ROOT / "benches" / name).read_text()).substitute(settings)
    held_cells(text, name)
    held.require(text, (), name)
    return text


def operating_point(folder, name, settings):
    """Values that benches/bias_op.sp prints, each of which must be there."""
    values = spice.measures(spice.run(deck("bias_op.sp", settings), folder, name))
    missing = [key for key in ("tail_current", "vmid_op", "vlow_op") if key not in values]
    if missing:
        raise measure.MeasureError(f"{name} printed no {', '.join(missing)}")
    return values


def common(vdd, temp, ring=None, vctrl=VCTRL):
    settings = {"header": spice.header(), "netlist": spice.netlist(), "vdd": vdd, "temp": temp,
                "vctrl": vctrl, "vpl": VPL, "vddring": vdd if ring is None else ring}
    for bit in range(3):
        settings[f"band{bit}"] = vdd if BAND >> bit & 1 else 0
    return settings


def noise(folder, vdd, temp):
    """Relative tail noise and vctrl-referred noise by source group, from .noise on the default solver."""
    spectrum = folder / "noise_spectrum.txt"
    if spectrum.exists():
        spectrum.unlink()
    tables = [folder / f"noise_{frequency:.0e}.txt".replace("e+0", "e") for frequency in NOISE_FREQUENCIES]
    for stale in tables + [folder / "operating.txt", folder / "pole.txt"]:
        if stale.exists():
            stale.unlink()
    settings = common(vdd, temp) | {"spectrum": spectrum, "folder": folder}
    log = spice.run(deck("bias_noise.sp", settings), folder, "noise")
    if "@done" not in log:
        raise spice.SimulationError("the noise deck stopped before its last analysis")
    # Read the printed values from files, because ngspice's warnings on stderr can land inside
    # a line of the log.
    try:
        operating = spice.measures((folder / "operating.txt").read_text() + (folder / "pole.txt").read_text())
        text = "".join(table.read_text() for table in tables)
    except OSError as error:
        raise measure.MeasureError(f"a table of the noise deck is missing: {error}") from None
    for name in ("tail_current", "bias_current", "vbn_op", "vmid_op", "vlow_op", "bias_pole_hz"):
        if name not in operating:
            raise measure.MeasureError(f"the noise deck printed no {name}")
    tail = operating["tail_current"]
    if tail < 1e-6:
        raise spice.SimulationError(f"the probed tail carries {tail:g} A")
    supply = operating["bias_current"]

    found, totals = bias.contributions(text)
    missing = [frequency for frequency in NOISE_FREQUENCIES if frequency not in found]
    if missing:
        raise measure.MeasureError(f"no noise printed at {missing} Hz")
    figures = {"tail_current_ua": tail * 1e6, "bias_power_mw": supply * vdd * 1e3,
               "vmid_v": operating["vmid_op"], "vlow_v": operating["vlow_op"], "vbn_v": operating["vbn_op"]}
    figures["bias_pole_mhz"] = operating["bias_pole_hz"] / 1e6
    for frequency in NOISE_FREQUENCIES:
        label = {1e5: "100k", 1e6: "1m", 1e7: "10m"}[frequency]
        output, referred = totals[frequency]
        groups = bias.group(found[frequency])
        path = sum(value ** 2 for value in groups.values()) ** 0.5
        figures[f"tail_noise_rel_{label}"] = output / tail
        figures[f"path_noise_rel_{label}"] = path / tail
        gain = output / referred
        for name, value in groups.items():
            figures[f"vctrl_noise_{name}_nv_{label}"] = value / gain * 1e9
        print(f"{frequency:.0e} Hz: whole tail {output / tail:.3g}/rtHz, bias path {path / tail:.3g}/rtHz, "
              f"{referred * 1e9:.1f} nV/rtHz at vctrl", flush=True)
    return figures


def supply(folder, vdd, temp):
    """Per-volt change of the probed tail current, vmid and vlow for vdd +/- the step.

    The whole supply moves first, then the bias blocks' supply alone, which leaves out the
    tail's own drain voltage.
    """
    points = {}
    for sign, label in ((-1, "low"), (1, "high")):
        supply_vdd = round(vdd + sign * SUPPLY_STEP, 4)
        points[label] = operating_point(folder, f"supply_{label}", common(supply_vdd, temp))
        points[f"bias_{label}"] = operating_point(folder, f"supply_bias_{label}", common(supply_vdd, temp, ring=vdd))
    tail = [points[label]["tail_current"] for label in ("low", "high")]
    alone = [points[label]["tail_current"] for label in ("bias_low", "bias_high")]
    figures = {"tail_supply_pct_per_v": 100 * bias.relative_change(*tail, SUPPLY_STEP),
               "bias_supply_pct_per_v": 100 * bias.relative_change(*alone, SUPPLY_STEP)}
    for node in ("vmid", "vlow"):
        low, high = (points[label][f"{node}_op"] for label in ("low", "high"))
        figures[f"{node}_supply_v_per_v"] = (high - low) / (2 * SUPPLY_STEP)
    return figures


def tuning(folder, vdd, temp):
    """Relative tail-current gain near vctrl, the current at vmid, and the ratio over the control window."""
    points = {}
    for vctrl in (WINDOW[0], VCTRL - GAIN_STEP, VCTRL + GAIN_STEP, WINDOW[1]):
        points[vctrl] = operating_point(folder, f"vctrl_{int(round(vctrl * 1000))}mv", common(vdd, temp, vctrl=vctrl))
    low, high = (points[VCTRL + sign * GAIN_STEP]["tail_current"] for sign in (-1, 1))
    vmid = points[WINDOW[0]]["vmid_op"]
    slope = (high - low) / (2 * GAIN_STEP)
    at_vmid = (low + high) / 2 + (vmid - VCTRL) * slope
    return {"tail_gain_per_v": slope / at_vmid, "tail_at_vmid_ua": at_vmid * 1e6,
            "tail_window_ratio": points[WINDOW[1]]["tail_current"] / points[WINDOW[0]]["tail_current"]}


def temperature(folder, vdd):
    """vmid and the swing, vdd - vlow, at both ends of the temperature range, at the corner's process
    and supply."""
    points = {}
    for end in TEMPERATURE_ENDS:
        label = "cold" if end < 0 else "hot"
        points[label] = operating_point(folder, f"temperature_{label}", common(vdd, end))
        print(f"{end} C: vmid {points[label]['vmid_op']:.4f} V, swing {vdd - points[label]['vlow_op']:.4f} V",
              flush=True)
    figures = bias.temperature_ends("vmid", points["cold"]["vmid_op"], points["hot"]["vmid_op"])
    figures |= bias.temperature_ends("swing", vdd - points["cold"]["vlow_op"], vdd - points["hot"]["vlow_op"])
    return figures


def band_wave(bit, vdd):
    """Source of one band bit, from BAND through each code of BAND_STEPS."""
    def level(code):
        return vdd if code >> bit & 1 else 0

    points = [(0, level(BAND))]
    code = BAND
    for moment, new in BAND_STEPS:
        points += [(moment, level(code)), (moment + EDGE, level(new))]
        code = new
    return "pwl(" + " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points) + ")"


def settle_settings(vdd, temp, wave, stop=STOP, maxstep=MAX_STEP):
    """Settings of benches/bias_settle.sp, refused unless the band steps end at BAND before fast falls."""
    moments = [moment for moment, _ in BAND_STEPS]
    if not (EN_RISE < moments[0] and moments == sorted(set(moments)) and moments[-1] < FAST_FALL):
        raise measure.MeasureError("the band steps must fall in order between en rising and fast falling")
    if BAND_STEPS[-1][1] != BAND:
        raise measure.MeasureError(f"the band steps end at {BAND_STEPS[-1][1]}, not at band {BAND}")
    settings = common(vdd, temp) | {
        "wave": wave, "enrise": f"{EN_RISE:.6g}", "enedge": f"{EN_RISE + EDGE:.6g}",
        "fastfall": f"{FAST_FALL:.6g}", "fastedge": f"{FAST_FALL + EDGE:.6g}",
        "step": "1n", "stop": f"{stop:.6g}", "maxstep": maxstep,
    }
    for bit in range(3):
        settings[f"band{bit}"] = band_wave(bit, vdd)
    return settings


def settle_run(folder, name, settings):
    """Traces of the lines and the tail probe from one settling deck."""
    wave = Path(settings["wave"])
    if wave.exists():
        wave.unlink()
    log = spice.run(deck("bias_settle.sp", settings), folder, name)
    if "@done" not in log:
        raise spice.SimulationError(f"the {name} deck stopped before writing its waves")
    data = measure.read_wrdata(wave)
    traces = {}
    for trace, column in [(node, f"v({node})") for node in LINES] + [("tail", "i(vtail)")]:
        if column not in data:
            raise measure.MeasureError(f"the {name} deck wrote no {column}")
        traces[trace] = data[column]
    return data["time"], traces


def settling(folder, vdd, temp):
    """Settling of every line from en with fast high, of vbs, vbn and the probed tail across the band
    steps, and of every line after fast falls."""
    runs = {"settle": settle_settings(vdd, temp, folder / "settle.txt", FAST_STOP, MAX_STEP),
            "settle_slow": settle_settings(vdd, temp, folder / "settle_slow.txt", STOP, SLOW_MAX_STEP)}
    (time, traces), (slow_time, slow_traces) = spice.each(lambda name: settle_run(folder, name, runs[name]), runs)

    # Time each line from en and from fast falling
    # The code is back at BAND by the end of the slow run, so its last span gives the final value of both.
    figures = {}
    for node in LINES:
        slow = slow_traces[node]
        final = bias.final_level(slow_time, slow, FINAL_SPAN, SETTLED)
        figures[f"{node}_settle_fast_us"] = 1e6 * bias.settle_time(time, traces[node], EN_RISE, final,
                                                                   FAST_TOLERANCE, stop=BAND_STEPS[0][0])
        figures[f"{node}_settle_slow_us"] = 1e6 * bias.settle_time(slow_time, slow, FAST_FALL, final,
                                                                   SLOW_TOLERANCE, stop=slow_time[-1] - FINAL_SPAN)

    # Time each band step up to the next event
    code = BAND
    steps = {name: [] for name in STEPPED}
    for (start, new), stop in zip(BAND_STEPS, [moment for moment, _ in BAND_STEPS[1:]] + [FAST_FALL]):
        for name in STEPPED:
            seconds, size = bias.step_settle_time(time, traces[name], start, stop, LEVEL_SPAN, STEP_TOLERANCE)
            steps[name].append(1e9 * seconds)
            print(f"band {code} to {new}: {name} steps by {size:.4g} and settles in {1e9 * seconds:.1f} ns",
                  flush=True)
        code = new
    for name in STEPPED:
        figures[f"{name}_step_settle_ns"] = max(steps[name])

    # Bound how far vlow and vmid move across the band steps
    for node in HELD_LINES:
        figures[f"{node}_step_move_pct"] = 100 * bias.departure(time, traces[node], BAND_STEPS[0][0], FAST_FALL,
                                                                 LEVEL_SPAN)
    return figures


def main():
    folder = spice.run_folder("bias")
    vdd = spice.vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    print(f"bias bench at corner {spice.corner() or '?'}, vdd {vdd} V, {temp} C, band {BAND}, vctrl {VCTRL} V",
          flush=True)

    figures = noise(folder, vdd, temp)
    figures |= tuning(folder, vdd, temp)
    figures |= supply(folder, vdd, temp)
    figures |= temperature(folder, vdd)
    figures |= settling(folder, vdd, temp)

    # report figures, the fast settling over the two tail gate lines and the slow one over every line
    figures["bias_settle_fast_us"] = bias.largest(figures, [f"{node}_settle_fast_us" for node in TAIL_LINES])
    figures["bias_settle_slow_us"] = bias.largest(figures, [f"{node}_settle_slow_us" for node in LINES])
    figures["band_step_settle_ns"] = bias.largest(figures, ["vbs_step_settle_ns", "tail_step_settle_ns"])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    command("bias bench", main)
