"""Phase spacing and duty at 800 MHz behind the ring"""

import math
import os
import string

from . import command
from .. import held, measure, oscillator, phases, spice

ROOT = spice.ROOT
TARGET = 800e6
# A search lands within LANDING of 800 MHz. The phases bench times its outputs wherever its run lands
# within REACH, because a sample's spacing error and duty spread move far less than its frequency
# (doc/converter.md, Timing where the sample lands).
LANDING = 0.015
REACH = 0.03
# the outputs are timed over other edges than the ring, so their frequency gets a little more room
OUTPUT_MARGIN = 0.005
WINDOW = (0.8, 1.2)
BAND_STEP = 1.10
KVCO_PER_F = 0.5
SWING = 0.45
SETTLE = 5e-9
CYCLES = 4
STEP = 20e-12
TRIES = 5

# band and vctrl for 800 MHz, and the tuning gain there over frequency
# Fitted to the 133 tries of the 48 phases samples of the CI run of e57a8a4 (schematic), each try
# divided by its sample's own offset from the corner's mean. Their first runs from here averaged
# 798.4, 798.2 and 799.5 MHz at tt, ss and ff. ff starts in band 3 because its operating point
# stepped, for up to 210 s, in 33 of 42 runs in band 4 and in none of 5 in bands 2 and 3.
START = {"tt": (4, 0.917), "ss": (5, 0.928), "ff": (3, 1.0)}
GAIN = {"tt": 0.39, "ss": 0.26, "ff": 0.5}


def held_state(vdd, band):
    """.ic and .nodeset lines of a ring deck's start, and the nodes that must be held.

    The start is the oscillator deck's (ketzo.oscillator.held_state): the ring at one switched
    state, every converter with its outputs and tap loads at the levels that state gives, the band
    decoder at the band's code, and first guesses on the reference lines and the servo's amplifier.
    """
    return oscillator.held_state(vdd, band)


# benches/ring_mismatch.sp ties band0 and band2 high and band1 low
MISMATCH_BAND = 5


def mismatch_held():
    """.ic and .nodeset lines of benches/ring_mismatch.sp, with {vdd} left for signoff to fill.

    Every held level either follows vdd or stays put, which two supplies tell apart.
    """
    low, high = 1.8, 1.9
    blocks = []
    for keyword, state in ((".ic", lambda vdd: held_state(vdd, MISMATCH_BAND)[1]),
                           (".nodeset", lambda vdd: held.bias_guess(vdd) | oscillator.servo_guess(vdd))):
        first, second = state(low), state(high)
        items = []
        for node, volts in first.items():
            if abs(second[node] - volts - (high - low)) < 1e-9:
                below = round(low - volts, 4)
                items.append(f"v({node})={{vdd-{below:g}}}" if below else f"v({node})={{vdd}}")
            elif abs(second[node] - volts) < 1e-9:
                items.append(f"v({node})={volts:g}")
            else:
                raise ValueError(f"{node} neither follows vdd nor stays put")
        blocks += [f"{keyword} " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]
    return "\n".join(blocks)


def point_settings(wave, band, vctrl, vdd, temp, cycles=CYCLES):
    settings = {
        "header": spice.header(), "netlist": spice.netlist(), "vdd": vdd, "low": round(vdd - SWING, 4),
        "temp": temp, "vctrl": f"{vctrl:.4f}", "wave": wave, "stop": f"{SETTLE + cycles / TARGET:.4g}",
        "step": f"{STEP:.3g}", "held": held_state(vdd, band)[0],
    }
    for bit in range(3):
        settings[f"band{bit}"] = vdd if band >> bit & 1 else 0
    return settings


def checked_deck(template, settings, name):
    """A ring deck template filled in, refused unless its start is held."""
    text = string.Template((ROOT / "benches" / template).read_text()).substitute(settings)
    held.require(text, held_state(float(settings["vdd"]), oscillator.band_of(settings))[1], name)
    return text


def run_point(template, folder, name, band, vctrl, vdd, temp, extra=None, cycles=CYCLES):
    """One transient of a ring deck template at a band and control voltage, read back."""
    wave = folder / f"{name}.txt"
    settings = point_settings(wave, band, vctrl, vdd, temp, cycles)
    settings.update(extra or {})
    if wave.exists():
        wave.unlink()
    log = spice.run(checked_deck(template, settings, name), folder, name)
    return measure.read_wrdata(wave), log


def ring_frequency(data, name):
    time = data["time"]
    crossings = phases.rising_edges(time, phases.ring_phases(data), 0.0, SETTLE)[0]
    if crossings.size < 3:
        raise measure.MeasureError(f"{name}: the ring made {crossings.size} cycles after {SETTLE:g} s")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def next_point(band, vctrl, frequency, slope, ratio):
    """Band and control voltage for the target, from a slope in Hz/V and a frequency ratio a band."""
    wanted = vctrl + (TARGET - frequency) / slope
    if WINDOW[0] <= wanted <= WINDOW[1]:
        return band, wanted
    steps = round(math.log(TARGET / frequency) / math.log(ratio))
    if steps == 0:
        steps = 1 if wanted > WINDOW[1] else -1
    new_band = min(7, max(0, band + steps))
    moved = frequency * ratio ** (new_band - band)
    wanted = vctrl + (TARGET - moved) / (slope * moved / frequency)
    return new_band, min(WINDOW[1], max(WINDOW[0], wanted))


