# Crossings sweep

The specification's corners (tt, ss and ff in signoff/ketzo.limits.toml) move process, supply, temperature and the passives together. The crossings sweep runs each block's shortest bench once at four corners where they pull apart, to find the blocks that rely on them moving together. The corners are defined in sweeps/crossings.toml.

| Corner | Devices | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ss_passives_low | ss | 1.71 | 125 | low |
| ff_passives_high | ff | 1.89 | -40 | high |

The benches are divider, cml2cmos, duty_det, pfdflag, pfdcp and vco from signoff/ketzo.toml. Each runs once a corner without mismatch, so the static_phase_error row, which needs mismatch samples, is not judged by this sweep.

## Running the sweep

Run the sweep from the project's root:

    make crossings JOBS=1

This runs `signoff sim sweeps/crossings.toml divider cml2cmos duty_det pfdflag pfdcp vco --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high --samples 0 -j 1 --out build/crossings`, writes what signoff prints to build/crossings.log and then writes this page with ketzo/crossings.py. Each run keeps its decks and logs in build/crossings/spec/BENCH/CORNER/, and the bench's own output is in command.log there. With `JOBS=1` one bench runs at a time, and the vco bench keeps up to three ngspice runs going side by side, so the sweep uses at most three cores.

Note that `make crossings` writes the whole page again from its generated part alone. After a new run, the sections above "Rows judged by signoff at these corners" must be brought up to date by hand.

## The recorded run

The figures on this page come from one run of `make crossings JOBS=1` on commit 6f17c1f, with the Makefile's `--samples 1` changed to `--samples 0` (signoff sim accepts 0 or at least 2). It ran on 2026-12-23 from 00:09 to 01:31 UTC on an 8-core machine that other jobs were also using, and took 81 minutes of wall time. Every figure is from the schematic with the estimated wire loads. Nothing is extracted yet.

The generated tables further down were written by ketzo/crossings.py from build/crossings.log of that run, after its parser had been corrected to read signoff's shortened vco line. The parser change does not touch the simulations, so the sweep was not run again for it.

Run times, read from the modification times of the runs' command logs, are below. The vco bench at ss_cold also printed 2386 s of ngspice CPU time.

| Bench | ss_cold (min) | ff_hot_low (min) | ss_passives_low (min) | ff_passives_high (min) |
|---|---|---|---|---|
| vco | 16.3 | 5.4 (failed) | 3.9 (failed) | 30.0 (failed) |
| pfdflag | 0.8 | 0.8 | 0.7 | 0.9 |
| divider | 0.6 | 0.7 | 0.7 | 0.7 |
| cml2cmos | 4.1 | 4.1 | 0.4 (failed) | 4.4 |
| duty_det | 0.9 | 0.9 | 0.9 | 1.1 |
| pfdcp | 0.9 | 0.7 | 0.7 | 0.8 |

## Results

The table gives every figure of this run that bears on a row of the specification, a project row or a plan budget. "no figure" marks a bench that failed at that corner. Rows marked "project" or "plan" are the project's own rows or the plan's budgets, not the specification's.

