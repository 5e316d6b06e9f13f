"""duty_det decision after 32 reference cycles, and its offset"""

import string

from . import command
from .. import spice

ROOT = spice.ROOT
PERIOD = 1.25e-9
CHECKS = (49.5, 50.5)
START_ERROR = 0.05
SEARCH_LOW, SEARCH_HIGH = 49.0, 51.0
SEARCH_STEPS = 4


def deck(settings):
    template = string.Template((ROOT / "benches" / "duty_det.sp").read_text())
    return template.substitute(settings)


class Bench:
    def __init__(self, folder, vdd):
        self.folder, self.vdd = folder, vdd
        self.runs = 0

    def simulate(self, duty):
        """(measured ph duty in %, duty_hi as 0 or 1, detector power in W) for a source set to duty."""
        self.runs += 1
        side = 1 if duty > 50 else -1
        settings = {
            "header": spice.header(), "netlist": spice.netlist(), "vdd": self.vdd, "half": self.vdd / 2,
            "duty": duty, "low_time": f"{duty / 100 * PERIOD - 60e-12:.6e}",
            "start_true": self.vdd * (0.5 - side * START_ERROR),
            "start_inverse": self.vdd * (0.5 + side * START_ERROR),
        }
        log = spice.run(deck(settings), self.folder, f"run{self.runs}", minutes=15)
        values = spice.measures(log)
        for name in ("t_rise", "t_fall", "t_next", "decision", "supply"):
            if name not in values:
                raise spice.SimulationError(f"run {self.runs}: {name} was not measured")
        measured = (values["t_fall"] - values["t_rise"]) / (values["t_next"] - values["t_rise"]) * 100
        level = values["decision"] / self.vdd
        if 0.2 < level < 0.8:
            raise spice.SimulationError(f"run {self.runs}: duty_hi sits at {values['decision']:.3f} V")
        decision = int(level > 0.5)
        print(f"run {self.runs}: source {duty:.3f} %, ph {measured:.3f} %, duty_hi {decision}", flush=True)
        return measured, decision, -values["supply"] * self.vdd


def main():
    folder = spice.run_folder("duty_det")
    vdd = spice.vdd()
    bench = Bench(folder, vdd)
    print(f"duty_det bench at corner {spice.corner() or '?'}, vdd {vdd} V", flush=True)

    # check both sides of 50 %
    checks = {duty: bench.simulate(duty) for duty in CHECKS}

    # bisect the source duty where duty_hi flips
    low, high = SEARCH_LOW, SEARCH_HIGH
    below, above = bench.simulate(low), bench.simulate(high)
    if below[1] != 0 or above[1] != 1:
        raise spice.SimulationError(f"duty_hi does not flip between {low} and {high} %")
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        result = bench.simulate(middle)
        if result[1]:
            high, above = middle, result
        else:
            low, below = middle, result
    flip = (below[0] + above[0]) / 2

    # report figures
    low_check, high_check = checks[CHECKS[0]], checks[CHECKS[1]]
    print(f"ph_low_pct = {low_check[0]:.4f}")
    print(f"duty_hi_low = {low_check[1]}")
    print(f"ph_high_pct = {high_check[0]:.4f}")
    print(f"duty_hi_high = {high_check[1]}")
    print(f"offset_pct = {flip - 50:.4f}")
    print(f"power_uw = {(low_check[2] + high_check[2]) / 2 * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    command("duty_det bench", main)
