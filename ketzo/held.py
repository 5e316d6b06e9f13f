"""Held start states of the transistor decks"""

import re

from .spice import SimulationError

SWING = 0.45
STAGES = 5

# Stage 4 is the one switching: stages 0 to 3 agree with their inputs, and stage 4 has not yet
# followed o3p. A ring held here runs from the first step, from a state it passes every cycle.
RING_HIGH = (True, True, True, True, False)


def ring(vdd, prefix=""):
    """The ten ring nodes at one switched state: okp at vdd or one swing below it, okn opposite."""
    low = round(vdd - SWING, 4)
    state = {}
    for stage, high in enumerate(RING_HIGH):
        state[f"{prefix}o{stage}p"] = vdd if high else low
        state[f"{prefix}o{stage}n"] = low if high else vdd
    return state


def converter_inputs_high():
    """Whether converter k (0 to 9) sees its positive input high in the held ring."""
    return [RING_HIGH[k] if k < STAGES else not RING_HIGH[k - STAGES] for k in range(2 * STAGES)]


def converters(vdd, prefix="", instance="xconv", phase="ph{k}", tap="tap{k}",
               tap_loads=("xdivload{k}.mid", "xdutyload{k}.a")):
    """Every converter at the levels the held ring gives, from its first stage to its tap loads.

    Name patterns take {k}; an empty pattern is left out.
    """
    state = {}
    for k, high in enumerate(converter_inputs_high()):
        name = f"{prefix}{instance}{k}."
        on, off = (vdd, 0.0) if high else (0.0, vdd)
        pulled, free = round(vdd - 0.8, 4), round(vdd - 0.3, 4)
        state[name + "xn"], state[name + "xp"] = (pulled, free) if high else (free, pulled)
        state[name + "z1"], state[name + "z1b"] = on, off
        state[name + "z2"], state[name + "z2b"] = off, on
        for pattern in (phase, tap):
            if pattern:
                state[prefix + pattern.format(k=k)] = on
        for pattern in tap_loads:
            if pattern:
                state[prefix + pattern.format(k=k)] = off
    return state


def bias_guess(vdd, prefix="", reference="xbias", bias="xringbias", core="xring"):
    """First guesses for the lines of the references that also have an off state.

    bias_ref's core, ring_bias's lines and the replica servo's output each have a second
    solution with no current, which an operating point from all-zero guesses can find. vbs
    follows the bias of 5bc2fa9: it sits at 0.85 to 1.01 V there, and with its older guess of
    0.75 V most ss and ff decks needed gmin or source stepping
    (doc/failures/bias-guess-stepping.md). Two nodes near a rail stalled plain Newton away from
    room temperature: the reference amplifier's source node (near 0.23 V at every corner) and the
    swing divider's foot above its en switch (a few millivolts). Without their guesses every
    oscillator deck at ff and -40 C needed gmin stepping (doc/failures/oscillator-ff-cold-newton.md).
    """
    return {
        f"{prefix}{reference}.vnb": 0.8, f"{prefix}{reference}.vpb": round(vdd - 1.25, 4),
        f"{prefix}{reference}.vpbf": round(vdd - 1.25, 4), f"{prefix}{reference}.vpc": round(vdd - 1.45, 4),
        f"{prefix}{reference}.vnc": 1.05, f"{prefix}{reference}.vg": round(vdd - 1.2, 4),
        f"{prefix}{reference}.vpsum": round(vdd - 1.2, 4), f"{prefix}{reference}.vns": 0.8,
        f"{prefix}{reference}.vrset": 0.9, f"{prefix}{reference}.amps": 0.23,
        f"{prefix}iref_ring": 0.66, f"{prefix}vbn": 0.95, f"{prefix}vbs": 0.87, f"{prefix}vmid": 1.0,
        f"{prefix}vlow": round(vdd - SWING, 4),
        f"{prefix}{bias}.vtop": 0.8, f"{prefix}{bias}.vcp": round(vdd - 1.3, 4),
        f"{prefix}{bias}.swingon": 0.0015, f"{prefix}{core}.vpl": 0.55,
    }


def lines(keyword, state, per_line=6):
    """.ic or .nodeset lines for {node: volts}, a few nodes a line."""
    items = [f"v({node})={volts:.6g}" for node, volts in state.items()]
    return "\n".join(f"{keyword} " + " ".join(items[index:index + per_line])
                     for index in range(0, len(items), per_line))


def held_nodes(deck):
    """Lower-case names of the nodes that the deck's .ic lines hold."""
    found = set()
    for line in deck.splitlines():
        if line.strip().lower().startswith(".ic"):
            found.update(name.lower() for name in re.findall(r"v\(([^)]+)\)\s*=", line))
    return found


def require(deck, nodes, name):
    """Raise unless the deck's .ic lines hold every node in nodes and no transient uses uic."""
    if re.search(r"^\s*\.?tran\b.*\buic\b", deck, re.I | re.M):
        raise SimulationError(f"{name}: a held start needs .ic without uic")
    missing = sorted(set(node.lower() for node in nodes) - held_nodes(deck))
    if missing:
        more = f" and {len(missing) - 4} more" if len(missing) > 4 else ""
        raise SimulationError(f"{name}: the deck does not hold {', '.join(missing[:4])}{more}")
