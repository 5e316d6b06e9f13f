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

The figures on this page come from one run of `KETZO_WORKERS=3 make crossings JOBS=2` in a checkout of commit 5109ccb: the swing at 3/8 of vdd from a res_high_po divider, the reference current from vdd / 2 forced across a res_high_po resistor with 0.42 of it from the constant-gm core, Rdeg at 0.6 kOhm, band 7's segment at 1.131 times band 6, the servo amplifier resized for the new swing, and the replica at twice a ring cell. It ran on 2026-12-25 from 20:35 to 21:01 UTC, 27 minutes of wall time, with nothing else running on the 8-core machine. Every figure is from the schematic with the estimated wire loads. Nothing is extracted yet.

The sections above "How this page was made" were written from the command logs of that run. The earlier run (make crossings on 7df7edc, the same circuits with a replica of one ring cell) is replaced by this one.

## Results

Every bench gave its figures at every crossing. The table gives every figure of this run that bears on a row of the specification, a project row or a plan budget. Rows marked "project" or "plan" are the project's own rows or the plan's budgets, not the specification's.

| Row | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | Bench |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.8 V (MHz) | at most 600 | 462.9 | 630.0 (missed) | 649.8 (missed) | 392.8 | vco |
| Highest frequency, band 7 at 1.2 V (MHz) | at least 800 | 1034.0 | 1222.8 | 1177.7 | 1037.5 | vco |
| Least band overlap (%) | at least 10 | 63.5 | 45.7 | 47.3 | 66.2 | vco |
| Least fine ratio f(1.2 V) / f(0.8 V) | plan: 1.20 | 1.230 | 1.132 (missed) | 1.097 (missed) | 1.294 | vco |
| Least servo pole, bands 0 and 7 (MHz) | project: at least 60 | 75.1 | 68.8 | 58.6 (missed) | 69.3 | vco |
| RF-CF gain, band 4 at vmid (%) | project: at least 15 | 0.99 (missed) | 0.16 (missed) | 0.15 (missed) | 1.20 (missed) | vco |
| Supply gain near 800 MHz (MHz/V) | none of its own | -11.3 | -5.9 | +46.5 | -91.1 | vco |
| Every bias line within 1% after en, from power-on (us) | project: at most 2 | 2.319 (missed) | 0.802 | 0.820 | 1.193 | startup |
| First fb periods after en, error (ph0 cycles) | project: 0 | 13 (missed) | 0 | 0 | 0 | startup |
| phase_err wrong, fb 2 ns early to 2 ns late | project: 0 | 0 | 0 | 0 | 0 | pfdflag |
| Static phase error, one run without mismatch (ps) | at most 100 over 8 mismatch samples, not judged here | 24.4 | 21.8 | 17.0 | 25.1 | pfdcp |
| Divider count errors, N = 12, 14 and 16 at 800 and 1600 MHz | none of its own | 0 | 0 | 0 | 0 | divider |
| Converter mean trim step (%) | plan: at most 0.9 | 0.831 | 1.168 (missed) | 0.754 | 1.210 (missed) | cml2cmos |
| Converter trim step from code 7 to 8 (%) | plan: at most 0.9 | 0.780 | 1.148 (missed) | 0.746 | 1.175 (missed) | cml2cmos |
| Trim reach down and up (%) | plan: at least 5 | 6.12, 6.34 | 8.68, 8.84 | 5.63, 5.67 | 8.96, 9.20 | cml2cmos |
| Power of one converter with its loads (uW) | plan: 330 | 396.8 (missed) | 486.4 (missed) | 468.2 (missed) | 522.3 (missed) | cml2cmos |
| Duty spread of the ten outputs at the mid code, no mismatch (%) | plan: 0.5 under mismatch | 0.031 | 0.008 | 0.008 | 0.032 | cml2cmos |
| Duty detector offset (%) | plan: at most 0.4 either way | -1.036 (missed) | -0.316 | +0.384 | -0.784 (missed) | duty_det |

The vco bench's tuning curves at each crossing, in MHz at vctrl = 0.8, 1.0 and 1.2 V (1.0 V only in the bands that ran it), with the servo pole of bands 0 and 7:

| Band | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| 0 | 462.9, 555.4, 623.3; pole 94.2 | 630.0, 699.9, 758.1; pole 95.1 | 649.8, 719.4, 774.9; pole 105.0 | 392.8, 483.6, 567.4; pole 69.3 |
| 1 | 503.3, 669.2 | 679.7, 812.2 | 697.0, 825.6 | 437.4, 619.5 |
| 2 | 547.6, 718.6 | 733.3, 808.1, 870.3 | 748.1, 821.6, 880.0 | 484.9, 675.7 |
| 3 | 595.7, 772.3 | 792.0, 933.2 | 803.7, 938.1 | 537.3, 737.0 |
| 4 | 649.3, 831.1 | 856.4, 1001.4 | 864.8, 1000.3 | 595.1, 803.9 |
| 5 | 709.2, 824.1, 895.9 | 927.8, 1075.5 | 932.2, 1065.1 | 660.1, 777.0, 878.3 |
| 6 | 777.4, 968.4 | 1008.1, 1155.6 | 1007.3, 1129.6 | 733.8, 857.5, 961.7 |
| 7 | 840.5, 965.9, 1034.0; pole 75.1 | 1080.7, 1170.3, 1222.8; pole 68.8 | 1073.5, 1150.3, 1177.7; pole 58.6 | 801.6, 932.0, 1037.5; pole 74.1 |

Every band tunes forwards at every crossing. The lock point near 800 MHz is in band 5 at 0.958 V at ss_cold, band 2 at 0.978 and 0.941 V at ff_hot_low and ss_passives_low, and band 5 at 1.045 V at ff_passives_high.

## Failures and missed rows

The swing and the currents now hold: no ring stops, and every bench gives its figures at every crossing. What is left is below, each on the pending list.

**Band 0 too fast at 125 C** (vco at ff_hot_low and ss_passives_low). Band 0 at 0.8 V runs at 630.0 and 649.8 MHz, against 600 MHz, so N = 12 cannot lock there. Band 0 misses 600 MHz at 125 C with fast devices at either end of the supply range, as well as with slow devices and low passives: fast devices with their low passives at 1.89 V and 125 C, a crossing that this sweep does not run, also put band 0 at 0.8 V above 600 MHz in a run outside the project, whose figure is not given here. The ring's frequency at fixed codes follows 1 / (R C), and with low resistors and capacitors that is about 20% above tt. Lowering the band base by a tenth would bring both under 600 MHz, but it would take band 7 at 1.2 V at ss (974.0 MHz in the CI run of cce2bb4) under the 960 MHz that the plan keeps for the extracted ring. The same two crossings give the least fine ratio, 1.132 and 1.097, in their top bands.

**Servo pole at ss_passives_low** (vco). 58.6 MHz in band 7, against the project's 60 MHz, with the swing at its least (0.640 V at 1.71 V) and the tail current at its greatest.

**Start-up at ss_cold** (startup). vbn and vpl come within 1% 2.319 and 2.192 us after en, against 2 us. Both read vctrl - vmid, and vctrl charges the loop filter's 30 pF through R1 and the pump's preset switch with a time constant near 1 us there. With Rdeg at 0.6 kOhm the tail moves twice as much for the same vctrl, so the last percent takes longer than the 1.964 us of the earlier startup run on a89b854 (doc/failures/startup-vpl-cold.md). In the same run the first fb period after the ring starts from rest is 3 ph0 cycles where it must be 16, and the second is 16. The cause was not found in this run.

**Converter trim step, power, and duty detector offset.** The converter's mean step is 1.168% at ff_hot_low and 1.210% at ff_passives_high against the plan's 0.9%, and one converter with its loads draws 397 to 522 uW against 330 uW. The duty detector's offset is -1.036% at ss_cold and -0.784% at ff_passives_high against 0.4% either way. All three are pending (duty-trim-step, converter-power, duty-det-offset) and belong to the matched converters' work.

**RF-CF gain.** 0.15 to 1.20% against the project's 15%, as at the three corners (pending, rfcf_gain).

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

