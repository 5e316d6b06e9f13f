# Crossings sweep

The specification's corners (tt, ss and ff in signoff/ketzo.limits.toml) move process, supply, temperature and the passives together. The crossings sweep runs each block's shortest bench once at four corners where they pull apart, to find the blocks that rely on them moving together. The corners are defined in sweeps/crossings.toml.

| Corner | Devices | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ss_passives_low | ss | 1.71 | 125 | low |
| ff_passives_high | ff | 1.89 | -40 | high |

The benches are divider, cml2cmos, duty_det, pfdflag, pfdcp, startup and vco from signoff/ketzo.toml. Each runs once a corner without mismatch, so the static_phase_error row, which needs mismatch samples, is not judged by this sweep.

## Running the sweep

Run the sweep from the project's root:

    make crossings JOBS=2

This runs `signoff sim sweeps/crossings.toml divider cml2cmos duty_det pfdflag pfdcp startup vco --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high --samples 0 -j 2 --out build/crossings`, writes what signoff prints to build/crossings.log and then writes this page with ketzo/crossings.py. Each run keeps its decks and logs in build/crossings/spec/BENCH/CORNER/, and the bench's own output is in command.log there. With `JOBS=2` two benches run at a time, and the vco bench keeps up to three ngspice runs going side by side.

Note that `make crossings` writes the whole page again from its generated part alone. After a new run, the sections above "Rows judged by signoff at these corners" must be brought up to date by hand.

## The recorded run

The figures on this page come from one run of `KETZO_WORKERS=3 make crossings JOBS=2` in a checkout of commit 7df7edc: the swing at 3/8 of vdd from a res_high_po divider, the reference current from vdd / 2 forced across a res_high_po resistor with 0.42 of it from the constant-gm core, Rdeg at 0.6 kOhm, band 7's segment at 1.131 times band 6, and the servo amplifier resized for the new swing. It ran on 2026-12-25 from 11:26 to 11:58 UTC, 32 minutes of wall time, on an 8-core machine that two whole-transistor lock runs and three vco benches were also using. Every figure is from the schematic with the estimated wire loads. Nothing is extracted yet.

The sections above "How this page was made" were written from the command logs of that run. The earlier run (make crossings on 2fd846a, on the bias whose swing went as 1 / (mu R)) is replaced by this one.

## Results

Every bench gave its figures at every crossing. The table gives every figure of this run that bears on a row of the specification, a project row or a plan budget. Rows marked "project" or "plan" are the project's own rows or the plan's budgets, not the specification's.

