"""duty_det decision after 32 reference cycles, and its offset"""

import string

from . import command
from .. import held, spice

ROOT = spice.ROOT
PERIOD = 1.25e-9
CHECKS = (49.5, 50.5)
START_ERROR = 0.05
SEARCH_LOW, SEARCH_HIGH = 49.0, 51.0
SEARCH_STEPS = 4


def held_state(vdd, side, instance="xdut", output="duty_hi"):
    """.ic lines of the detector's start, and the nodes that must be held.

    side is +1 for a source above 50 % and -1 below, and the averages and the decision start on
    the other side. ref starts low, so the comparator is precharged and the output latch keeps
    the last decision. ph and ref are held at their start levels too, because without them every
    operating point at ff needed gmin stepping.
    """
    true, inverse = vdd * (0.5 - side * START_ERROR), vdd * (0.5 + side * START_ERROR)
    decided = 0.0 if side > 0 else vdd
    state = {f"{instance}.xfp.mid": true, f"{instance}.vp": true,
             f"{instance}.xfn.mid": inverse, f"{instance}.vn": inverse,
             f"{instance}.o1": vdd, f"{instance}.o2": vdd, f"{instance}.xsa.x1": vdd, f"{instance}.xsa.x2": vdd,
             output: decided, f"{instance}.qb": vdd - decided, "ph": 0.0, "ref": 0.0}
    return held.lines(".ic", state), set(state)


def deck(settings):
    template = string.Template((ROOT / "benches" / "duty_det.sp").read_text())
    return template.substitute(settings)


def settings_for(vdd, duty):
    """Deck settings for a source set to duty, and the side of 50 % it lies on."""
    side = 1 if duty > 50 else -1
    settings = {
        "header": spice.header(), "netlist": spice.netlist(), "vdd": vdd, "half": vdd / 2,
        "duty": duty, "low_time": f"{duty / 100 * PERIOD - 60e-12:.6e}",
        "held": held_state(vdd, side)[0],
    }
    return settings, side


def checked_deck(settings, vdd, side, name):
    """The deck, refused unless its start is held."""
    text = deck(settings)
    held.require(text, held_state(vdd, side)[1], name)
    return text


class Bench:
    def __init__(self, folder, vdd):
        self.folder, self.vdd = folder, vdd
        self.runs = 0

    def simulate(self, duty):
        """(measured ph duty in %, duty_hi as 0 or 1, detector power in W) for a source set to duty."""
        self.runs += 1
        settings, side = settings_for(self.vdd, duty)
        name = f"run{self.runs}"
        log = spice.run(checked_deck(settings, self.vdd, side, name), self.folder, name)
        values = spice.measures(log)
        for key in ("t_rise", "t_fall", "t_next", "decision", "supply"):
            if key not in values:
                raise spice.SimulationError(f"run {self.runs}: {key} was not measured")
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
