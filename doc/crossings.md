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

The figures on this page come from one run of `KETZO_WORKERS=3 make crossings JOBS=2` in a checkout of commit 2fd846a, the ring with both tails at 1.25 times their first split sizes, the band mirror's base at 228 um and the servo amplifier's bias at 12.4 um, on the held start, the filtered vbs, vlow and vmid and the 5/9 vmid divider. It ran on 2026-12-24 from 20:38 to 21:16 UTC, 38 minutes of wall time, on an 8-core machine that two model benches were also using. Every figure is from the schematic with the estimated wire loads. Nothing is extracted yet.

The sections above "Rows judged by signoff at these corners" were written from the command logs of that run. The earlier run (make crossings on 6f17c1f, before the split tail) is replaced by this one.

## Results

The table gives every figure of this run that bears on a row of the specification, a project row or a plan budget. "no figure" marks a bench that failed at that corner. Rows marked "project" or "plan" are the project's own rows or the plan's budgets, not the specification's.

| Row | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | Bench |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.8 V (MHz) | at most 600 | no figure | no figure | no figure | no figure | vco |
| Highest frequency, band 7 at 1.2 V (MHz) | at least 800 | no figure (968.5 before it stopped) | no figure | no figure | no figure (947.6 before it stopped) | vco |
| Least servo pole over the bands (MHz) | project: at least 60 | no figure (59.7 in band 7 before it stopped) | no figure | no figure | no figure (55.0 to 57.5 in bands 4 to 7) | vco |
| Every bias line within 1% after en, from power-on (us) | project: at most 2 | 2.622 (missed) | 0.966 | no figure | 1.314 | startup |
| First fb periods after en, error (ph0 cycles) | project: 0 | 0 | 0 | no figure | 0 | startup |
| phase_err wrong, fb 2 ns early to 2 ns late | project: 0 | 0 | 0 | 0 | 0 | pfdflag |
| Static phase error, one run without mismatch (ps) | at most 100 over 8 mismatch samples, not judged here | 29.1 | 39.0 | 56.4 | 28.7 | pfdcp |
| Divider count errors, N = 12, 14 and 16 at 800 and 1600 MHz | none of its own | 0 | 0 | 0 | 0 | divider |
| Converter mean trim step (%) | plan: at most 0.9 | 0.919 (missed) | no figure | no figure | 1.313 (missed) | cml2cmos |
| Converter trim step from code 7 to 8 (%) | plan: at most 0.9 | 0.854 | no figure | no figure | 1.281 (missed) | cml2cmos |
| Trim reach down and up (%) | plan: at least 5 | 6.71, 7.07 | no figure | no figure | 9.72, 9.97 | cml2cmos |
| Power of one converter with its loads (uW) | plan: 330 | 399.1 (missed) | no figure | no figure | 522.0 (missed) | cml2cmos |
| Duty spread of the ten outputs at the mid code, no mismatch (%) | plan: 0.5 under mismatch | 0.049 | no figure | no figure | 0.023 | cml2cmos |
| Duty detector offset (%) | plan: at most 0.4 either way | -1.036 (missed) | -0.316 | +0.384 | -0.784 (missed) | duty_det |

The vco runs that stopped printed a frequency for some tuning points first, in the order their decks ended. These are not bench figures and no row is judged on them, but they show where each run went. The values are from each run's command.log, in MHz at vctrl = 0.8, 1.0 and 1.2 V, with the servo pole of the 1.0 V step where it ran.

| Band | ss_cold | ff_hot_low | ff_passives_high |
|---|---|---|---|
| 0 | none | 598.4, none, 640.9 | none |
| 1 | none | 628.0, none, 641.2 | none |
| 2 | none, none, 651.0 | 614.7, none, 555.0 | none |
| 3 | none, 639.7, 701.6; pole 72.2 | 457.1, 441.0, 440.8; pole 102.8 | none, none, 658.9 |
| 4 | none, 694.4, 757.1; pole 69.4 | 385.0, 398.3, 401.8; pole 131.1 | none, 637.1, 718.5; pole 57.5 |
| 5 | 661.3, 755.7, 818.8; pole 67.0 | 359.1, 370.1, 368.8; pole 116.3 | none, 700.2, 785.1; pole 56.5 |
| 6 | 726.1, 825.4, 888.5; pole 64.4 | 327.0, 336.4, none; pole 149.5 | 667.5, 772.3, 860.5; pole 56.8 |
| 7 | 801.7, 906.2, 968.5; pole 59.7 | none, 310.1, none; pole 27.2 | 744.2, 856.3, 947.6; pole 55.0 |

At ss_passives_low the vco bench printed only band 0 at 1.0 V, 210.7 MHz.

## Failures and missed rows

