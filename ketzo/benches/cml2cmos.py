"""cml2cmos duty trim, delay and power behind the ring at 800 MHz"""

import os

import numpy as np

from . import command
from .phases import SETTLE, find_point, run_point
from .. import measure, phases, spice

CODES = (8, 0, 7, 15)


def code_settings(code, vdd):
    settings = {f"bit{bit}": vdd if code >> bit & 1 else 0 for bit in range(4)}
    settings["settle"] = f"{SETTLE:.4g}"
    return settings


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

    # find 800 MHz at the mid code, then step the trim there
    band, vctrl = find_point("cml2cmos.sp", folder, vdd, temp, corner, code_settings(CODES[0], vdd))
    results = {}
    for code in CODES:
        data, log = run_point("cml2cmos.sp", folder, f"code{code}", band, vctrl, vdd, temp, code_settings(code, vdd))
        results[code] = evaluate(folder / f"code{code}.txt", log, vdd, code)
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
