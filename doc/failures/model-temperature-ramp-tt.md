# Temperature ramp lost at tt after a hot calibration

The temperature_ramp row failed at tt in a run of `.ci/run` on a clean clone of 21d3c2a (model bench, model on schematic measurements). Calibrated at 125 C, where vmid is 0.995 V, the band search lands in band 5 at vctrl 1.040 V. As the die cools to -40 C the ring slows at fixed codes, and vctrl climbs to 1.264 V, 64 mV past the window's end at 1.2 V. Calibrated at -40 C the ramp holds (vctrl falls to 0.839 V at 125 C). It held at ss and ff in the same run.

The vco bench of that run gives the drift at fixed codes near 800 MHz at tt: -6.46% from 27 to -40 C and +0.65% from 27 to 125 C, so 7.1% from one end of the range to the other, nearly all of it below room temperature. The fine range at tt is 1.158 over the 0.4 V window, about 15.8% of frequency, and the band search leaves the lock point anywhere within half a band step (4.8%) and one count (1.6%) of vmid. A loop that must ride 7.1% in either direction from a lock point that may sit 6.4% off centre needs a fine range of about 27% over the window, which is the plan's 1.30 at tt, or a ring whose drift at fixed codes is a few per cent over the range. The logic cannot tell which way the die will move, so no choice of calibration target helps both directions.

Three circuits were tried, each by the model bench at tt alone (`KETZO_WORKERS=2 signoff sim signoff/ketzo.toml model --corner tt -j 1 --out build/att/model_tt`, in a separate checkout each, model on schematic measurements), with a lower Rdeg for a wider fine range. Rdeg is the V-to-I's res_high_po, w = 0.69 um, whose length sets its value (2.4 um for 1.2 kOhm). The pump at 3/4 means its current sources xmn and xsn at w = 3 um and xmp and xsp at w = 12 and 6 um.

| Figure at tt | 1.2 kOhm, full pump (21d3c2a) | 0.8 kOhm, full pump | 0.6 kOhm, pump at 3/4 | 0.6 kOhm, full pump |
|---|---|---|---|---|
| Kvco at the lock point (MHz/V) | 299.5 | 356.8 | 394.2 | 394.2 |
| Pump UP / DN at 1 V (uA) | 19.20 / 19.69 | 19.20 / 19.69 | 14.51 / 14.05 | 19.20 / 19.69 |
| Servo pole, band 5 (MHz) | 92.3 | 86.5 | 83.6 | 83.6 |
| Ramp: vctrl after a 125 C calibration, at -40 C (V) | 1.264 | 1.224 | 1.203 | 1.203 |
| temp_ramp_held | 0 | 0 | 0 | 0 |
| cal_room_pct | -0.06 | 0.96 | 1.59 | 1.59 |
| pm_min_deg | 61.6 | 63.2 | 59.3 | 63.9 |
| jitter_rms_ps (control, ring) | 11.80 (9.97, 6.08) | 10.51 (8.73, 5.58) | 11.92 (9.99, 6.17) | 9.85 (8.07, 5.31) |
| dj_pp_ps, supply stretch row | 3487 | 4553 | 5139 | 5139 |
| Drift, 27 C to -40 C / to 125 C (%) | -6.50 / +0.69 | -6.51 / +0.68 | -6.53 / +0.68 | -6.53 / +0.68 |

No attempt held the ramp: at 0.6 kOhm vctrl still ends 3 mV past the window, because Kvco rose by only 1.32 times for a resistor cut by half, as the pair's 2/gm stays in series with Rdeg, and the drift did not move. None was kept. At tt a lower Rdeg with the pump at full current lowered the jitter estimate (9.85 ps at 0.6 kOhm) by widening the loop, but the same Rdeg took the servo pole at ss to 58.0 MHz against the project's 60 MHz in the vco bench (doc/failures/model-calibration-room-ss.md), and it raised the supply jitter. The circuits are those of 21d3c2a.

What the row needs is a drift at fixed codes of a few per cent from -40 to 125 C, or a fine range near the plan's 1.30 with a path from vctrl to the tails fast enough to hold the servo pole. The drift sits below room temperature. From 27 to -40 C at tt the tail current at vmid falls from 485 to 348 uA (window deck) and the swing reference from 0.66 V (vdd less vlow) to 0.47 V (bias bench), both by about 28%, so their ratio holds, yet the ring's frequency falls 6.5%: below room temperature the ring does not follow that ratio. Its cause was not probed.


## Fix

The bias now sets the swing as 3/8 of vdd and the tail currents as vdd / 2 over res_high_po, with 0.42 of the current from the constant-gm core to cancel the resistor's drift (doc/bias.md), and Rdeg is 0.6 kOhm. The drift at fixed codes near 800 MHz is 196.6, -255.0 and 328.9 ppm/K at tt, ss and ff, against 1156.9 ppm/K at tt before, and the temperature ramp holds at tt, ss and ff in the run of .ci/run on a clean clone of 3dbf861 (model bench, model on schematic measurements).
