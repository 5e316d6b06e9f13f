# The replica servo rang, and a true replica shrank the ring's swing

With the first full-scale replica in ring_core, the oscillator bench at tt gave 782.6 MHz in band 0 at vctrl = 1.0 V, where the ring with the eighth-scale replica had given 614 MHz, and the ring swung about 0.29 V a side against the 0.45 V that the replica sets. The replica's output repn swung from 0.84 to 1.63 V at about 500 MHz, so the servo was ringing.

## What the scratch runs showed

Each run below is a copy of the bench's servo deck for band 0 at vctrl = 1.0 V at tt, 30 ns long, with the ring nodes, vpl and repn written out (schematic, scratch folders on this machine, not kept). The old ring is the tree of commit 411e907.

| Ring | vpl capacitor | Replica | repn (V) | vpl (V) | Ring low level (V) |
|---|---|---|---|---|---|
| old | 10 fF | eighth scale | 1.20 to 1.49, ringing | 0.550 to 0.596 | 1.21 to 1.43, beating |
| old | 200 fF | eighth scale | 1.345 to 1.355 | 0.575 | 1.32 |
| old | 200 fF | full scale | 1.349 | 0.532 | 1.51 |
| split tail | 10 fF | full scale | 1.23 to 1.46, ringing | 0.545 to 0.576 | 1.51 |
| split tail | 200 fF | full scale | 1.349 | 0.562 | 1.52 |

The servo rang in the old ring too. Its only capacitance on vpl was the load gates and 10 fF of wire, so it had no dominant pole, and the ring's swing beat with the ringing. Nothing read the replica node before, so this was not seen, and the servo poles of the earlier README were read on a ringing servo.

The eighth-scale replica held vpl about 44 mV above where a full-scale replica puts it, because its narrow devices carry a different current a micron (doc/failures/ring-replica-servo-noise.md gives the same offset from an operating point). The weaker loads made the old ring's swing larger than its 0.45 V target. With a true replica the load resistance is the swing over the tail current, and the RF-CF ring then switches before each node reaches the replica's level. It swings about half of the replica's swing, at a higher frequency for the same current.

200 fF settled the servo in band 0 but not in bands 3 and 5 at tt, where repn still rang with up to 0.38 V. The lower bands ring most, because the replica node's resistance rises as the tail current falls.

## Attempts on the servo

Each line is a scratch run of the servo step (ketzo.benches.vco.servo) or of a 40 ns deck that reads repn's ringing, on copies of the circuits (schematic).

| vpl | Amplifier bias | Servo pole, band 0 at ss (MHz) | repn ringing, band 0 at tt, 30 to 40 ns |
|---|---|---|---|
| 0.2 pF | 1 | | growing, 0.39 V in band 3 |
| 0.2 pF and 5 kOhm in series | 1 | | rang again, and its higher pole fits were read on the ringing |
| 0.4 pF | 1 | | growing, 0.42 V |
| 0.8 pF | 1 | 53.0 | decaying, 15 mV |
| 0.8 pF | 1.25 | 57.6 | steady, 26 mV |
| 0.8 pF | 1.5 | 74.1 | growing, 46 mV |
| 0.8 pF | 2 | 78.5 | |
| 1 pF | 1.5 | 59.4 | decaying, 12 mV |

## Fix

vpl carries about 1 pF of MIM and the amplifier's bias device is 1.5 times its earlier width, the last line of the table. The servo pole in band 0 at ss still misses the project's 60 MHz, so the servo_lag row is pending. The swing reference went to about 14.5 kOhm (0.68 V at tt), so that the ring still swings about 0.24 V a side in band 0 at ff, where the converters and the bench's start check need it. The level shifters went to 12 / 1, which lowers their gate voltage and keeps the sinks' headroom at ss with the larger swing. The ring tails went to 0.7 of their first split sizes, so that band 0 at 0.8 V sits below 500 MHz again, and the fine band mirror went to half its width, which took the servo pole in band 7 at ss from 55 to 79 MHz.
