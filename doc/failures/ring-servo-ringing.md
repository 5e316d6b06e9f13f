# The replica servo rang, and a true replica shrank the ring's swing

With the first full-scale replica in ring_core, the oscillator bench at tt gave 782.6 MHz in band 0 at vctrl = 1.0 V, where the ring with the eighth-scale replica had given 614 MHz, and the ring swung about 0.29 V a side against the 0.45 V that the replica sets. The replica's output repn swung from 0.84 to 1.63 V at about 500 MHz, so the servo was ringing.

## What the scratch runs showed

Each run below is a copy of the bench's servo deck for band 0 at vctrl = 1.0 V at tt, 30 ns long, with the ring nodes, vpl and repn written out (schematic, build/dev/v1tt and /tmp/s1 on this machine, not kept). The old ring is the tree of commit 411e907.

| Ring | vpl capacitor | Replica | repn (V) | vpl (V) | Ring low level (V) |
|---|---|---|---|---|---|
| old | 10 fF | eighth scale | 1.20 to 1.49, ringing | 0.550 to 0.596 | 1.21 to 1.43, beating |
| old | 200 fF | eighth scale | 1.345 to 1.355 | 0.575 | 1.32 |
| old | 200 fF | full scale | 1.349 | 0.532 | 1.51 |
| split tail | 10 fF | full scale | 1.23 to 1.46, ringing | 0.545 to 0.576 | 1.51 |
| split tail | 200 fF | full scale | 1.349 | 0.562 | 1.52 |

The servo rang in the old ring too. Its only capacitance on vpl was the load gates and 10 fF of wire, so it had no dominant pole, and the ring's swing beat with the ringing. Nothing read the replica node before, so this was not seen. The amplifier pair and mirror at L = 1 (four times the area, for flicker) made it ring harder.

The eighth-scale replica held vpl about 44 mV above where a full-scale replica puts it, because its narrow devices carry a different current a micron (doc/failures/ring-replica-servo-noise.md gives the same offset from an operating point). The weaker loads made the old ring's swing larger than its 0.45 V target. With a true replica the load resistance is 0.45 V over the tail current, and the RF-CF ring then runs faster than its nodes settle. It switches before each node reaches the replica's level and swings about 0.6 of it, at a higher frequency for the same current. Raising the replica's swing alone did not help while the servo rang.

## Fix

About 200 fF of MIM on vpl makes it the servo's dominant pole, and the servo settles. A series resistor with it (2.5 and 5 kOhm) did not raise the servo pole in band 7 at ss, so it was left out. The swing reference went from 9.6 to 11.5 kOhm (0.54 V at tt), and the ring swings about 0.33 V a side at tt. The ring tails went to 0.7 of their first split sizes, so that band 0 at 0.8 V sits near 500 MHz again, and the fine band mirror went to half its width, which took the servo pole in band 7 at ss from 55 to 79 MHz (vco.servo on scratch copies of the circuits). The servo amplifier and level shifters stay at their earlier size.