| Row | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | Bench |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.8 V (MHz) | at most 600 | 306.9 | no figure | no figure | no figure | vco |
| Highest frequency, band 7 at 1.2 V (MHz) | at least 800 | 1266.6 | no figure | no figure | no figure | vco |
| Least band overlap (%) | at least 10 | 64.9 | no figure | no figure | no figure | vco |
| Least servo pole over the bands (MHz) | project: at least 60 | 33.1 (missed) | no figure | no figure | no figure | vco |
| Least fine ratio f(1.2 V) / f(0.8 V) | plan: 1.20 | 1.389 | no figure | no figure | no figure | vco |
| Supply gain near 800 MHz (MHz/V) | none of its own | 136.9 | no figure | no figure | no figure | vco |
| Drift at fixed codes near 800 MHz (ppm/K) | none of its own | 7.4 | no figure | no figure | no figure | vco |
| phase_err wrong, fb 2 ns early to 2 ns late | project: 0 | 0 | 0 | 0 | 0 | pfdflag |
| Static phase error, one run without mismatch (ps) | at most 100 over 8 mismatch samples, not judged here | 25.4 | 28.1 | 50.3 | 27.1 | pfdcp |
| Divider count errors, N = 12, 14 and 16 at 800 and 1600 MHz | none of its own | 0 | 0 | 0 | 0 | divider |
| Converter mean trim step (%) | plan: at most 0.9 | 0.779 | 1.060 (missed) | no figure | 1.226 (missed) | cml2cmos |
| Converter trim step from code 7 to 8 (%) | plan: at most 0.9 | 0.731 | 1.039 (missed) | no figure | 1.191 (missed) | cml2cmos |
| Trim reach down (%) | plan: at least 5 | 5.75 | 7.88 | no figure | 9.07 | cml2cmos |
| Trim reach up (%) | plan: at least 5 | 5.94 | 8.03 | no figure | 9.32 | cml2cmos |
| Power of one converter with its loads (uW) | plan: 330 | 398.6 (missed) | 483.2 (missed) | no figure | 520.3 (missed) | cml2cmos |
| Duty spread of the ten outputs at the mid code, no mismatch (%) | plan: 0.5 under mismatch | 0.075 | 0.013 | no figure | 0.023 | cml2cmos |
| Duty detector offset (%) | plan: at most 0.4 either way | -1.036 (missed) | -0.316 | +0.384 | -0.784 (missed) | duty_det |

The vco bench at ss_cold gave these band figures. signoff's line in build/crossings.log stops after band4_low_mhz, so the generated vco table below lacks bands 4 to 7, and the values here are taken from build/crossings/spec/vco/ss_cold/command.log.

| Band | 0.8 V (MHz) | 1.0 V (MHz) | 1.2 V (MHz) | Servo pole (MHz) |
|---|---|---|---|---|
| 0 | 306.91 | 445.77 | 568.15 | 39.6 |
| 1 | 360.83 | 514.15 | 650.13 | 44.2 |
| 2 | 425.05 | 597.14 | 730.54 | 42.2 |
| 3 | 498.53 | 679.66 | 818.74 | 39.8 |
| 4 | 589.42 | 771.23 | 915.47 | 37.6 |
| 5 | 682.76 | 873.41 | 1021.10 | 36.2 |
| 6 | 789.44 | 986.66 | 1137.84 | 34.9 |
| 7 | 911.73 | 1114.68 | 1266.57 | 33.1 |

The three vco runs that failed printed a frequency for some tuning points before they stopped. These are not bench figures and no row is judged on them, but they show where each run went wrong. The values are from each run's command.log, in MHz at vctrl = 0.8, 1.0 and 1.2 V.

| Band | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|
| 0 | 573.6, 651.2, 706.0 | 558.3, 450.8, 332.7 | 320.1, 437.2, not finished |
| 1 | 630.8, 708.5, 763.4 | 551.1, 326.2, none | 370.1, 504.4, 620.0 |
| 2 | 690.8, 768.6, 820.8 | 396.6, none, none | 429.3, 573.8, 696.1 |
| 3 | 753.7, 828.6, 877.1 | 301.0, none, none | 502.3, 651.3, 780.6 |
| 4 | 818.7, 887.1, 926.9 | none, none, none | 579.5, 738.3, 873.7 |
| 5 | 882.2, 936.2, 952.6 | 148.1 (ring nodes), none, none | 668.1, 836.3, 977.9 |
| 6 | 935.8, 947.2, 898.6 | none, none, none | 770.2, 947.2, 1096.1 |
| 7 | 942.1, 847.8, 774.1 | none, none, none | 888.6, 1075.9, 1233.7 |

## Failures and missed rows