| Row | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | Bench |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.8 V (MHz) | at most 600 | 454.8 | 625.1 (missed) | 645.8 (missed) | 381.2 | vco |
| Highest frequency, band 7 at 1.2 V (MHz) | at least 800 | 1026.4 | 1219.0 | 1174.2 | 1028.9 | vco |
| Least band overlap (%) | at least 10 | 63.2 | 45.7 | 46.9 | 66.2 | vco |
| Least fine ratio f(1.2 V) / f(0.8 V) | plan: 1.20 | 1.231 | 1.132 (missed) | 1.097 (missed) | 1.299 | vco |
| Least servo pole, bands 0 and 7 (MHz) | project: at least 60 | 76.2 | 70.7 | 58.0 (missed) | 70.0 | vco |
| RF-CF gain, band 4 at vmid (%) | project: at least 15 | 1.06 (missed) | 0.17 (missed) | 0.16 (missed) | 1.29 (missed) | vco |
| Supply gain near 800 MHz (MHz/V) | none of its own | -4.4 | -6.4 | +47.0 | -110.6 | vco |
| Every bias line within 1% after en, from power-on (us) | project: at most 2 | 2.319 (missed) | 0.802 | 0.820 | 1.193 | startup |
| First fb periods after en, error (ph0 cycles) | project: 0 | 13 (missed) | 0 | 0 | 0 | startup |
| phase_err wrong, fb 2 ns early to 2 ns late | project: 0 | 0 | 0 | 0 | 0 | pfdflag |
| Static phase error, one run without mismatch (ps) | at most 100 over 8 mismatch samples, not judged here | 24.4 | 21.8 | 17.0 | 25.1 | pfdcp |
| Divider count errors, N = 12, 14 and 16 at 800 and 1600 MHz | none of its own | 0 | 0 | 0 | 0 | divider |
| Converter mean trim step (%) | plan: at most 0.9 | 0.821 | 1.163 (missed) | 0.750 | 1.207 (missed) | cml2cmos |
| Converter trim step from code 7 to 8 (%) | plan: at most 0.9 | 0.778 | 1.143 (missed) | 0.743 | 1.174 (missed) | cml2cmos |
| Trim reach down and up (%) | plan: at least 5 | 6.05, 6.26 | 8.65, 8.80 | 5.61, 5.64 | 8.93, 9.17 | cml2cmos |
| Power of one converter with its loads (uW) | plan: 330 | 397.0 (missed) | 486.2 (missed) | 468.3 (missed) | 525.2 (missed) | cml2cmos |
| Duty spread of the ten outputs at the mid code, no mismatch (%) | plan: 0.5 under mismatch | 0.068 | 0.010 | 0.008 | 0.031 | cml2cmos |
| Duty detector offset (%) | plan: at most 0.4 either way | -1.036 (missed) | -0.316 | +0.384 | -0.784 (missed) | duty_det |

The vco bench's tuning curves at each crossing, in MHz at vctrl = 0.8, 1.0 and 1.2 V (1.0 V only in the bands that ran it), with the servo pole of bands 0 and 7:

| Band | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| 0 | 454.8, 546.9, 614.6; pole 94.2 | 625.1, 695.2, 753.5; pole 97.7 | 645.8, 715.1, 770.5; pole 107.2 | 381.2, 472.1, 556.3; pole 70.0 |
| 1 | 495.5, 660.6 | 674.9, 807.7 | 693.1, 821.3 | 425.9, 608.9 |
| 2 | 539.8, 710.3 | 728.8, 803.7, 866.0 | 744.3, 817.5, 875.6 | 473.5, 665.4 |
| 3 | 588.2, 764.1 | 787.5, 929.0 | 799.9, 933.9 | 526.2, 727.0 |
| 4 | 642.0, 823.0 | 852.0, 997.3 | 861.1, 996.1 | 584.3, 794.3 |
| 5 | 702.1, 816.2, 888.0 | 923.6, 1071.5 | 928.7, 1061.0 | 649.5, 869.0 |
| 6 | 770.5, 960.6 | 1004.0, 1151.7 | 1003.9, 1125.7 | 723.6, 848.1, 952.8 |
| 7 | 833.8, 958.6, 1026.4; pole 76.2 | 1076.7, 1166.4, 1219.0; pole 70.7 | 1070.1, 1146.7, 1174.2; pole 58.0 | 792.1, 923.0, 1028.9; pole 75.1 |

Every band tunes forwards at every crossing. The lock point near 800 MHz is in band 5 at 0.972 V at ss_cold, band 2 at 0.990 and 0.952 V at ff_hot_low and ss_passives_low, and band 6 at 0.923 V at ff_passives_high.

## Failures and missed rows

The swing and the currents now hold: no ring stops, and every bench gives its figures at every crossing. What is left is below, each on the pending list.

**Band 0 too fast with low passives** (vco at ff_hot_low and ss_passives_low). Band 0 at 0.8 V runs at 625.1 and 645.8 MHz, against 600 MHz. The ring's frequency at fixed codes follows 1 / (R C), and with low resistors and capacitors that is about 20% above tt. Lowering the band base by a tenth would bring both under 600 MHz, but it would take band 7 at 1.2 V at ss (970.9 MHz) under the 960 MHz that the plan keeps for the extracted ring. The same two crossings, both at 125 C, give the least fine ratio, 1.132 and 1.097, in their top bands.