def band_ratio(history, slope_per_f):
    """Frequency ratio a band from the two latest points in different bands, else BAND_STEP."""
    for index in range(len(history) - 1, 0, -1):
        band, vctrl, frequency = history[index]
        for old_band, old_vctrl, old_frequency in reversed(history[:index]):
            if old_band != band:
                # refer both points to one control voltage before comparing them
                corrected = old_frequency * (1 + slope_per_f * (vctrl - old_vctrl))
                ratio = (frequency / corrected) ** (1 / (band - old_band))
                if 1.02 < ratio < 1.5:
                    return ratio
                return BAND_STEP
    return BAND_STEP


def search(run, start, gain=KVCO_PER_F, landing=LANDING):
    """Step band and vctrl from start until run(name, band, vctrl) gives a frequency within landing.

    gain is the tuning gain over frequency (per V) until two runs in one band measure it.
    At most TRIES runs. Returns the band, the control voltage and the name of the run that landed.
    """
    band, vctrl = start
    history = []
    for attempt in range(TRIES):
        name = f"try{attempt}"
        frequency = run(name, band, vctrl)
        if not math.isfinite(frequency) or frequency <= 0:
            raise measure.MeasureError(f"{name}: the ring frequency {frequency} is not a positive number")
        print(f"{name}: band {band}, vctrl {vctrl:.4f} V, {frequency / 1e6:.1f} MHz", flush=True)
        if abs(frequency / TARGET - 1) <= landing:
            return band, vctrl, name

        # use the measured gain once two points of one band are known
        slope = gain * frequency
        for old_band, old_vctrl, old_frequency in history:
            if old_band == band and abs(old_vctrl - vctrl) > 0.01 and old_frequency != frequency:
                slope = (frequency - old_frequency) / (vctrl - old_vctrl)
        history.append((band, vctrl, frequency))
        band, vctrl = next_point(band, vctrl, frequency, slope, band_ratio(history, slope / frequency))
        if any(old_band == band and abs(old_vctrl - vctrl) < 1e-4 for old_band, old_vctrl, _ in history):
            raise measure.MeasureError(f"no band and vctrl within {landing:.1%} of 800 MHz")
    raise measure.MeasureError(f"not within {landing:.1%} of 800 MHz after {TRIES} runs")


def land(template, folder, vdd, temp, corner, extra=None, landing=LANDING, offset=0.0):
    """Search with whole runs from the corner's START, raised by offset of its frequency.

    extra(band) gives further settings of a run in that band. Returns band, vctrl and the run that landed.
    """
    def run(name, band, vctrl):
        data, _ = run_point(template, folder, name, band, vctrl, vdd, temp, extra(band) if extra else None)
        return ring_frequency(data, name)

    band, vctrl = START.get(corner, (3, 1.0))
    gain = GAIN.get(corner, KVCO_PER_F)
    return search(run, (band, vctrl + offset / gain), gain, landing)


def main():
    folder = spice.run_folder("phases")
    vdd = spice.vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = spice.corner()
    print(f"phases bench at corner {corner or '?'}, vdd {vdd} V, {temp} C, seed "
          f"{os.environ.get('SIGNOFF_SEED', 'none')}", flush=True)

    # time the outputs in the first run within REACH of 800 MHz
    band, vctrl, name = land("phases.sp", folder, vdd, temp, corner, landing=REACH)
    wave = folder / f"{name}.txt"
    time, outputs = phases.read_phases(wave)
    result = phases.figures(time, outputs, phases.ring_phases(measure.read_wrdata(wave)), vdd, SETTLE)
    if abs(result["frequency_mhz"] * 1e6 / TARGET - 1) > REACH + OUTPUT_MARGIN:
        raise measure.MeasureError(f"{name} ran at {result['frequency_mhz']:.1f} MHz at its outputs")
    print("spacing errors (ps): " + " ".join(f"{value:+.2f}" for value in result["errors_ps"]), flush=True)
    print("duty cycles (%): " + " ".join(f"{value:.2f}" for value in result["duties_pct"]), flush=True)

    # report figures
    print(f"spacing_err_ps = {result['spacing_err_ps']:.3f}")
    print(f"worst_pair = {result['worst_pair']}")
    print(f"ring_spacing_err_ps = {result['ring_spacing_err_ps']:.3f}")
    print(f"duty_spread_pct = {result['duty_spread_pct']:.3f}")
    print(f"duty_min_pct = {result['duty_min_pct']:.3f}")
    print(f"duty_max_pct = {result['duty_max_pct']:.3f}")
    print(f"frequency_mhz = {result['frequency_mhz']:.2f}")
    print(f"converter_delay_ps = {result['converter_delay_ps']:.2f}")
    print(f"converter_delay_sigma_ps = {result['converter_delay_sigma_ps']:.3f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    return 0


if __name__ == "__main__":
    command("phases bench", main)
