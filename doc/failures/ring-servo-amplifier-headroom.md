# Replica servo amplifier out of headroom at ss

Band 7 flattened at ss, with 985.6 MHz at 1.0 V and 1009.6 MHz at 1.2 V in the model bench's fit and a fine ratio of 1.089, and its servo pole was 25.0 MHz against 62.3 MHz at tt (vco bench, CI run of 5f5ae03, schematic). The model gave a phase margin of 36.0 degrees at ss in band 7 at 1.2 V (model bench, same run).

The band mirror in ring_bias is not the cause. A DC sweep of vctrl from 0.8 to 1.2 V on bias_ref, ring_bias and ring_core, with the ring held at its balanced point, was run at ss in band 7 (scratch deck build/dev/bandtop/scratch/v_ss_b7base.sp, made by mkv.py in the same folder, ngspice, schematic). The table gives what it showed at 1.2 V.

| Device | Voltage across it (V) | Saturation voltage (V) |
|---|---|---|
| xbase (band mirror) | 0.23 | 0.12 |
| xmirrorcasc | 0.15 | 0.14 |
| xvtoictrl | 0.33 | 0.09 |
| xampbiasn (ring_core) | 0.26 | 0.53 |
| xamptail (ring_core) | 0.34 | 0.55 |
| xshiftlowsink (ring_core) | 0.20 | 0.53 |

The mirror diode current rose by 1.29 over the window, the vbn diode current by 1.28 and a ring tail by 1.24, so the tail current kept its slope. The replica output did not. With vlow at 1.138 V, repn sat 106 mV below it at 0.8 V and 248 mV below it at 1.2 V, so the swing grew from 0.68 to 0.82 V while the tail current grew by 24%. vpl stopped near 0.29 V.

In band 7 at ss every amplifier device runs at the overdrive of a ring tail, about 0.5 V, because its current is a fixed share of the tail current taken from vbn. The PMOS bias diode (W = 2) needed 1.44 V of gate drive, which left the NMOS bias device on vbn 0.26 V against 0.53 V of saturation voltage, so the amplifier's reference was 41 uA instead of about 78 uA. The tail source (W = 4) had 0.34 V against 0.55 V, because the PMOS pair's gate drive put amptail near 1.36 V, and it gave 61 uA instead of twice the reference. The W = 1 mirror could not pull vpl below 0.29 V. The loop gain of the servo collapsed. The same starved amplifier left errors of 19 to 55 mV in bands 0 and 3 at ss and 49 mV in band 7 at tt at 1.2 V, which also slowed the servo in every band.

The fix belongs in ring_core. ring_bias could give the amplifier room only through a smaller swing or less tail current in band 7, and the errors in bands 0 and 3 at ss show that the amplifier was short of room in every band. Three variants were swept on the same deck at ss in band 7, at tt in band 7 and at ff in band 0, where the amplifier has the least room at the top.

| Attempt | Change | repn - vlow at ss, band 7, 0.8 / 1.2 V (mV) | Result |
|---|---|---|---|
| Before | | -106 / -248 | |
| 1 | mirror W = 1 to 4 | -35 / -59 | the tail source was still in triode |
| 2 | bias diode W = 8, tail source W = 16, pair W = 16, mirror W = 8 | -24 / -44 | withdrawn, see below |
| 3 | as 2, with the level-shift followers at W = 8 | -17 / -30 | rejected, the tail source had 0.06 V at ff in band 0 |

Attempt 2 keeps the amplifier's tail source and mirror saturated at ss in band 7 at 1.2 V (tail source 0.45 V against 0.34 V, mirror 0.25 V against 0.20 V), and the amplifier carries 112 uA instead of 61 uA. The NMOS bias device on vbn sits at the edge of saturation there (0.51 V against 0.53 V) and gives 61 uA where a tail's share would be about 78 uA. The level-shift sinks are still in triode there, so 44 mV of error is left at 1.2 V. They take their gate from vbn and cannot be given less overdrive without a separate bias line.

At tt in band 3 at vctrl = 0.977 V, near the lock point, the supply current of bias_ref, ring_bias and ring_core rose from 4.304 to 4.327 mA, or 0.04 mW (operating point of the same scratch deck, build/dev/bandtop/scratch/v_tt_b3pwnew.sp, schematic).

The vco bench on attempt 2 (`signoff sim signoff/ketzo.toml vco --corner C -j 1 --out build/dev/bandtop/vco_C_amp`, schematic) and the model bench (`signoff sim signoff/ketzo.toml model --corner C -j 1 --out build/dev/bandtop/model_C_amp`, model), with C each of tt, ss and ff, gave the figures below. The before figures are from the CI run of 5f5ae03.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fine_ratio_min | 1.224 | 1.237 | 1.089 | 1.160 | 1.309 | 1.313 |
| servo_pole_min_mhz | 62.3 | 94.5 | 25.0 | 78.9 | 58.6 | 90.7 |
| fmin_mhz | 491.4 | 511.9 | 499.7 | 502.8 | 493.4 | 511.3 |
| fmax_mhz | 1302.1 | 1331.4 | 1009.6 | 1122.9 | 1523.3 | 1535.4 |
| overlap_min_pct | 52.1 | 52.5 | 49.6 | 41.3 | 60.6 | 60.7 |
| drift_ppm_per_k | 831.0 | 906.4 | 32.0 | 328.2 | 87.2 | 220.2 |
| pm_min_deg (model) | 65.8 | 67.0 | 36.0 | 66.8 | 63.4 | 63.8 |
| temp_ramp_held (model) | 1 | 1 | 1 | 0 | 1 | 1 |

