"""cml2cmos duty trim, delay and power at 800 MHz"""

import string

from . import command
from .. import measure, spice

ROOT = spice.ROOT
PERIOD = 1.25e-9
SWING = 0.45
CODES = (0, 7, 8, 15)


def deck(settings):
    template = string.Template((ROOT / "benches" / "cml2cmos.sp").read_text())
    return template.substitute(settings)


def simulate(folder, vdd, code):
    wave = folder / f"code{code}.txt"
    settings = {
        "header": spice.header(), "netlist": spice.netlist(), "vdd": vdd, "low": round(vdd - SWING, 4),
        "half": vdd / 2, "wave": wave,
    }
    for bit in range(4):
        settings[f"bit{bit}"] = vdd if code >> bit & 1 else 0
    log = spice.run(deck(settings), folder, f"code{code}", minutes=10)
    values = spice.measures(log)
    for name in ("t_rise", "t_fall", "t_next", "t_input", "supply"):
        if name not in values:
            raise spice.SimulationError(f"code {code}: {name} was not measured")

    # check the output with the waveform as well
    data = measure.read_wrdata(wave)
    rises = measure.edges(data["time"], data["v(out)"], vdd / 2)
    if len(rises) < 6:
        raise spice.SimulationError(f"code {code}: out made {len(rises)} rising edges")

    duty = (values["t_fall"] - values["t_rise"]) / (values["t_next"] - values["t_rise"]) * 100
    delay = values["t_rise"] - values["t_input"]
    power = -values["supply"] * vdd
    return duty, delay, power


def main():
    folder = spice.run_folder("cml2cmos")
    vdd = spice.vdd()
    print(f"cml2cmos bench at corner {spice.corner() or '?'}, vdd {vdd} V", flush=True)

    results = {}
    for code in CODES:
        results[code] = simulate(folder, vdd, code)
        print(f"code {code}: duty {results[code][0]:.3f} %", flush=True)

    # report figures
    step = (results[15][0] - results[0][0]) / 15
    middle = (results[7][0] + results[8][0]) / 2
    for code in CODES:
        print(f"duty_pct_code{code} = {results[code][0]:.4f}")
    print(f"duty_step_pct = {step:.4f}")
    print(f"trim_down_pct = {middle - results[0][0]:.4f}")
    print(f"trim_up_pct = {results[15][0] - middle:.4f}")
    print(f"delay_ps = {(results[7][1] + results[8][1]) / 2 * 1e12:.2f}")
    print(f"power_uw = {(results[7][2] + results[8][2]) / 2 * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    command("cml2cmos bench", main)