**Servo pole at ss_passives_low** (vco). 58.0 MHz in band 7, against the project's 60 MHz, with the swing at its least (0.640 V at 1.71 V) and the tail current at its greatest.

**Start-up at ss_cold** (startup). vbn and vpl come within 1% 2.319 and 2.180 us after en, against 2 us. Both read vctrl - vmid, and vctrl charges the loop filter's 30 pF through R1 and the pump's preset switch with a time constant near 1 us there. With Rdeg at 0.6 kOhm the tail moves twice as much for the same vctrl, so the last percent takes longer than the 1.964 us of the earlier startup run on a89b854 (doc/failures/startup-vpl-cold.md). In the same run the first fb period after the ring starts from rest is 3 ph0 cycles where it must be 16, and the second is 16. The cause was not found in this run.

**Converter trim step, power, and duty detector offset.** The converter's mean step is 1.163% at ff_hot_low and 1.207% at ff_passives_high against the plan's 0.9%, and one converter with its loads draws 397 to 525 uW against 330 uW. The duty detector's offset is -1.036% at ss_cold and -0.784% at ff_passives_high against 0.4% either way. All three are pending (duty-trim-step, converter-power, duty-det-offset) and belong to the matched converters' work.

**RF-CF gain.** 0.16 to 1.29% against the project's 15%, as at the three corners (pending, rfcf_gain).

## Results not obtained

| Bench | Corner | Not obtained | Why |
|---|---|---|---|
| pfdcp | all four | static_phase_error row | it needs 8 mismatch samples, and the sweep runs without mismatch |

## The crossbias bench in every sign-off

The sweep above is a make target and runs only by hand. The crossbias bench (ketzo/benches/crossbias.py) keeps the oscillator's part of it in every `signoff run`, so that a change to the bias cannot stop the ring at a crossing unseen. It runs the vco bench's oscillator deck (benches/vco.sp: ring_core, ring_bias and bias_ref, with the ten converters, their 30 fF loads and the tap loads) at bands 0 and 7, at vctrl 0.8 and 1.2 V, at tt and at each of the four crossings. Both window ends of a band share one ngspice process, so a run takes ten processes, and a point that runs far slower than its guess is run once more with a longer record.

The bench is a command bench with `no_corners`. A [[corner]] of signoff/ketzo.toml applies to every row of the configuration, the locked rows included, so the crossings added there as corners would run every bench at them. The bench writes its own model header for each of the five corners from the kit's combined library under `$PDK_ROOT`, laid out as signoff's header for a corner is. It reads tt from signoff/ketzo.limits.toml and the crossings from sweeps/crossings.toml, and it takes the circuits from `$SIGNOFF_NETLIST`, so it always simulates the blocks as they are. Its rows carry `corners = ["tt"]` because one run holds all five corners.

To run it alone, use:

    signoff sim signoff/ketzo.toml crossbias --corner tt --out build/crossbias

### What it measures

The swing is the peak-to-peak of o0p - o0n over the second half of the record after the first 3 ns, so it is the ring's own differential swing and not the swing reference. Each crossing point is compared with tt at the same band and vctrl from the same run, because the swing differs between bands (0.57 V in band 0 and 0.78 V in band 7 at 0.8 V at tt) and the tt value moves with every change to the bias. The frequency is timed on the ring's own rising crossings, not on ph0, because a converter may not follow the ring at a crossing. The bench also prints vdd - vlow at each corner and every point's frequency and swing. These figures are not judged.

A point whose swing is under 0.1 V, or which makes fewer than three rising edges after its longer run, makes no cycle. Such a point fails every row it enters: its swing ratio is near zero, it counts as an infinite frequency in band0_low_worst_mhz and as zero in band7_high_worst_mhz, and its band counts as tuning backwards.