Band 7 at ss now runs at 968.1, 1056.2 and 1122.9 MHz at 0.8, 1.0 and 1.2 V. The least margin at ss is now in band 0 at 0.8 V, and at tt and ff it is in band 7 at 1.2 V.

The drift at ss grew tenfold. Before, the swing at ss (125 C) was 3 to 43% too large over the bands and the window, which lowered the hot frequency and hid most of the drift. At ss the model's temperature ramp now calibrates at -40 C in band 5, because 800 MHz falls within 0.1% of the log midpoint of bands 4 and 5 there, and at 125 C band 5 runs at 800.2 MHz at vctrl = 0.8 V. vctrl reaches 0.7995 V, so the ramp fails by 0.5 mV. No change was made for it, because any shift of the band grid that rescues this case moves the midpoint problem to another corner or band.

The loop bench at tt on this circuit (`signoff sim signoff/ketzo.toml loop --corner tt -j 1 --out build/dev/bandtop/loop_tt_amp`, schematic and model) gave no figure. Its settling run on the fitted oscillator held (186 cycles, last 50 errors within 0.23 ps), but the operating point of the whole-transistor deck (op_b3_0p977.sp) fell back to the transient one as written and with gmin stepping, and the third variant, without the `.nodeset`, had not converged when the bench's 60 minutes ran out. Whether the wider amplifier makes that operating point harder was not tested, so the power row is not measured on this circuit. At ff, op_ff_band0_1200mv.sp (a copy of the vco bench's deck for band 0 at 1.2 V, as written) converged by source stepping in 15 s with the old amplifier and fell back with the new one. The same copy for band 7 at 0.8 V fell back with the old amplifier too, and the vco bench at ff took 1713 s of ngspice CPU time against 1782 s in the CI run of 5f5ae03.


## Withdrawn before the held start

Attempt 2 was first withdrawn. The loop bench was run on it at tt, ss and ff with KLU on the whole deck's operating point (`signoff sim signoff/ketzo.toml loop --corner C -j 1 --out build/dev/f_loop_C` in a copy of the tree, schematic and model). At ss it held lock with one transistor run (step_error_pct 10.0%, 13.40 mW). At tt and ff the settling runs held (last 50 errors spanning 0.23 and 0.02 ps), but the whole-deck operating points (op_b3_0p977.sp and op_b2_1p003.sp) were still in ngspice's transient operating point after 15 and 14 minutes of CPU time, and the runs were stopped. With the first-cut amplifier the same fallback took 29 s at ff (doc/failures/loop-operating-point-klu.md). A copy of the tt deck with every node given a .nodeset from the first-cut amplifier's operating point also failed gmin and source stepping and fell back.

## Back in the design

Attempt 2 is back in circuits/ring_core.sp, because every transistor deck now starts from a held state (ring nodes at one switched state, converter latches, and no operating point of a free ring), which removed the fallbacks that withdrew it. The vco bench on the held start (`signoff sim signoff/ketzo.toml vco --corner C -j 1 --out build/dev/vco/C`, schematic, C each of tt, ss and ff) gave the figures below, with no operating point falling back at any corner. The tt and ff columns are from commit 90a2e32, and the ss column from 2791d3d, which changes only the deck's start (build/dev/vco/ss_held). The same ss bench on 90a2e32 gave a servo pole of 78.7 MHz and fine ratio 1.160.

| Figure | tt | ss | ff |
|---|---|---|---|
| servo_pole_min_mhz (project: at least 60) | 94.1 | 78.8 | 90.9 |
| fine_ratio_min | 1.237 | 1.160 | 1.313 |
| fmin_mhz | 508.1 | 503.4 | 513.1 |
| fmax_mhz | 1330.5 | 1121.6 | 1535.3 |
| overlap_min_pct | 52.5 | 41.3 | 60.7 |
| kvdd_mhz_per_v | 88.3 | 98.4 | 74.5 |
| drift_ppm_per_k | 915.3 | 319.5 | 231.4 |

servo_lag is met at every corner. The CI run of 6606527 (schematic, and model for the margin and the ramp) measured the same amplifier in the whole design:

| Figure | tt | ss | ff |
|---|---|---|---|
| servo_pole_min_mhz (vco) | 94.0 | 78.8 | 91.0 |
| pm_min_deg (model; at least 55) | 67.0 | 66.2 | 63.8 |
| temp_ramp_held (model) | 1 | 1 | 1 |
| lock_held (loop) | 1 | 1 | 1 |
| step_error_pct (loop; at most 20) | 6.3 | 8.8 | 4.9 |
| power_mw (loop; at most 16 at tt) | 13.20 | 13.38 | 13.57 |
| op_fallbacks (vco, model, loop) | 0 | 0 | 0 |

The temperature ramp at ss, which had failed by 0.5 mV with this amplifier (vctrl 0.7995 V), held in this run, and the bench printed temp_ramp_vctrl_min 0.977 V and temp_ramp_vctrl_max 1.105 V at ss. The model bench runs of doc/loop_model.md on 993f80a had it held by only 5 mV (0.805 V at 125 C after calibration in band 5 at -40 C). The two were not reconciled here, and nothing was changed for the ramp; a band search that leaves room for the drift belongs to the logic.
