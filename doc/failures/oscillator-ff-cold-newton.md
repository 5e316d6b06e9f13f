# Oscillator decks at ff and -40 C fell to gmin and source stepping

With the new reference (vdd / 2 forced across rset by an amplifier) and the swing divider, every oscillator deck at ff needed gmin stepping, and many fell through to source stepping. The vco bench at ff took 3441 s of ngspice CPU on dc82797 and the model bench 3789 s, against 13 and 16 minutes before (`signoff sim signoff/ketzo.toml vco --corner ff`, schematic). Resizing the reference amplifier for headroom (doc/failures/bias-reference-amplifier-headroom.md) brought the vco bench to 2177 s, but each band deck still spent about 45 s in its operating point.

## Cause

Scratch copies of the vco bench's band 3 deck at ff (1.0 V) on the circuits of a7b189e, run on the schematic with the benches' ngspice settings and stopped after 2 ps, isolated the operating point. Plain Newton failed at 100 and at 1000 iterations, and dynamic gmin stepping took about 1000 iterations (46 s, 40 s of it in device loads). ring_bias with an ideal reference current and no ring or converters failed the same way at -40 and -20 C and at tt at -40 C, and converged in about 140 iterations at 27 C. Guesses taken from the converged solution, removed in halves until plain Newton failed again, left two nodes that matter:

| Node | Value | What it is |
|---|---|---|
| xringbias.swingon | 1 to 2 mV | the swing divider's foot, above its en switch (about 100 Ohm) |
| xbias.amps | 0.226, 0.234 and 0.232 V at tt, ss and ff | the reference amplifier's source node |

Both sit close to a rail or a device's edge of conduction at a low current, where the switch's source and drain trade places between iterations.

## Fix

held.bias_guess gives both nodes a first guess (amps at 0.23 V, swingon at 1.5 mV). The guesses speed the decks and leave the circuit as it is; the vco bench's 1.84 V deck at ff still falls to source stepping in the CI run of 3dbf861 (4.6 minutes of CPU), and the guesses of vlow and repn still assume the old swing of 0.45 V, not 3/8 of vdd. The same band 3 deck at ff then converges by plain Newton in 186 iterations and 7.9 s, and the reduced decks at ss and ff in 194 and 185 (at tt, 149 without the guesses). A guess only speeds the deck: the startup bench still refuses every guess and brings both lines up from power-on.
