"""cml2cmos duty trim, delay and power behind the ring at 800 MHz"""

import os
import string

import numpy as np

from . import command
from .phases import SETTLE, land, run_point
from .. import held, measure, oscillator, phases, spice

CODES = (8, 0, 7, 15)
# Without mismatch the ring ran about 1% below the phases samples' mean at START (791.2, 793.4 and
# 789.3 MHz at tt, ss and ff), so the mid code starts that much higher.
NOMINAL_OFFSET = 0.01


def code_settings(code, vdd):
    settings = {f"bit{bit}": vdd if code >> bit & 1 else 0 for bit in range(4)}
    settings["settle"] = f"{SETTLE:.4g}"
    return settings


def point_settings(code, band, vdd):
    """Code settings with the held start of the band's decoder."""
    return code_settings(code, vdd) | {"held": oscillator.held_state(vdd, band)[0]}


def checked_deck(settings, name):
    """The converter deck for settings, refused unless its start is held like the oscillator deck's."""
    text = string.Template((spice.ROOT / "benches" / "cml2cmos.sp").read_text()).substitute(settings)
    held.require(text, oscillator.held_state(float(settings["vdd"]), oscillator.band_of(settings))[1], name)
    return text


def check_start(vdd, temp):
    """Raise unless every code's deck holds its start; the runs differ from these only in band and vctrl."""
    for code in CODES:
        for band in oscillator.BANDS:
            settings = {"header": "", "netlist": "", "vdd": vdd, "low": round(vdd - oscillator.SWING, 4), "temp": temp,
                        "vctrl": "1.0", "wave": "", "stop": "1n", "step": "1p"} | point_settings(code, band, vdd)
            settings |= {f"band{bit}": vdd if band >> bit & 1 else 0 for bit in range(3)}
            checked_deck(settings, f"code{code}")


def find_point(vdd, temp, corner, folder):
    """Band, vctrl and the mid code's run that landed within LANDING of 800 MHz."""
    return land("cml2cmos.sp", folder, vdd, temp, corner, lambda band: point_settings(CODES[0], band, vdd),
                offset=NOMINAL_OFFSET)


def evaluate(wave, log, vdd, code):
    """Duty of the ten outputs, converter delay and supply current from one run."""
    time, outputs = phases.read_phases(wave)
    duties = np.array([phases.duty(time, signal, vdd / 2, SETTLE) for signal in outputs])
    ring = phases.ring_phases(measure.read_wrdata(wave))
    delay = phases.delays(phases.rising_edges(time, outputs, vdd / 2, SETTLE),
                          phases.rising_edges(time, ring, 0.0, SETTLE)).mean()
    values = spice.measures(log)
    if "supply" not in values:
        raise spice.SimulationError(f"code {code}: the converter supply current was not measured")
    return duties, delay, -values["supply"]


def main():
    folder = spice.run_folder("cml2cmos")
    vdd = spice.vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = spice.corner()
    print(f"cml2cmos bench at corner {corner or '?'}, vdd {vdd} V, {temp} C", flush=True)

    check_start(vdd, temp)

    # find 800 MHz with whole runs at the mid code, then run the other codes there side by side
    band, vctrl, name = find_point(vdd, temp, corner, folder)
    results = {CODES[0]: evaluate(folder / f"{name}.txt", (folder / f"{name}.log").read_text(), vdd, CODES[0])}

    def run_code(code):
        _, log = run_point("cml2cmos.sp", folder, f"code{code}", band, vctrl, vdd, temp, point_settings(code, band, vdd))
        return code, evaluate(folder / f"code{code}.txt", log, vdd, code)

    results |= dict(spice.each(run_code, CODES[1:]))
    for code in sorted(results):
        duties = results[code][0]
        print(f"code {code}: duty {duties.mean():.3f} % (ten outputs {duties.min():.3f} to {duties.max():.3f} %)",
              flush=True)

    # report figures
    mean = {code: results[code][0].mean() for code in results}
    middle = (mean[7] + mean[8]) / 2
    for code in sorted(results):
        print(f"duty_pct_code{code} = {mean[code]:.4f}")
    print(f"duty_step_pct = {(mean[15] - mean[0]) / 15:.4f}")
    print(f"duty_step_7_8_pct = {mean[8] - mean[7]:.4f}")
    print(f"trim_down_pct = {middle - mean[0]:.4f}")
    print(f"trim_up_pct = {mean[15] - middle:.4f}")
    print(f"duty_spread_pct = {np.ptp(results[8][0]):.4f}")
    print(f"delay_ps = {results[8][1] * 1e12:.2f}")
    print(f"power_uw = {results[8][2] * vdd / phases.PHASES * 1e6:.2f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    return 0


if __name__ == "__main__":
    command("cml2cmos bench", main)