**vco at ff_hot_low** (build/crossings/spec/vco/ff_hot_low). The bench stopped with "a band's high end is not above its low end", so it gave no coverage, overlap, fine ratio or servo figure. Bands 6 and 7 tune backwards: band 7 falls from 942.1 MHz at 0.8 V to 774.1 MHz at 1.2 V, and band 5 is already nearly flat above 1.0 V. Eleven of the decks fell back to ngspice's transient operating point as written and converged on the next variant. The operating point of the band 1 deck at 1.2 V has vlow at 0.993 V, a swing of 0.72 V below the 1.71 V supply, and vmid at 1.18 V (doc/bias.md gives a swing of 0.45 V and vmid near 1.0 V at tt). The likely cause is that the large swing at low supply leaves the tails and pairs of the top bands without headroom, so more tail current slows the ring.

**vco at ss_passives_low** (build/crossings/spec/vco/ss_passives_low). The bench stopped with "band1_1200mv: 2 ring cycles after start-up, 6 needed". Only 8 of the 24 tuning points printed a frequency, and those fall as vctrl rises (band 0 goes from 558.3 MHz at 0.8 V to 332.7 MHz at 1.2 V). Band 5 at 0.8 V ran at 148.1 MHz, timed on the ring nodes because ph0 missed edges. The operating point of the band 1 deck at 1.2 V has vlow at 0.906 V, a swing of 0.80 V, vmid at 1.255 V, above the 1.2 V end of the control window, and vbn at 1.26 V. doc/bias.md gives a swing of 0.57 V and vmid of 1.08 V at ss with high passives. The swing and vmid are both iref through a res_high_po resistor. A constant-gm iref goes as 1/R², so iref times R rises as the resistors fall, and slow, hot devices raise it further. The likely cause of the failure is that a swing of 0.8 V at 1.71 V leaves the ring cells no headroom.

**cml2cmos at ss_passives_low** (build/crossings/spec/cml2cmos/ss_passives_low). The bench stopped at its first run with "try0: the ring made 0 cycles after 4e-09 s", so no trim, delay or power figure was obtained. That run is band 3 at vctrl = 1.0 V, and its operating point shows the same bias as the vco run (vlow 0.906 V, vmid 1.256 V, vbn 1.31 V). The cause is the one given for the vco at this corner.

**vco at ff_passives_high** (build/crossings/spec/vco/ff_passives_high). The bench stopped with "band0_1200mv.sp had not finished in its time". The operating point of the band 0 deck at 1.2 V fell back to the transient one as written, with gmin stepping, without .nodeset and without KLU. The last variant (without .nodeset and KLU), which may use the fallback, was still running when the 30-minute limit of ketzo/spice.py ran out. The band 4 deck at 1.2 V also fell back three times before it converged. This is the operating point problem of doc/failures/ff-operating-point-fallback.md, met here at 1.89 V and -40 C with high passives. The other 23 tuning points ran and tune forwards, from 320.1 MHz in band 0 at 0.8 V to 1233.7 MHz in band 7 at 1.2 V, but the servo runs were not reached. A rerun of this bench alone on the held start (`signoff sim sweeps/crossings.toml vco --corner ff_passives_high --samples 0 -j 1` on 6795b0e, schematic, 10.9 minutes of wall time with two ngspice runs side by side) ran every point with no operating point falling back: 333.2 to 1239.6 MHz, overlap 63.6%, fine ratio 1.389, but a servo pole of 55.5 to 58.8 MHz over the bands against the project's 60 MHz. The rest of this table was not rerun.

**Servo pole at ss_cold** (build/crossings/spec/vco/ss_cold). The least servo pole is 33.1 MHz in band 7, against the project's 60 MHz, and no band reaches 60 MHz (33.1 to 44.2 MHz). Every servo pair except band 0's needed a second run with a longer record. The servo_lag row is already pending at ss (25.0 MHz), with the band mirror and vbn settling over 2 to 3 ns as its stated cause. In this run the vco bench also counted one converter miss (converter_missed_points = 1) in band 7 at 1.2 V, where ph0 made no edges at 1266.6 MHz and the point was timed on the ring nodes.

