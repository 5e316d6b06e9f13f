"""Bias path noise, settling and supply"""

import os
import string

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

# en rises at 0.1 us and fast falls at 3 us. The run then lasts several of the filter's 25 us
# time constants, so that a slow drift after fast falls shows.
EN_RISE = 0.1e-6
FAST_FALL = 3e-6
EDGE = 100e-12
STOP = 120e-6
FINAL_SPAN = 5e-6
FAST_TOLERANCE = 0.01
SLOW_TOLERANCE = 0.001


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
        if len(fields) != 10:
            raise spice.SimulationError(f"{name}: {fields[0]} has {len(fields) - 2} ports, 8 expected")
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
    values = spice.measures(spice.run(deck("bias_op.sp", settings), folder, name, minutes=5))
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
    log = spice.run(deck("bias_noise.sp", settings), folder, "noise", minutes=10)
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


def settling(folder, vdd, temp):
    """Settling of vbn from en with fast high, and after fast falls."""
    wave = folder / "settle.txt"
    settings = common(vdd, temp) | {
        "wave": wave, "enrise": f"{EN_RISE:.6g}", "enedge": f"{EN_RISE + EDGE:.6g}",
        "fastfall": f"{FAST_FALL:.6g}", "fastedge": f"{FAST_FALL + EDGE:.6g}",
        "step": "1n", "stop": f"{STOP:.6g}", "maxstep": "20n",
    }
    if wave.exists():
        wave.unlink()
    log = spice.run(deck("bias_settle.sp", settings), folder, "settle", minutes=15)
    if "@done" not in log:
        raise spice.SimulationError("the settling deck stopped before writing its waves")
    data = measure.read_wrdata(wave)
    time = data["time"]
    figures = {}
    for node in ("vbn", "vmid"):
        trace = data[f"v({node})"]
        ending = time >= time[-1] - FINAL_SPAN
        final = float(trace[ending].mean())
        figures[f"{node}_settle_fast_us"] = 1e6 * bias.settle_time(time, trace, EN_RISE, final, FAST_TOLERANCE,
                                                                   stop=FAST_FALL)
        figures[f"{node}_settle_slow_us"] = 1e6 * bias.settle_time(time, trace, FAST_FALL, final, SLOW_TOLERANCE,
                                                                   stop=time[-1] - FINAL_SPAN)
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
    figures |= settling(folder, vdd, temp)

    # report figures, with the settling under the names the model reads
    figures["bias_settle_fast_us"] = figures["vbn_settle_fast_us"]
    figures["bias_settle_slow_us"] = figures["vbn_settle_slow_us"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    command("bias bench", main)
