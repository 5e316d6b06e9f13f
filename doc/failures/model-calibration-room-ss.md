# Calibration room short below vmid at ss

The cal_room row failed at ss with -1.27% in the model bench run build/wc/model_ss (`signoff sim signoff/ketzo.toml model --corner ss`, commit 557a93d, model on schematic measurements). The least room is band 7 below vmid at -40 C, and bands 4 to 7 are short below vmid at both ends of the range (-0.07% to -1.27%).

vmid is now 5/9 of vdd, 0.945 V at ss (1.71 V), so only 0.145 V lies between vmid and the window's bottom end. Over it band 7 tunes 4.47% of its frequency at vmid, because the fine ratio at ss is only about 1.10 over 0.4 V in the top bands. Half the step to band 6 (4.08%), one count in 64 (1.56%) and the shift after fast falls (0.10%) need 5.74%, so a target that calibrates to the low side of band 7 can lock below 0.8 V. The ramp still held in the same run (vctrl 0.819 to 1.008 V), because the 800 MHz target does not land at the worst point of band 7.

Nothing in the design has changed yet. The room can come from a vmid nearer the window's centre at the low supply, a wider fine range in the top bands, or smaller band steps.

## Rdeg at 0.8 kOhm with the pump at 3/4

Rdeg was cut from 1.2 to about 0.8 kOhm (res_high_po w = 0.69 um, l = 1.6 um rather than 2.4 um), so that the V-to-I swings more of its I0 below vmid. The pump's current sources were cut to 3/4 of the reference legs (xmn and xsn w = 3 um, xmp w = 12 um, xsp w = 6 um) to hold the loop gain, as R1 / Rdeg suggests. The figures below are from the model bench at ss (`KETZO_WORKERS=2 signoff sim signoff/ketzo.toml model --corner ss -j 1 --out build/wdd/model_ss_1`, model on schematic measurements) against build/wc/model_ss.

| Figure | Rdeg 1.2 kOhm | Rdeg 0.8 kOhm |
|---|---|---|
| Band 7 at 0.8 / 1.0 / 1.2 V (MHz) | 794.7 / 844.0 / 878.1 | 786.4 / 846.1 / 884.5 |
| Band 6 at 0.8 / 1.0 / 1.2 V (MHz) | 727.0 / 777.8 / 813.1 | 719.1 / 778.6 / 820.5 |
| Band 7 tuning below vmid at -40 C | 4.47% | 5.44% |
| cal_room_pct (band 7 below vmid, -40 C) | -1.27 | -0.32 |
| Kvco at lock, band 6 (MHz/V) | 176.2 | 213.2 |
| Pump UP / DN at 1 V (uA) | 20.34 / 20.84 | 15.34 / 14.92 |
| Servo pole, band 6 (MHz) | 68.6 | 65.9 |
| pm_min_deg | 62.2 | 57.9 |
| jitter_rms_ps (control, ring) | 11.96 (10.06, 6.30) | 12.95 (10.93, 6.71) |

The room rose by 0.95 points but stayed below 0, and the jitter row (at most 12 ps) failed. Kvco rose by only 1.21 times, not the 1.5 that R1 / Rdeg gives, because the ring's frequency grows more slowly than the tail current and the pair's 2/gm stays in series with Rdeg. With the pump at 3/4 the loop gain fell to 0.89 of its former value. The margin fell with it, and every jitter group rose by about 8%, the ring and the replica as much as the V-to-I, so the narrower loop rather than the V-to-I's own noise made most of the jitter step. The servo pole in band 6 fell by 2.7 MHz, in line with the earlier finding at 1 kOhm. The vco bench was not run on this circuit.

## Rdeg at 0.6 kOhm with the pump at 3/4

Rdeg was cut further, to about 0.6 kOhm (l = 1.2 um), with the pump left at 3/4 of the reference legs. From the first attempt's gain step this was expected to bring Kvco up by about 1.35 times and so to hold the loop gain. The figures are from the model bench at ss (`KETZO_WORKERS=2 signoff sim signoff/ketzo.toml model --corner ss -j 1 --out build/wdd/model_ss_2`, model on schematic measurements).

| Figure | Rdeg 1.2 kOhm | Rdeg 0.6 kOhm |
|---|---|---|
| Band 0 at 0.8 / 1.0 / 1.2 V (MHz) | | 445.6 / 499.5 / 544.4 |
| Band 6 at 0.8 / 1.0 / 1.2 V (MHz) | 727.0 / 777.8 / 813.1 | 713.5 / 780.1 / 825.1 |
| Band 7 at 0.8 / 1.0 / 1.2 V (MHz) | 794.7 / 844.0 / 878.1 | 780.6 / 847.5 / 888.3 |
| Band 7 tuning below vmid at -40 C | 4.47% | 6.12% |
| cal_room_pct (band 7 below vmid, -40 C) | -1.27 | 0.35 |
| Kvco at lock, band 6 (MHz/V) | 176.2 | 237.4 |
| Loop gain, Kvco x Icp, against 1.2 kOhm | 1 | 0.99 |
| Servo pole, band 6 (MHz) | 68.6 | 61.5 |
| pm_min_deg | 62.2 | 57.9 |
| jitter_rms_ps (control, ring, filter) | 11.96 (10.06, 6.30, 1.09) | 12.13 (10.13, 6.42, 1.47) |
| settle_model_error_pct | 2.97 | 3.44 |
| op_fallbacks | 0 | 0 |

The room is met, with 0.35 points to spare, and the fine ratio of band 7 is 1.138. The jitter row (at most 12 ps) failed by 0.13 ps, so the circuit was not kept. The loop gain held, yet the margin fell by 4.3 degrees and the jitter rose, because the servo pole fell from 68.6 to 61.5 MHz in band 6. The V-to-I's own group hardly moved (vtoi 4.34 ps against 4.27 ps). A lower Rdeg therefore buys room at the cost of the servo pole, which both the margin and the servo_lag row need, and jitter at ss had only 0.04 ps of slack before.

The vco bench at ss on the same circuit (`KETZO_WORKERS=2 signoff sim signoff/ketzo.toml vco --corner ss -j 1 --out build/wdd/vco_ss_2`, schematic) confirms the loss of servo pole. servo_lag missed with 58.0 MHz against its 60 MHz (61.2 MHz at 1.2 kOhm in build/wd/vco_ss), and bands 0, 1, 2 and 7 fell below 60 MHz (58.0, 58.4, 59.2 and 59.4 MHz). Coverage (445.6 to 888.3 MHz), band_overlap (41.3%, from 22.0%) and op_fallbacks (0) were met, and fine_ratio_min rose from 1.105 to 1.138.

Both circuits were put back to Rdeg at 1.2 kOhm and the pump at full current. A lower Rdeg can give the room only together with a faster path from vctrl to the tails (vtop, the band mirror and vbn), so that the servo pole and the jitter hold.
