# Calibration room short above vmid at ff and 125 C

On the new bias (the swing at 3/8 of vdd and the reference current from half of vdd over res_high_po) the cal_room row failed at every corner, always in band 7 at 125 C, where the tail current is largest and band 7's tuning compresses most. At ff vmid is 1.045 V (5/9 of 1.89 V), so only 0.155 V lies between vmid and the window's top end, and the shift that fast's fall leaves is 0.85% there against 0.06 to 0.18% at tt. The temperature ramp held at tt, ss and ff in every run below.

## Attempts

Every figure is from the model bench at one corner (`KETZO_WORKERS=2 signoff sim signoff/ketzo.toml model --corner C -j 1`, model on schematic measurements), each in a checkout of its own. The room is the tuning from vmid to the nearer window end, less half the band step, one count in 64 and the fast-fall shift.

| Attempt | Circuit | tt | ss | ff | Jitter tt / ss / ff (ps) |
|---|---|---|---|---|---|
| 1 | the new bias as merged, Rdeg 1.2 kOhm (15dc13d) | -1.15 (band 7 above vmid, 125 C) | -0.79 (band 7 below vmid, 125 C) | -2.98 (band 7 above vmid, 125 C) | 10.61 / 11.27 / 10.85 |
| 2 | Rdeg 0.6 kOhm, pump unchanged (dc82797) | +0.24 (band 7 above, 125 C) | +0.99 (band 7 below, 125 C) | -2.00 (band 7 above, 125 C) | 8.94 / 9.54 / 9.08 |
| 3 | 2 with band 7's segment at 1.131 times band 6 in place of 1.168 (86bf921) | not run | not run | -1.17 (band 6 above, 125 C) | not run / not run / 9.08 |

In attempt 2 at ff band 7 tunes 4.83% from vmid to 1.2 V at 125 C, against 7.20% at -40 C. Half its step to band 6 (4.42%), one count (1.56%) and the shift (0.85%) need 6.83%. The wider tuning of attempt 2 also lowered the jitter at every corner, because the loop is wider for the same pump, and it kept the servo pole at ss at 65.1 MHz (vco bench), against 72.8 MHz at 1.2 kOhm. In attempt 3 band 6 sets the figure at ff: it tunes 4.67% above vmid at 125 C, against half a step to band 7 of 3.42%. The bench prints only the least room at each temperature, so band 7's own room in that run is not known. Band 7 at 1.2 V still reaches 970.9 MHz at ss (vco bench on 86bf921).

## What is left

The circuit of attempt 3 is kept, and the row stays pending at ff with its figure. The room at ff is short by the top of the window, not by the step. It could come from a vmid that sits nearer the window's centre at the high supply, from a V-to-I that compresses less at 125 C, or from a smaller fast-fall shift at ff. None was tried.