All four vco runs stopped, and the cause is one: the swing reference is half of iref through a res_high_po resistor, and iref comes from a constant-gm reference, so iref times R goes as T^1.5 / R. The startup bench of the same run gives vlow at its final value: vdd - vlow is 1.17 V at ff_hot_low, 0.43 V at ss_cold and 0.42 V at ff_passives_high, against 0.68 V at tt. Too much swing leaves the ring cells no headroom, and too little leaves the ring swinging below the vco bench's full-swing check.

**vco at ss_cold and ff_passives_high** (build/crossings/spec/vco/ss_cold and ff_passives_high). Both stopped at their first servo deck, band 0 at vctrl = 1.0 V, with the ring swinging 0.397 and 0.394 V peak to peak across the pair after start-up, under the 0.45 V of vco.check_started. The ring runs, but at -40 C its swing reference is 0.42 to 0.43 V. The points that ran before it stopped tune forwards and reach 968.5 and 947.6 MHz in band 7 at 1.2 V. At ff_passives_high the servo poles that ran are 55.0 to 57.5 MHz in bands 4 to 7, against the project's 60 MHz, and at ss_cold 59.7 MHz in band 7.

**vco at ff_hot_low** (build/crossings/spec/vco/ff_hot_low). The bands tune backwards above band 1: band 2 falls from 614.7 MHz at 0.8 V to 555.0 MHz at 1.2 V, and band 7 runs at 310.1 MHz at 1.0 V. The bench stopped on the servo fit in band 7, whose time constant (21.3 ns) outran its record. With a 1.17 V swing reference at 1.71 V the tails and pairs have no headroom, so more tail current slows the ring.

