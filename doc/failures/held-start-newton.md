# Newton's method from a held start

The runner used to retry a deck whose operating point fell back to ngspice's transient one, first with gmin stepping, then without the `.nodeset`, then without KLU (doc/failures/ff-operating-point-fallback.md). Each retry cost minutes, and the fallback still happened in the loop deck, at the crossings and in two phases samples at ff. The decks now start from a held ring instead (ketzo/held.py), and the runner runs each deck once and counts what its operating point needed.

Holding the ten ring nodes and every converter's latch pairs was not enough for plain Newton. Copies of the oscillator deck (vco.sp for band 0, 3 and 7 at 0.8 and 1.2 V, schematic, ngspice run by hand in build/dev/probe and build/dev/probe2) were cut down one part at a time:

| Deck | tt | ss | ff |
|---|---|---|---|
| bias_ref alone, no guesses | stepped | | stepped |
| bias_ref with guesses on its core lines | | | direct |
| bias_ref, ring_bias and the held ring, with guesses on the reference lines and vpl | | | direct |
| one converter alone, inputs from sources at one swing | stepped | direct | stepped |
| the same converter without its 15 trim-cell sinks | | | direct |
| whole deck, ring and latch pairs held | gmin, 12 s | | gmin, 15 to 33 s |
| whole deck, ring, each converter's first stage, latches, outputs and tap-load inverters held | direct | direct at 4 of 6 points | gmin, 15 to 50 s |
| whole deck, every node given a guess from a solved operating point | | | direct |

No node lacks a DC path. A script walked every node of every cell and found each one on a channel or a resistor. The blockers are two things. The constant-gm reference, ring_bias and the replica servo each have a second solution with no current, which all-zero guesses find. And Newton's method finds no way from all-zero guesses through ten high-gain converter paths and their inverters. At ff and -40 C even the held converters leave it short, and gmin stepping is needed. Source stepping is slower than gmin stepping from a held start, because the held nodes stay at their full values while the sources ramp from zero.

The decks therefore hold the ring, each converter from its first stage to its tap loads, and the divider's and PFD's state by `.ic` without `uic`. The reference lines with an off state get `.nodeset` guesses. Gmin stepping is allowed again. Every bench prints op_fallbacks (held at 0 by a project row of each bench) and op_stepped, with the seconds that stepped operating points took up to the end of their stepping.
