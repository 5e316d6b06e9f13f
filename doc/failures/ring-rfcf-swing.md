# A stronger RF-CF network costs the swing and the jitter

The oscillator bench at tt gives the ring 0.59% more frequency with its RF-CF network than without it, band 4 at vmid at equal tail current, against the 15% of the rfcf_gain row (1.12% at ss, -0.05% at ff). Each network was therefore sized again, with RF comparable to the 1.2 kOhm load and CF large enough to place the zero near or below the oscillation frequency. No size that gives more than about 3% could be kept.

## Cause

Each ring node is joined through one network to the node before it and through another to the node after it, which lead and lag it by 36 degrees. For the ring's own mode the two act together as one admittance of 2 (1 - cos 36°), or 0.38 times a network's, from the node to ground. Above its zero the network is then a resistor of about 2.6 RF across the load, so it raises the frequency only by lowering the swing, and below its zero it is a capacitor that slows the ring. A zero near 800 MHz (1.2 kOhm and 133 fF) made the ring 11% slower for that reason. With CF near 1 pF the frequency rose, but the swing fell much faster than the frequency rose, because the ring already switches before its nodes settle.

## Attempts

Every figure is a scratch run of the oscillator deck (`ketzo.oscillator.simulate`) on the vco bench's netlist of commit 66b1876 with the RF-CF sizes changed, on the schematic. The frequency is read from the zero crossings of o0p - o0n, and the swing is the peak-to-peak of o0p - o0n after 3 ns, which the bench's start check holds to at least 0.45 V.

| RF (W / L, um) | CF (um) | Band 4 at 1.0 V, tt (MHz) | Gain, tt | Swing, band 4, tt (V) | Swing, band 0 at 0.8 V, tt (V) | Swing, band 0 at 0.8 V, ff (V) |
|---|---|---|---|---|---|---|
| none | none | 815.3 | | 0.739 | 0.617 | 0.530 |
| 0.35 / 6, 6.93 kOhm (kept) | 6 x 6, 76 fF | 820.1 | +0.6% | 0.702 | 0.573 | 0.494 |
| 1.41 / 14, 3.50 kOhm | 22 x 22, 0.98 pF | 838.6 | +2.9% | 0.662 | 0.517 | 0.433 |
| 1.41 / 10, 2.58 kOhm | 22 x 22, 0.98 pF | 850.1 | +4.3% | 0.639 | 0.492 | 0.409 |
| 1.41 / 8, 2.12 kOhm | 22 x 22, 0.98 pF | 857.6 | +5.2% | 0.622 | 0.473 | 0.392 |
| 1.41 / 4, 1.20 kOhm | 8 x 8, 133 fF | 727.2 | -10.8% | 0.659 | | |
| 1.41 / 4, 1.20 kOhm | 22 x 22, 0.98 pF | 876.9 | +7.6% | 0.562 | 0.407 | |
| 1.41 / 3, 0.97 kOhm | 38 x 38, 2.91 pF | 904.2 | +10.9% | 0.519 | 0.352 | |
| 1.41 / 2, 0.74 kOhm | 38 x 38, 2.91 pF | 931.2 | +14.2% | 0.476 | | |
| 2.85 / 4, 0.60 kOhm | 38 x 38, 2.91 pF | 955.3 | +17.2% | 0.439 | | |

Only the kept size holds the start check at ff in band 0 at 0.8 V, where the swing reference is smallest (doc/crossings.md). The model bench at tt on copies of 66b1876 with RF at 2.12 and 3.50 kOhm and CF at 0.98 pF stopped at the same check in band 3 at 0.8 V and -40 C (0.39 and 0.42 V). Its jitter estimate, which had already run at the lock point, gave 11.92 and 11.98 ps against 10.86 ps for the kept size, because 800 MHz moves to band 3 at a lower tail current and the control path rises with it (doc/ring_oscillator.md).

## Fix

The network keeps its size (0.35 / 6 and 6 x 6), and the rfcf_gain row stays pending with its figures. A gain of 15% needs RF near 0.6 kOhm with about 3 pF, which takes the swing at band 4 at tt to 0.44 V. That would need a larger swing from the bias, or a jitter budget that the present control path does not leave.
