# The top of the range at ss left no room for extraction

With the split tail, band 7 at vctrl = 1.2 V reached 878.1 MHz at ss on the schematic (run of `.ci/run` on a clean clone of 21d3c2a), 10% above 800 MHz, against the 20% that the plan keeps for an extracted ring (R8, E7). The bottom had room: band 0 at 0.8 V was 454.1 MHz at ff, against the 540 MHz (10% below 600) that the plan keeps there.

## Cause

At ss and 125 C band 7 at 1.2 V sits at the top of every headroom stack of the bias. The operating point of that deck gives vbn at 1.325 V with vdd at 1.71 V, the mirror output at 1.549 V and the band mirror's devices with 0.16 V across them, so the fine path is compressed, and the band's fine ratio is 1.105 against 1.164 in band 0. More mirror current would raise vbn further. The ring itself also runs sub-linearly there: with more tail current its swing grows towards the replica's, and frequency rose as about the 0.6 power of the tail current in band 7 at ss, against about 0.8 in band 0 at ss and 0.9 in band 0 at ff.

## Attempts

Every figure below is a scratch run of the vco bench's own decks (band 7 at 1.2 V at ss, band 0 at 0.8 V at ff, and the servo decks) on copies of the circuits, with the frequency read from the zero crossings of o0p - o0n over the last five cycles (schematic). The servo pole is ketzo.oscillator.servo_pole on the bench's flat and step runs. The ringing is the peak-to-peak of the replica output repn from 30 to 40 ns in band 0 at tt with vctrl at 1.0 V.

| Circuit | Band 7, 1.2 V, ss (MHz) | Band 0, 0.8 V, ff (MHz) | Servo pole, ss (MHz) | repn ringing, tt (mV) |
|---|---|---|---|---|
| 21d3c2a | 879.1 | 454.2 | 61.2 (band 0) | 6.1 |
| tails x 1.13 | 945.7 | | | |
| tails x 1.2 | 979.2 | 537.3 | | |
| tails x 1.25 | 1001.9 | 556.9 | | |
| tails x 1.24, band mirror base 235 um, amplifier 12.3 um | 987.6 | 534.9 | 71.8 (band 0) | |
| tails x 1.24, base 235 um, amplifier 9.9 um | 989.4 | 534.8 | 65.0 (band 0) | |
| tails x 1.24, base 230 um, amplifier 9.9 um | 985.2 | 525.6 | | 3.1 |
| tails x 1.25, base 228 um, amplifier 9.9 um | 986.4 (bench) | | 61.1 (band 0), 59.0 (band 7) | |
| tails x 1.25, base 228 um, amplifier 11.1 um | | | 61.9 (band 7) | 3.9 |
| tails x 1.25, base 228 um, amplifier 12.4 um (kept) | | | 62.2 (band 7) | 5.7 |

"tails x k" widens both tails of the five stages and of the replica by k at the same L, so the current grows by k with every bias line where it was. A uniform current step lifts band 0 at ff faster than band 7 at ss, so x 1.25 alone put band 0 at ff above 540 MHz. Lowering the band mirror's base (the current of band 0, which every band carries) from 245 to 228 um in the fine mirror, and from 122.5 to 114 um in the static one, takes the bottom back and widens the lower band steps slightly. With the tails wider the servo amplifier, whose bias copies vbs, carried a smaller share of the replica's current, and the servo pole in band 7 at ss fell to 59.0 MHz (vco bench at ss), so the amplifier's bias device went from 9.9 to 12.4 um, the same share as before. Its ringing in band 0 at tt stayed below that of 21d3c2a.

## Fix

Both ring tails are 1.25 times their earlier sizes (static 57.5 um, fine 8 um), the band mirror's base is 228 um (static copy 114 um), and the servo amplifier's bias device is 12.4 um. The vco bench at ss then gave band 7 at 1.2 V at 986.4 MHz with the amplifier at 9.9 um (`signoff sim signoff/ketzo.toml vco --corner ss -j 1`, schematic). The figures of the kept circuit at every corner are in the README's results table with their run.

The same change moved the lock point at ss from band 6 at 1.126 V to band 5 at 0.960 V. There the ring drifts -7.75% at fixed codes from 125 to -40 C, against -5.33% at the old lock point, and the model, which scaled every point of the table by the lock point's drift, lost the temperature ramp at ss (vctrl 1.297 V). The scratch runs showed that the drift depends on vctrl several times more than on the band, so the model now takes a drift table by band and point (doc/failures/model-drift-one-figure.md).

## What the range cost

The temperature_ramp row, met at ss before, is lost at ss on this ring: calibrated at -40 C the band search keeps band 6, and as the die warms to 125 C that band's bottom rises above 800 MHz (821.9 MHz at 0.8 V), so vctrl would have to fall to 0.726 V (model bench at ss with the drift table, doc/failures/model-drift-one-figure.md). The earlier ring held only because 800 MHz sat at the bottom of band 7 at 125 C, which a band 7 reaching 960 MHz at 1.2 V cannot keep. Three changes were tried on top of the kept ring at ss, each a scratch run of band 5 at 125 C with every code fixed (schematic), to see whether the bottom of a band at 125 C moves down by the 2.7% that band 6 needs:

| Circuit | Band 5 at 0.8 / 0.96 / 1.2 V, 125 C (MHz) | Bottom against the kept ring |
|---|---|---|
| kept ring | 758.0 / 800.4 / 850.1 | |
| Rdeg at 1.0 kOhm (res_high_po l = 2.0 um) | 754.3 / 800.5 / 854.1 | -0.5% |
| fine tails 10 / 1 and static tails 53 / 2 (more of the tail on the tuned part) | 760.1 / 812.4 / 873.5 | +0.3%, and the servo pole in band 7 at ss fell to 59.8 MHz |
| the V-to-I's I0 sinks at l = 1 um | 795.2 / 834.5 / 877.7 | +4.9%, the sinks' current rose with the shorter L |

None moves the bottom of a band by the 2.7% needed: below vmid the V-to-I's sinks sit 0.2 V above vss at 0.8 V and its pair's 2 / gm stays in series with Rdeg, so the tuning below vmid at 125 C stays near 5%, while the ring drifts 10 to 13% at 0.8 V over the range. None was kept. The row stays pending with its figure: it needs a drift at fixed codes of a few per cent at every vctrl, which a swing and tail current set by a voltage over a resistor rather than by the constant-gm reference would give, or the logic re-banding when vctrl nears a window end.