| Row | Figure | Limit |
|---|---|---|
| crossing_swing_low | swing_least_ratio, least swing over tt's at the same point | at least 0.85 |
| crossing_swing_high | swing_greatest_ratio, greatest swing over tt's at the same point | at most 1.15 |
| crossing_coverage_low | band0_low_worst_mhz, band 0 at 0.8 V, greatest over the crossings | at most 600 MHz |
| crossing_coverage_high | band7_high_worst_mhz, band 7 at 1.2 V, least over the crossings | at least 800 MHz |
| crossing_backward_bands | backward_bands, bands 0 and 7 whose frequency at 1.2 V is not above that at 0.8 V, or which make no cycle | at most 0 |
| op_fallbacks_crossbias | op_fallbacks | at most 0 |

### Its figures on the final ring and bias

The figures below come from the crossbias bench in the run of `.ci/run` on a clean clone of 3dbf861, on the schematic with the estimated wire loads (the circuits of the crossings sweep above, 7df7edc). Frequencies are in MHz and swings in volts across the pair.

| Corner | vdd - vlow (V) | Band 0 at 0.8 V | Band 0 at 1.2 V | Band 7 at 0.8 V | Band 7 at 1.2 V | Swing, band 0 and band 7 at 0.8 V |
|---|---|---|---|---|---|---|
| tt | 0.674 | 519.3 | 671.9 | 933.8 | 1126.6 | 0.563, 0.762 |
| ss_cold | 0.641 | 455.3 | 615.2 | 834.7 | 1027.7 | 0.463, 0.626 |
| ff_hot_low | 0.641 | 625.2 | 753.9 | 1077.4 | 1219.8 | 0.691, 0.937 |
| ss_passives_low | 0.640 | 646.2 | 771.1 | 1071.3 | 1175.5 | 0.697, 0.986 |
| ff_passives_high | 0.708 | 382.5 | 556.6 | 792.3 | 1029.4 | 0.575, 0.672 |

| Row | Figure | Status |
|---|---|---|
| crossing_swing_low | 0.822 (ss_cold, band 0 at 0.8 V) | missed, pending |
| crossing_swing_high | 1.294 (ss_passives_low, band 7 at 0.8 V) | missed, pending |
| crossing_coverage_low | 646.18 MHz (ss_passives_low) | missed, pending |
| crossing_coverage_high | 1027.72 MHz (ss_cold) | met |
| crossing_backward_bands | 0 | met |
| op_fallbacks_crossbias | 0 | met |

Every point made cycles and every band tunes forwards. The swing reference holds within 5.1% of tt at every crossing, but the ring does not settle fully within a cycle, so the swing across the pair follows its node time constants: it falls to 0.82 of tt with slow devices and high passives, and rises to 1.29 with low passives. The rows judge the ring's swing, and no change of the ring was made for them. On the earlier bias, whose swing went as 1 / (mu R), the same bench gave 0.624 and 5.35 and band 7 stalled near 100 MHz at ss_passives_low (commit ff57f1c). The bench's first scratch run stopped on the count of a slow point's longer run (doc/failures/crossbias-slow-ring-count.md).

## How this page was made

Everything above this section, apart from the crossbias bench's section, was written from the logs of the run in build/crossings. The sections below were generated by `make crossings` (ketzo/crossings.py) from build/crossings.log and build/crossings/spec/table.md of the same run, and are reproduced unchanged.