**vco, cml2cmos and startup at ss_passives_low** (build/crossings/spec/*/ss_passives_low). The vco bench found band 0 at 1.0 V at 210.7 MHz and stopped at the next servo pair with 10 ring edges where it needs 12. The cml2cmos bench's first run (band 3 at 1.0 V) made no ring cycle after 4 ns, and the startup bench counted one fb edge where it needs three. The cause is the one at ff_hot_low: low passives raise iref times R.

**cml2cmos at ff_hot_low** (build/crossings/spec/cml2cmos/ff_hot_low). Its first run made 2 ring cycles after 4 ns, so it gave no figure, for the same reason.

**startup at ss_cold** (build/crossings/spec/startup/ss_cold). vmid comes within 1% 2.622 us after en, against the project's 2 us, because the vmid filter's bypass is weak at mid-rail there (doc/failures/startup-vmid-cold.md). The other lines settle by 1.69 us.

**Converter trim step, power, and duty detector offset.** The converter's mean step is 0.919% at ss_cold and 1.313% at ff_passives_high against the plan's 0.9%, and one converter with its loads draws 399.1 and 522.0 uW against 330 uW. The duty detector's offset is -1.036% at ss_cold and -0.784% at ff_passives_high against 0.4% either way. All three are pending (duty-trim-step, converter-power, duty-det-offset) and belong to the matched converters' work.

## Results not obtained

signoff's own table below marks the vco and startup rows "not measured" because some of their runs gave no value.

| Bench | Corner | Not obtained | Why |
|---|---|---|---|
| vco | all four | every figure | the ring swings under the full-swing check at -40 C, and loses its headroom at ff_hot_low and ss_passives_low |
| cml2cmos | ff_hot_low, ss_passives_low | every figure | the ring made 2 and 0 cycles in the first run |
| startup | ss_passives_low | every figure | one fb edge, three needed |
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

The figures below come from `signoff sim signoff/ketzo.toml crossbias --corner tt` on commit ff57f1c with `KETZO_WORKERS=2`, on the schematic with the estimated wire loads. The run took 501.7 s of ngspice CPU (13 decks) and about 6 minutes of wall time beside other simulations, and 115.5 s of the CPU went to gmin stepping of the two operating points at ss_cold. Frequencies are in MHz and swings in volts across the pair.

| Corner | vdd - vlow (V) | Band 0 at 0.8 V | Band 0 at 1.2 V | Band 7 at 0.8 V | Band 7 at 1.2 V | Swing, band 0 and band 7 at 0.8 V |
|---|---|---|---|---|---|---|
| tt | 0.661 | 537.5 | 653.0 | 976.2 | 1125.1 | 0.572, 0.778 |
| ss_cold | 0.426 | 430.8 | 562.2 | 802.7 | 969.8 | 0.368, 0.515 |
| ff_hot_low | 1.170 | 597.5 | 639.3 | 295.5 | 298.0 | 1.211, 3.181 |
| ss_passives_low | 1.193 | 200.0 | 213.0 | 102.7 | 102.0 | 3.064, 3.317 |
| ff_passives_high | 0.424 | 370.1 | 510.0 | 744.3 | 947.9 | 0.374, 0.485 |

| Row | Figure | Status |
|---|---|---|
| crossing_swing_low | 0.624 (ss_cold, band 0 at 0.8 V) | missed, pending |
| crossing_swing_high | 5.353 (ss_passives_low, band 0 at 0.8 V) | missed, pending |
| crossing_coverage_low | 597.49 MHz (ff_hot_low) | met |
| crossing_coverage_high | 102.05 MHz (ss_passives_low) | missed, pending |
| crossing_backward_bands | 1 (band 7 at ss_passives_low) | missed, pending |
| op_fallbacks_crossbias | 0 | met |

Every point made cycles. At ss_passives_low, and in band 7 at ff_hot_low, the ring swings nearly rail to rail (3.1 to 3.3 V across the pair), and band 7 runs at 100 to 300 MHz and barely moves over the window. The cause is the one given under Failures and missed rows, the swing reference following 1 / (mu R). The bench's first scratch run stopped on the count of a slow point's longer run (doc/failures/crossbias-slow-ring-count.md).

## How this page was made

Everything above this section, apart from the crossbias bench's section, was written from the logs of the run in build/crossings. The sections below were generated by `make crossings` (ketzo/crossings.py) from build/crossings.log and build/crossings/spec/table.md of the same run, and are reproduced unchanged.

## Rows judged by signoff at these corners

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached, all bands (transistors, oscillator bench) | at most 600 |  | MHz |  |  |  | not measured |
| Highest frequency reached, all bands (transistors, oscillator bench) | at least 800 |  | MHz |  |  |  | not measured |
| Least overlap of adjacent bands, share of the smaller span (transistors, oscillator bench) | at least 10 |  | % |  |  |  | not measured |
| phase_err wrong in any of fb 2 ns early, 100 ps early, aligned, 100 ps late, 2 ns late (transistors, PFD flag bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Pole of the oscillator's response to a 20 mV vctrl step, least over the bands (transistors, oscillator bench) | at least 60 |  | MHz |  |  |  | not measured |
| Operating points that fell back to the transient one (vco bench) | at most 0 |  |  |  |  |  | not measured |
| Operating points that fell back to the transient one (divider bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Operating points that fell back to the transient one (cml2cmos bench) | at most 0 |  |  |  |  |  | not measured |
| Operating points that fell back to the transient one (duty_det bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Operating points that fell back to the transient one (pfdflag bench) | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| vbn, vbs, vlow, vmid and vpl within 1% of their final values after en from power-on, and after lf_preset rises with vctrl at 0 V, with no .ic or .nodeset on a bias line; a line that never starts counts as the run's length (transistors, startup bench) | at most 2 |  | us |  |  |  | not measured |
| Largest \|period - N\| over the first two fb periods after the ring starts from rest on the risen bias, N = 16, in ph0 cycles (transistors, startup bench) | at most 0 |  |  |  |  |  | not measured |
| Operating points that fell back to the transient one (startup bench) | at most 0 |  |  |  |  |  | not measured |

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
| shared_runs | 0 | 0 | 0 | 0 |
| ngspice_cpu_s | 50.9 | 49.7 | 48.4 | 51.9 |

### cml2cmos

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| duty_pct_code0 | 42.271 |  |  | 40.946 |
| duty_pct_code7 | 48.556 |  |  | 50.029 |
| duty_pct_code8 | 49.41 |  |  | 51.31 |
| duty_pct_code15 | 56.05 |  |  | 60.638 |
| duty_step_pct | 0.9186 |  |  | 1.3128 |
| duty_step_7_8_pct | 0.8544 |  |  | 1.2806 |
| trim_down_pct | 6.7114 |  |  | 9.7232 |
| trim_up_pct | 7.0673 |  |  | 9.9683 |
| duty_spread_pct | 0.0486 |  |  | 0.0234 |
| delay_ps | 798.62 |  |  | 566.93 |
| power_uw | 399.12 |  |  | 521.99 |
| band | 5 |  |  | 6 |
| vctrl_v | 1.1144 |  |  | 1.0702 |
| op_fallbacks | 0 |  |  | 0 |
| op_stepped | 7 |  |  | 0 |
| op_stepped_s | 304.1 |  |  | 0 |
| shared_runs | 0 |  |  | 0 |
| ngspice_cpu_s | 478.7 |  |  | 201.3 |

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
| shared_runs | 0 | 0 | 0 | 0 |
| ngspice_cpu_s | 58.6 | 56.8 | 56.3 | 62.6 |

### pfdflag

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| flag_errors | 0 | 0 | 0 | 0 |
| flag_late_high | 1 | 1 | 1 | 1 |
| flag_early_high | 1 | 1 | 1 | 1 |
| flag_zero_high | 0 | 0 | 0 | 0 |
| op_fallbacks | 0 | 0 | 0 | 0 |
| op_stepped | 5 | 5 | 0 | 0 |
| op_stepped_s | 204.9 | 143.2 | 0 | 0 |
| shared_runs | 0 | 0 | 0 | 0 |
| ngspice_cpu_s | 86.4 | 68.8 | 66.7 | 76.2 |

### pfdcp

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| icp_up_ua_0p8 | 6.87 | 20.89 | 20.44 | 6.49 |
| icp_dn_ua_0p8 | 8.887 | 27.64 | 28.5 | 8.462 |
| static_err_0p8_ps | 11.33 | 19.11 | 18.74 | 15.15 |
| icp_up_ua_1p0 | 7.545 | 22.18 | 22.39 | 7.394 |
| icp_dn_ua_1p0 | 9.28 | 28.64 | 29.85 | 9.086 |
| static_err_1p0_ps | 20.26 | 23.46 | 25.2 | 26.62 |
| reset_pulse_ps | 259.8 | 203.4 | 273.8 | 160.2 |
| icp_up_ua_1p2 | 6.501 | 21.39 | 21.18 | 7.522 |
| icp_dn_ua_1p2 | 8.573 | 28.36 | 29.34 | 9.223 |
| static_err_1p2_ps | 29.12 | 38.95 | 56.4 | 28.74 |
| static_phase_err_ps | 29.12 | 38.95 | 56.4 | 28.74 |
| op_fallbacks | 0 | 0 | 0 | 0 |
| op_stepped | 0 | 3 | 3 | 0 |
| op_stepped_s | 0 | 58 | 60.8 | 0 |
| shared_runs | 0 | 0 | 0 | 0 |
| ngspice_cpu_s | 47.9 | 54.3 | 57.6 | 64.4 |

### startup

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| vbn_start_us_power_on | 1.686 | 0.5694 |  | 0.2544 |
| vbs_start_us_power_on | 0.4596 | 0.5741 |  | 0.3035 |
| vlow_start_us_power_on | 0.5267 | 0.7875 |  | 0.3019 |
| vmid_start_us_power_on | 2.622 | 0.8428 |  | 1.314 |
| vpl_start_us_power_on | 0.8376 | 0.966 |  | 0.3077 |
| dead_lines_power_on | 0 | 0 |  | 0 |
| vbn_start_us_relock | 1.682 | 0.0155 |  | 0.03348 |
| vbs_start_us_relock | 0.03903 | 0.03324 |  | 0.03479 |
| vlow_start_us_relock | 0 | 0.08711 |  | 0 |
| vmid_start_us_relock | 2.62 | 0.8417 |  | 1.312 |
| vpl_start_us_relock | 0.5038 | 0.1824 |  | 0.03968 |
| dead_lines_relock | 0 | 0 |  | 0 |
| ring_first_edge_ns | 1002 | 690.7 |  | 1003 |
| ring_kick_to_edge_ns | 1.802 | -309.3 |  | 2.919 |
| ring_steps_per_cycle_min | 25 | 40 |  | 44 |
| ph0_period_ns | 1.513 | 2.515 |  | 1.522 |
| fb_period1_cycles | 16 | 16 |  | 16 |
| fb_period2_cycles | 16 | 16 |  | 16 |
| fb_first_edge_ph0 | 4 | 11 |  | 5 |
| fb_period_error_cycles | 0 | 0 |  | 0 |
| vbn_start_us | 1.686 | 0.5694 |  | 0.2544 |
| vbs_start_us | 0.4596 | 0.5741 |  | 0.3035 |
| vlow_start_us | 0.5267 | 0.7875 |  | 0.3019 |
| vmid_start_us | 2.622 | 0.8428 |  | 1.314 |
| vpl_start_us | 0.8376 | 0.966 |  | 0.3077 |
| bias_start_us | 2.622 | 0.966 |  | 1.314 |
| dead_lines | 0 | 0 |  | 0 |
| op_fallbacks | 0 | 0 |  | 0 |
| op_stepped | 1 | 0 |  | 1 |
| op_stepped_s | 1 | 0 |  | 0.9 |

### vco

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|

## Runs that printed no figures

- cml2cmos at ff_hot_low: failed or did not finish (see build/crossings)
- cml2cmos at ss_passives_low: failed or did not finish (see build/crossings)
- startup at ss_passives_low: failed or did not finish (see build/crossings)
- vco at ss_cold: failed or did not finish (see build/crossings)
- vco at ff_hot_low: failed or did not finish (see build/crossings)
- vco at ss_passives_low: failed or did not finish (see build/crossings)
- vco at ff_passives_high: failed or did not finish (see build/crossings)