**Converter trim step at ff_hot_low and ff_passives_high** (build/crossings/spec/cml2cmos/ff_hot_low and ff_passives_high). The mean step is 1.060% and 1.226% and the step from code 7 to 8 is 1.039% and 1.191%, against the plan's 0.9%. The reach grows with it to 7.9 to 9.3% each way. The step is already pending at ff (0.913%) as duty-trim-step.

**Converter power at ss_cold, ff_hot_low and ff_passives_high** (build/crossings/spec/cml2cmos). One converter with its loads draws 398.6, 483.2 and 520.3 uW against the plan's 330 uW share. This is the pending converter-power item, which gives 488 uW at tt.

**Duty detector offset at ss_cold and ff_passives_high** (build/crossings/spec/duty_det/ss_cold and ff_passives_high). duty_hi flips at -1.036% and -0.784% against 0.4% either way. doc/failures/duty-det-offset.md traces the offset to pulse-width distortion in the detector's input inverters, whose PMOS to NMOS ratio moves between the corners by more than the limit allows. It is pending as duty-det-offset.

## Results not obtained

These figures were not obtained, and signoff's own table marks the coverage_low, coverage_high, band_overlap and servo_lag rows "not measured" because three of their four runs gave no value.

| Bench | Corner | Not obtained | Why |
|---|---|---|---|
| vco | ff_hot_low | every figure | bands 6 and 7 tune backwards and the bench stops |
| vco | ss_passives_low | every figure | the ring barely runs, and 16 of 24 points gave no frequency |
| vco | ff_passives_high | every figure | the band 0 deck at 1.2 V did not finish within 30 minutes |
| cml2cmos | ss_passives_low | every figure | the ring made no cycles in the first run |
| pfdcp | all four | static_phase_error row | it needs 8 mismatch samples, and the sweep runs without mismatch |

## How this page was made

Everything above this section was written from the logs of the run in build/crossings. The sections below were generated by `make crossings` (ketzo/crossings.py) from build/crossings.log and build/crossings/spec/table.md of the same run, and are reproduced unchanged.