The swing is the peak-to-peak of o0p - o0n over the second half of the record after the first 3 ns, so it is the ring's own differential swing and not the swing reference. Each crossing point is compared with tt at the same band and vctrl from the same run, because the swing differs between bands (0.55 V in band 0 and 0.75 V in band 7 at 0.8 V at tt in the CI run of cce2bb4) and the tt value moves with every change to the bias. The frequency is timed on the ring's own rising crossings, not on ph0, because a converter may not follow the ring at a crossing. The bench also prints vdd - vlow at each corner and every point's frequency and swing. These figures are not judged.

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

The figures below come from the crossbias bench in the run of `.ci/run` on a clean clone of cce2bb4, on the schematic with the estimated wire loads (the circuits of the crossings sweep above, 5109ccb). Frequencies are in MHz and swings in volts across the pair.

| Corner | vdd - vlow (V) | Band 0 at 0.8 V | Band 0 at 1.2 V | Band 7 at 0.8 V | Band 7 at 1.2 V | Swing, band 0 and band 7 at 0.8 V |
|---|---|---|---|---|---|---|
| tt | 0.674 | 526.0 | 678.7 | 939.3 | 1132.3 | 0.549, 0.754 |
| ss_cold | 0.641 | 463.4 | 623.9 | 841.4 | 1035.3 | 0.448, 0.616 |
| ff_hot_low | 0.640 | 630.1 | 758.5 | 1081.4 | 1223.6 | 0.680, 0.930 |
| ss_passives_low | 0.640 | 650.2 | 775.6 | 1074.6 | 1179.0 | 0.689, 0.980 |
| ff_passives_high | 0.708 | 394.1 | 567.5 | 801.9 | 1038.0 | 0.549, 0.657 |

| Row | Figure | Status |
|---|---|---|
| crossing_swing_low | 0.816 (ss_cold, band 0 at 0.8 V) | missed, pending |
| crossing_swing_high | 1.300 (ss_passives_low, band 7 at 0.8 V) | missed, pending |
| crossing_coverage_low | 650.18 MHz (ss_passives_low) | missed, pending |
| crossing_coverage_high | 1035.30 MHz (ss_cold) | met |
| crossing_backward_bands | 0 | met |
| op_fallbacks_crossbias | 0 | met |

Every point made cycles and every band tunes forwards. The swing reference holds within 5.1% of tt at every crossing, but the ring does not settle fully within a cycle, so the swing across the pair follows its node time constants: it falls to 0.82 of tt with slow devices and high passives, and rises to 1.30 with low passives. The rows judge the ring's swing, and no change of the ring was made for them. On the earlier bias, whose swing went as 1 / (mu R), the same bench gave 0.624 and 5.35 and band 7 stalled near 100 MHz at ss_passives_low (commit ff57f1c). The bench's first scratch run stopped on the count of a slow point's longer run (doc/failures/crossbias-slow-ring-count.md).

## How this page was made

Everything above this section, apart from the crossbias bench's section, was written from the logs of the run in build/crossings. The sections below were generated by `make crossings` (ketzo/crossings.py) from build/crossings.log and build/crossings/spec/table.md of the same run, and are reproduced unchanged.

