# Servo amplifier on the swing at 3/8 of vdd

With vdd - vlow set to 3/8 of vdd, vlow sits about 0.2 V higher at ss (1.069 V at 1.71 V, 125 C) than on the old swing. The level shifters and the PMOS pair follow it, and the amplifier's tail (xamptail, 16 / 0.5) had 0.31 V across it against 0.46 V of saturation voltage in band 7 at vctrl = 1.0 V. The bias device on vbs (xampbiasn) had 0.37 V against 0.43 V. The servo pole still met the project's 60 MHz on commit 90384cc (vco bench, schematic):

| Corner | servo_pole_min_mhz | band 0 | band 7 | Run |
|---|---|---|---|---|
| tt | 83.7 | 83.7 | 84.0 | `signoff sim signoff/ketzo.toml vco --corner tt --out /work/runs/servo/tt0` |
| ss | 66.8 | 101.2 | 66.8 | `signoff sim signoff/ketzo.toml vco --corner ss --out /work/runs/servo/ss0` |
| ff | 88.5 | 92.1 | 88.5 | `signoff sim signoff/ketzo.toml vco --corner ff --out /work/runs/servo/ff0` |

The same commit rang in band 0. A 40 ns copy of the bench's deck at vctrl = 1.0 V (scratch, schematic) showed repn ringing near 240 MHz, 12.8, 8.6 and 6.3 mV peak to peak over 10 to 20, 20 to 30 and 30 to 40 ns at tt, and 19.4, 12.6 and 8.8 mV at ff.

## Cause of the ringing

The PMOS loads have a threshold near 1 V, so in band 0 (vpl near 0.62 V at tt) they run close to saturation with 0.675 V across them. The replica's gain from vpl to repn is then about 20, with its own pole near 100 MHz. At ss in band 7 the gain is about 7.6 and the pole near 350 MHz. The servo's loop gain crosses unity near 270 MHz in band 0 at tt, above the replica's pole, which leaves almost no phase margin.

The bench's servo pole is the area under the step's lag, so it is set by the loop's gain at low frequency over the vpl capacitance and not by its phase margin. A zero in series with the capacitor therefore damps the ringing without moving that pole.

## Attempts

Each line below is a scratch deck of bias_ref, ring_bias and ring_core with the ring held at one switched state by sources (schematic). It gives the lag of vpl behind a vctrl step less the lag of vbn (the servo's share of the pole), the phase margin from the loop broken at the replica loads' gates, and each device's margin above its saturation voltage. The ringing columns are the 40 ns deck at 30 to 40 ns.

| Attempt | Change | Servo lag, ss band 7 (ns) | Margin tt / ff band 0 (deg) | xamptail margin, ss band 7 (V) | Ringing tt / ff (mV) |
|---|---|---|---|---|---|
| Before | | 0.649 | -2 / -3 | -0.15 | 6.3 / 8.8 |
| 1 | bias diode 24 / 0.5, tail 48 / 0.5 | 0.580 | -2 / -3 | -0.01 | |
| 2 | 1 kOhm in series with the vpl capacitor | 0.649 | 19 / 20 | -0.15 | |
| 3 | 0.5 kOhm in series | 0.649 | 25 / 21 | -0.15 | |
| 4 | 0.26 kOhm in series | 0.649 | 16 / 13 | -0.15 | |
| 5 | 1 with 0.5 kOhm (2.85 / 3) | 0.580 | 25 / 20 | -0.01 | 0.0 / |
| 6 | 5 with the pair at 32 / 0.5 | 0.412 | 9 / 4 | +0.09 | |
| 7 | 5 with the mirror at 16 / 1 | 0.585 | 13 / 10 | -0.02 | |
| 8 | 5 with the pair at 24 / 0.5 | 0.470 | 15 / 12 | +0.05 | 0.0 / 0.1 |
| 9 | 8 without the series resistor | 0.470 | -10 / -11 | +0.05 | |

Attempt 6 was rejected for its margin in band 0 and attempt 7 for the mirror's pole. The held deck reads somewhat less margin than the running ring, which still decayed before the change.

## Fix

Attempt 8 is in circuits/ring_core.sp. With 0.5 kOhm in series, the vpl capacitor's zero sits near 300 MHz, where the loop gain crosses unity in band 0. The amplifier's tail and bias device keep 0.05 and 0.15 V above saturation in band 7 at ss. The level-shift sinks are still in triode there (0.17 V short), so repn sits 32 mV below vlow in band 7 at ss, as before the change. At the lock point at tt (band 4, vctrl = 0.9545 V) the replica and amplifier take 1.42 mW against 1.40 mW before, within their 1.5 mW.