## Rows judged by signoff at these corners

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached, all bands (transistors, oscillator bench) | at most 600 |  | MHz |  |  |  | not measured |
| Highest frequency reached, all bands (transistors, oscillator bench) | at least 800 |  | MHz |  |  |  | not measured |
| Least overlap of adjacent bands, share of the smaller span (transistors, oscillator bench) | at least 10 |  | % |  |  |  | not measured |
| phase_err wrong in any of fb 2 ns early, 100 ps early, aligned, 100 ps late, 2 ns late (transistors, PFD flag bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Pole of the oscillator's response to a 20 mV vctrl step, least over the bands (transistors, oscillator bench) | at least 60 |  | MHz |  |  |  | not measured |

## Figures by bench and corner

### divider

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| count_errors | 0 | 0 | 0 | 0 |
| fb_delay_ps | 248.9 | 183.2 | 260.4 | 149.5 |
| power_uw | 147.6 | 165.7 | 160.4 | 181.5 |
| clk_cin_ff | 1.564 | 1.747 | 1.712 | 1.679 |
| load_cin_ff | 1.564 | 1.747 | 1.712 | 1.679 |

### cml2cmos

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| duty_pct_code0 | 43.032 | 43.17 |  | 41.466 |
| duty_pct_code7 | 48.414 | 50.527 |  | 49.941 |
| duty_pct_code8 | 49.145 | 51.566 |  | 51.132 |
| duty_pct_code15 | 54.72 | 59.075 |  | 59.856 |
| duty_step_pct | 0.7792 | 1.0603 |  | 1.226 |
| duty_step_7_8_pct | 0.7311 | 1.0388 |  | 1.1908 |
| trim_down_pct | 5.748 | 7.8766 |  | 9.0708 |
| trim_up_pct | 5.9405 | 8.0286 |  | 9.3188 |
| duty_spread_pct | 0.0753 | 0.0125 |  | 0.0233 |
| delay_ps | 788.63 | 592.98 |  | 561.57 |
| power_uw | 398.62 | 483.21 |  | 520.28 |
| band | 5 | 3 |  | 5 |
| vctrl_v | 0.9133 | 0.9277 |  | 0.9539 |

### duty_det

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| ph_low_pct | 48.584 | 49.496 | 49.448 | 49.024 |
| duty_hi_low | 0 | 0 | 0 | 0 |
| ph_high_pct | 49.584 | 50.496 | 50.448 | 50.024 |
| duty_hi_high | 1 | 1 | 1 | 1 |
| offset_pct | -1.036 | -0.316 | 0.384 | -0.784 |
| power_uw | 44.17 | 46.12 | 45.73 | 53.63 |

### pfdflag

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| flag_errors | 0 | 0 | 0 | 0 |
| flag_late_high | 1 | 1 | 1 | 1 |
| flag_early_high | 1 | 1 | 1 | 1 |
| flag_zero_high | 0 | 0 | 0 | 0 |

### pfdcp

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| icp_up_ua_0p8 | 7.745 | 21.12 | 22.3 | 7.736 |
| icp_dn_ua_0p8 | 9.543 | 26.37 | 29.74 | 9.401 |
| static_err_0p8_ps | 10.09 | 13.28 | 16.48 | 13.09 |
| icp_up_ua_1p0 | 8.191 | 22.1 | 24.32 | 8.133 |
| icp_dn_ua_1p0 | 9.738 | 27.12 | 31.08 | 9.605 |
| static_err_1p0_ps | 18.74 | 17.33 | 22.56 | 24.57 |
| reset_pulse_ps | 259.8 | 203.4 | 273.8 | 160.2 |
| icp_up_ua_1p2 | 7.583 | 21.67 | 23.44 | 8.049 |
| icp_dn_ua_1p2 | 9.365 | 27.02 | 30.8 | 9.594 |
| static_err_1p2_ps | 25.41 | 28.1 | 50.25 | 27.07 |
| static_phase_err_ps | 25.41 | 28.1 | 50.25 | 27.07 |

### vco

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| fmin_mhz | 306.91 |  |  |  |
| fmax_mhz | 1266.6 |  |  |  |
| overlap_min_pct | 64.9 |  |  |  |
| kvdd_mhz_per_v | 136.9 |  |  |  |
| drift_ppm_per_k | 7.4 |  |  |  |
| drift_to_hot_pct | 0.122 |  |  |  |
| lock_band | 4 |  |  |  |
| lock_vctrl_v | 1.0399 |  |  |  |
| fine_down_pct | -26.49 |  |  |  |
| fine_up_pct | 14.18 |  |  |  |
| fine_ratio_min | 1.3892 |  |  |  |
| converter_missed_points | 1 |  |  |  |
| servo_pole_min_mhz | 33.1 |  |  |  |
| band0_low_mhz | 306.91 |  |  |  |
| band0_mid_mhz | 445.77 |  |  |  |
| band0_high_mhz | 568.15 |  |  |  |
| band0_servo_pole_mhz | 39.6 |  |  |  |
| band1_low_mhz | 360.83 |  |  |  |
| band1_mid_mhz | 514.15 |  |  |  |
| band1_high_mhz | 650.13 |  |  |  |
| band1_servo_pole_mhz | 44.2 |  |  |  |
| band2_low_mhz | 425.05 |  |  |  |
| band2_mid_mhz | 597.14 |  |  |  |
| band2_high_mhz | 730.54 |  |  |  |
| band2_servo_pole_mhz | 42.2 |  |  |  |
| band3_low_mhz | 498.53 |  |  |  |
| band3_mid_mhz | 679.66 |  |  |  |
| band3_high_mhz | 818.74 |  |  |  |
| band3_servo_pole_mhz | 39.8 |  |  |  |
| band4_low_mhz | 589.42 |  |  |  |

## Runs that printed no figures

- cml2cmos at ss_passives_low: failed or did not finish (see build/crossings)
- vco at ff_hot_low: failed or did not finish (see build/crossings)
- vco at ss_passives_low: failed or did not finish (see build/crossings)
- vco at ff_passives_high: failed or did not finish (see build/crossings)