## Rows judged by signoff at these corners

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached, all bands (transistors, oscillator bench) | at most 600 | 649.84 | MHz | ss_passives_low | 392.79 | 649.84 | missed on the schematic |
| Highest frequency reached, all bands (transistors, oscillator bench) | at least 800 | 1034 | MHz | ss_cold | 1034 | 1222.8 | met on the schematic |
| Least overlap of adjacent bands, share of the smaller span (transistors, oscillator bench) | at least 10 | 45.71 | % | ff_hot_low | 45.71 | 66.22 | met on the schematic |
| phase_err wrong in any of fb 2 ns early, 100 ps early, aligned, 100 ps late, 2 ns late (transistors, PFD flag bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Pole of the oscillator's response to a 20 mV vctrl step, least of bands 0 and 7, where the least over all bands lay at every corner (transistors, oscillator bench) | at least 60 | 58.6 | MHz | ss_passives_low | 58.6 | 75.1 | missed on the schematic |
| Frequency gain of the ring's RF-CF network at equal tail current, band 4 at vmid, against the same ring without it (transistors, oscillator bench) | at least 15 | 0.15 | % | ss_passives_low | 0.15 | 1.2 | missed on the schematic |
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
| ngspice_cpu_s | 52.8 | 59 | 54.9 | 47.6 |

### cml2cmos

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| duty_pct_code0 | 42.766 | 42.535 | 45.266 | 41.541 |
| duty_pct_code7 | 48.497 | 50.64 | 50.526 | 49.909 |
| duty_pct_code8 | 49.277 | 51.788 | 51.272 | 51.085 |
| duty_pct_code15 | 55.229 | 60.05 | 56.57 | 59.694 |
| duty_step_pct | 0.8308 | 1.1676 | 0.7536 | 1.2102 |
| duty_step_7_8_pct | 0.7803 | 1.1483 | 0.7462 | 1.1754 |
| trim_down_pct | 6.121 | 8.6787 | 5.6338 | 8.9555 |
| trim_up_pct | 6.3416 | 8.8359 | 5.6704 | 9.1971 |
| duty_spread_pct | 0.0314 | 0.0084 | 0.0079 | 0.0318 |
| delay_ps | 794.46 | 596.39 | 707.74 | 562.6 |
| power_uw | 396.75 | 486.4 | 468.22 | 522.3 |
| band | 4 | 3 | 2 | 5 |
| vctrl_v | 1.0667 | 0.8431 | 0.9442 | 1.0452 |
| op_fallbacks | 0 | 0 | 0 | 0 |
| op_stepped | 0 | 0 | 0 | 4 |
| op_stepped_s | 0 | 0 | 0 | 159.8 |
| ngspice_cpu_s | 96.3 | 105 | 124.8 | 239.4 |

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
| ngspice_cpu_s | 63.9 | 67.9 | 65.9 | 77.5 |

### pfdflag

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| flag_errors | 0 | 0 | 0 | 0 |
| flag_late_high | 1 | 1 | 1 | 1 |
| flag_early_high | 1 | 1 | 1 | 1 |
| flag_zero_high | 0 | 0 | 0 | 0 |
| op_fallbacks | 0 | 0 | 0 | 0 |
| op_stepped | 0 | 5 | 5 | 0 |
| op_stepped_s | 0 | 80 | 93.6 | 0 |
| ngspice_cpu_s | 27.3 | 31.2 | 37.5 | 37.3 |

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
| op_stepped_s | 0 | 21.3 | 21.7 | 0 |
| ngspice_cpu_s | 18.8 | 14.6 | 14.7 | 21.1 |

### startup

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| vbn_start_us_power_on | 2.319 | 0.3221 | 0.29 | 0.5236 |
| vbs_start_us_power_on | 0.748 | 0.3201 | 0.3854 | 0.5745 |
| vlow_start_us_power_on | 0.4433 | 0.2328 | 0.2342 | 0.36 |
| vmid_start_us_power_on | 1.475 | 0.8024 | 0.8204 | 1.193 |
| vpl_start_us_power_on | 2.192 | 0.3203 | 0.4343 | 0.5822 |
| dead_lines_power_on | 0 | 0 | 0 | 0 |
| vbn_start_us_relock | 2.315 | 0.01977 | 0.2696 | 0.02786 |
| vbs_start_us_relock | 0 | 0.01847 | 0.0189 | 0.03028 |
| vlow_start_us_relock | 0 | 0 | 0 | 0 |
| vmid_start_us_relock | 1.473 | 0.8014 | 0.8185 | 1.191 |
| vpl_start_us_relock | 2.189 | 0.02769 | 0.1851 | 0.03687 |
| dead_lines_relock | 0 | 0 | 0 | 0 |
| ring_first_edge_ns | 1001 | 536.1 | 1002 | 1003 |
| ring_kick_to_edge_ns | 1.466 | -463.9 | 2.427 | 2.537 |
| ring_steps_per_cycle_min | 30 | 24 | 18 | 39 |
| ph0_period_ns | 1.416 | 1.091 | 1.094 | 1.368 |
| fb_period1_cycles | 3 | 16 | 16 | 16 |
| fb_period2_cycles | 16 | 16 | 16 | 16 |
| fb_first_edge_ph0 | 1 | 5 | 6 | 5 |
| fb_period_error_cycles | 13 | 0 | 0 | 0 |
| vbn_start_us | 2.319 | 0.3221 | 0.29 | 0.5236 |
| vbs_start_us | 0.748 | 0.3201 | 0.3854 | 0.5745 |
| vlow_start_us | 0.4433 | 0.2328 | 0.2342 | 0.36 |
| vmid_start_us | 1.475 | 0.8024 | 0.8204 | 1.193 |
| vpl_start_us | 2.192 | 0.3203 | 0.4343 | 0.5822 |
| bias_start_us | 2.319 | 0.8024 | 0.8204 | 1.193 |
| dead_lines | 0 | 0 | 0 | 0 |
| op_fallbacks | 0 | 0 | 0 | 0 |
| op_stepped | 1 | 1 | 1 | 1 |
| op_stepped_s | 2 | 1.1 | 1.3 | 1.6 |

### vco

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| fmin_mhz | 462.9 | 629.95 | 649.84 | 392.79 |
| fmax_mhz | 1034 | 1222.8 | 1177.7 | 1037.5 |
| overlap_min_pct | 63.46 | 45.71 | 47.29 | 66.22 |
| kvdd_mhz_per_v | -11.27 | -5.87 | 46.47 | -91.14 |
| drift_ppm_per_k | -188.5 | 256 | 118.8 | -145.3 |
| drift_to_hot_pct | -3.11 |  |  | -2.397 |
| drift_lock_to_hot_pct | -3.11 |  |  | -2.397 |
| drift_low_to_hot_pct | 0.928 |  |  | 3.968 |
| drift_high_to_hot_pct | -5.219 |  |  | -4.598 |
| lock_band | 5 | 2 | 2 | 5 |
| lock_vctrl_v | 0.9581 | 0.9784 | 0.9412 | 1.0454 |
| fine_down_pct | -11.62 | -8.4 | -6.67 | -17.78 |
| fine_up_pct | 11.65 | 8.72 | 9.78 | 9.41 |
| fine_ratio_min | 1.2302 | 1.1315 | 1.0971 | 1.2943 |
| converter_missed_points | 0 | 0 | 0 | 0 |
| servo_pole_min_mhz | 75.1 | 68.8 | 58.6 | 69.3 |
| rfcf_gain_pct | 0.99 | 0.16 | 0.15 | 1.2 |
| band0_low_mhz | 462.9 | 629.95 | 649.84 | 392.79 |
| band0_mid_mhz | 555.45 | 699.91 | 719.38 | 483.56 |
| band0_high_mhz | 623.27 | 758.13 | 774.88 | 567.41 |
| band0_servo_pole_mhz | 94.2 | 95.1 | 105 | 69.3 |
| band1_low_mhz | 503.3 | 679.67 | 697.01 | 437.35 |
| band1_high_mhz | 669.21 | 812.22 | 825.64 | 619.55 |
| band2_low_mhz | 547.61 | 733.33 | 748.08 | 484.91 |
| band2_high_mhz | 718.62 | 870.35 | 879.95 | 675.73 |
| band3_low_mhz | 595.73 | 791.99 | 803.72 | 537.27 |
| band3_high_mhz | 772.3 | 933.21 | 938.13 | 736.99 |
| band4_low_mhz | 649.32 | 856.41 | 864.79 | 595.08 |
| band4_high_mhz | 831.15 | 1001.4 | 1000.3 | 803.95 |
| band5_low_mhz | 709.17 |  |  | 660.09 |
| drift_to_cold_pct |  | -4.223 | -1.959 |  |
| drift_lock_to_cold_pct |  | -4.223 | -1.959 |  |
| drift_low_to_cold_pct |  | -9.518 | -6.065 |  |
| drift_high_to_cold_pct |  | -0.842 | 1.905 |  |
| band2_mid_mhz |  | 808.09 | 821.62 |  |

## Runs that printed no figures

None.