## Rows judged by signoff at these corners

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached, all bands (transistors, oscillator bench) | at most 600 | 645.83 | MHz | ss_passives_low | 381.16 | 645.83 | missed on the schematic |
| Highest frequency reached, all bands (transistors, oscillator bench) | at least 800 | 1026.3 | MHz | ss_cold | 1026.3 | 1219 | met on the schematic |
| Least overlap of adjacent bands, share of the smaller span (transistors, oscillator bench) | at least 10 | 45.72 | % | ff_hot_low | 45.72 | 66.22 | met on the schematic |
| phase_err wrong in any of fb 2 ns early, 100 ps early, aligned, 100 ps late, 2 ns late (transistors, PFD flag bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Pole of the oscillator's response to a 20 mV vctrl step, least of bands 0 and 7, where the least over all bands lay at every corner (transistors, oscillator bench) | at least 60 | 58 | MHz | ss_passives_low | 58 | 76.2 | missed on the schematic |
| Frequency gain of the ring's RF-CF network at equal tail current, band 4 at vmid, against the same ring without it (transistors, oscillator bench) | at least 15 | 0.16 | % | ss_passives_low | 0.16 | 1.29 | missed on the schematic |
| Operating points that fell back to the transient one (vco bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Operating points that fell back to the transient one (divider bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Operating points that fell back to the transient one (cml2cmos bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Operating points that fell back to the transient one (duty_det bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Operating points that fell back to the transient one (pfdflag bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| vbn, vbs, vlow, vmid and vpl within 1% of their final values after en from power-on, and after lf_preset rises with vctrl at 0 V, with no .ic or .nodeset on a bias line; a line that never starts counts as the run's length (transistors, startup bench) | at most 2 | 2.319 | us | ss_cold | 0.8024 | 2.319 | missed on the schematic |
| Largest \|period - N\| over the first two fb periods after the ring starts from rest on the risen bias, N = 16, in ph0 cycles (transistors, startup bench) | at most 0 | 13 |  | ss_cold | 0 | 13 | missed on the schematic |
| Operating points that fell back to the transient one (startup bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |

## Figures by bench and corner

### divider

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| count_errors | 0 | 0 | 0 | 0 |
| fb_delay_ps | 248.8 | 183 | 260.4 | 149.6 |
| power_uw | 150.8 | 169.4 | 163.8 | 185.3 |
| clk_cin_ff | 1.564 | 1.747 | 1.712 | 1.679 |
| load_cin_ff | 1.564 | 1.747 | 1.712 | 1.679 |
| op_fallbacks | 0 | 0 | 0 | 0 |
| op_stepped | 0 | 0 | 0 | 0 |
| op_stepped_s | 0 | 0 | 0 | 0 |
| ngspice_cpu_s | 52.7 | 51.8 | 46.1 | 53.2 |

### cml2cmos

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| duty_pct_code0 | 42.818 | 42.561 | 45.286 | 41.548 |
| duty_pct_code7 | 48.482 | 50.637 | 50.522 | 49.892 |
| duty_pct_code8 | 49.26 | 51.78 | 51.266 | 51.066 |
| duty_pct_code15 | 55.131 | 60.01 | 56.539 | 59.652 |
| duty_step_pct | 0.8208 | 1.1632 | 0.7502 | 1.2069 |
| duty_step_7_8_pct | 0.7779 | 1.1432 | 0.7432 | 1.1737 |
| trim_down_pct | 6.0523 | 8.6472 | 5.6084 | 8.9313 |
| trim_up_pct | 6.2602 | 8.8011 | 5.6448 | 9.1726 |
| duty_spread_pct | 0.0678 | 0.0104 | 0.0076 | 0.0311 |
| delay_ps | 793.56 | 596.24 | 707.48 | 561.61 |
| power_uw | 397 | 486.18 | 468.26 | 525.19 |
| band | 4 | 3 | 2 | 5 |
| vctrl_v | 1.0903 | 0.8523 | 0.9565 | 1.0784 |
| op_fallbacks | 0 | 0 | 0 | 0 |
| op_stepped | 0 | 0 | 0 | 4 |
| op_stepped_s | 0 | 0 | 0 | 216.3 |
| ngspice_cpu_s | 102.9 | 103.5 | 149.8 | 307.2 |

### duty_det

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| ph_low_pct | 48.584 | 49.496 | 49.448 | 49.024 |
| duty_hi_low | 0 | 0 | 0 | 0 |
| ph_high_pct | 49.584 | 50.496 | 50.448 | 50.024 |
| duty_hi_high | 1 | 1 | 1 | 1 |
| offset_pct | -1.036 | -0.316 | 0.384 | -0.784 |
| power_uw | 44.17 | 46.12 | 45.73 | 53.63 |
| op_fallbacks | 0 | 0 | 0 | 0 |
| op_stepped | 0 | 0 | 0 | 0 |
| op_stepped_s | 0 | 0 | 0 | 0 |
| ngspice_cpu_s | 69.9 | 61.4 | 69.2 | 72.3 |

### pfdflag

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| flag_errors | 0 | 0 | 0 | 0 |
| flag_late_high | 1 | 1 | 1 | 1 |
| flag_early_high | 1 | 1 | 1 | 1 |
| flag_zero_high | 0 | 0 | 0 | 0 |
| op_fallbacks | 0 | 0 | 0 | 0 |
| op_stepped | 0 | 5 | 5 | 0 |
| op_stepped_s | 0 | 90.4 | 74.2 | 0 |
| ngspice_cpu_s | 32.5 | 36.3 | 32.5 | 46.6 |

### pfdcp

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| icp_up_ua_0p8 | 8.33 | 15.71 | 15.59 | 8.623 |
| icp_dn_ua_0p8 | 10.68 | 20.45 | 20.89 | 11.19 |
| static_err_0p8_ps | 7.729 | 10.8 | -2.598 | 14.25 |
| icp_up_ua_1p0 | 9.219 | 16.72 | 17.06 | 9.909 |
| icp_dn_ua_1p0 | 11.37 | 21.3 | 21.78 | 12.15 |
| static_err_1p0_ps | 14.66 | 14 | 2.884 | 22.2 |
| reset_pulse_ps | 259.2 | 201.6 | 273.6 | 159.2 |
| icp_up_ua_1p2 | 7.664 | 16.58 | 16.89 | 10.11 |
| icp_dn_ua_1p2 | 10.29 | 21.51 | 21.74 | 12.45 |
| static_err_1p2_ps | 24.37 | 21.81 | 17.03 | 25.1 |
| static_phase_err_ps | 24.37 | 21.81 | 17.03 | 25.1 |
| op_fallbacks | 0 | 0 | 0 | 0 |
| op_stepped | 0 | 3 | 3 | 0 |
| op_stepped_s | 0 | 22.5 | 31.9 | 0 |
| ngspice_cpu_s | 17 | 16.4 | 23.9 | 17 |

### startup

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| vbn_start_us_power_on | 2.319 | 0.3214 | 0.2998 | 0.5106 |
| vbs_start_us_power_on | 0.7248 | 0.3123 | 0.383 | 0.5521 |
| vlow_start_us_power_on | 0.4394 | 0.2301 | 0.2317 | 0.3571 |
| vmid_start_us_power_on | 1.475 | 0.8024 | 0.8204 | 1.193 |
| vpl_start_us_power_on | 2.18 | 0.3538 | 0.4305 | 0.5572 |
| dead_lines_power_on | 0 | 0 | 0 | 0 |
| vbn_start_us_relock | 2.316 | 0.01961 | 0.2696 | 0.02787 |
| vbs_start_us_relock | 0.02924 | 0.01881 | 0.0196 | 0.02955 |
| vlow_start_us_relock | 0 | 0 | 0 | 0 |
| vmid_start_us_relock | 1.473 | 0.8014 | 0.8185 | 1.191 |
| vpl_start_us_relock | 2.177 | 0.02583 | 0.1783 | 0.03523 |
| dead_lines_relock | 0 | 0 | 0 | 0 |
| ring_first_edge_ns | 1001 | 533.1 | 1002 | 1003 |
| ring_kick_to_edge_ns | 1.459 | -466.9 | 2.385 | 2.551 |
| ring_steps_per_cycle_min | 30 | 24 | 18 | 40 |
| ph0_period_ns | 1.43 | 1.096 | 1.098 | 1.387 |
| fb_period1_cycles | 3 | 16 | 16 | 16 |
| fb_period2_cycles | 16 | 16 | 16 | 16 |
| fb_first_edge_ph0 | 1 | 3 | 11 | 5 |
| fb_period_error_cycles | 13 | 0 | 0 | 0 |
| vbn_start_us | 2.319 | 0.3214 | 0.2998 | 0.5106 |
| vbs_start_us | 0.7248 | 0.3123 | 0.383 | 0.5521 |
| vlow_start_us | 0.4394 | 0.2301 | 0.2317 | 0.3571 |
| vmid_start_us | 1.475 | 0.8024 | 0.8204 | 1.193 |
| vpl_start_us | 2.18 | 0.3538 | 0.4305 | 0.5572 |
| bias_start_us | 2.319 | 0.8024 | 0.8204 | 1.193 |
| dead_lines | 0 | 0 | 0 | 0 |
| op_fallbacks | 0 | 0 | 0 | 0 |
| op_stepped | 1 | 1 | 1 | 2 |
| op_stepped_s | 1.6 | 1.1 | 1.6 | 12.5 |

### vco

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| fmin_mhz | 454.83 | 625.1 | 645.83 | 381.16 |
| fmax_mhz | 1026.3 | 1219 | 1174.2 | 1028.9 |
| overlap_min_pct | 63.19 | 45.72 | 46.91 | 66.22 |
| kvdd_mhz_per_v | -4.37 | -6.35 | 47.02 | -110.6 |
| drift_ppm_per_k | -178.7 | 275.5 | 129.3 | 3.8 |
| drift_to_hot_pct | -2.949 |  |  | 0.063 |
| drift_lock_to_hot_pct | -2.949 |  |  | 0.063 |
| drift_low_to_hot_pct | 1.41 |  |  | 3.357 |
| drift_high_to_hot_pct | -4.861 |  |  | -4.817 |
| lock_band | 5 | 2 | 2 | 6 |
| lock_vctrl_v | 0.9716 | 0.9902 | 0.9523 | 0.9227 |
| fine_down_pct | -12.45 | -8.92 | -7.12 | -9.47 |
| fine_up_pct | 10.73 | 8.23 | 9.27 | 19.19 |
| fine_ratio_min | 1.2309 | 1.1321 | 1.0972 | 1.299 |
| converter_missed_points | 0 | 0 | 0 | 0 |
| servo_pole_min_mhz | 76.2 | 70.7 | 58 | 70 |
| rfcf_gain_pct | 1.06 | 0.17 | 0.16 | 1.29 |
| band0_low_mhz | 454.83 | 625.1 | 645.83 | 381.16 |
| band0_mid_mhz | 546.94 | 695.17 | 715.08 | 472.14 |
| band0_high_mhz | 614.6 | 753.51 | 770.48 | 556.34 |
| band0_servo_pole_mhz | 94.2 | 97.7 | 107.2 | 70 |
| band1_low_mhz | 495.47 | 674.85 | 693.14 | 425.86 |
| band1_high_mhz | 660.64 | 807.74 | 821.26 | 608.86 |
| band2_low_mhz | 539.77 | 728.78 | 744.27 | 473.5 |
| band2_high_mhz | 710.29 | 866.02 | 875.61 | 665.42 |
| band3_low_mhz | 588.18 | 787.48 | 799.94 | 526.16 |
| band3_high_mhz | 764.09 | 928.97 | 933.9 | 726.95 |
| band4_low_mhz | 641.97 | 851.97 | 861.13 | 584.29 |
| band4_high_mhz | 822.99 | 997.26 | 996.14 | 794.28 |
| band5_low_mhz | 702.05 |  |  | 649.5 |
| drift_to_cold_pct |  | -4.545 | -2.134 |  |
| drift_lock_to_cold_pct |  | -4.545 | -2.134 |  |
| drift_low_to_cold_pct |  | -10.277 | -6.576 |  |
| drift_high_to_cold_pct |  | -1.368 | 1.492 |  |
| band2_mid_mhz |  | 803.66 | 817.48 |  |

## Runs that printed no figures

None.
