# Run times

## CI run of cce2bb4

A run of `.ci/run` on a clean clone of cce2bb4, with an empty HOME on this 8-core machine with 24 GB (2026-12-25, schematic), with nothing else running, ended after 31 minutes 26 seconds (`time`), printed "CI took 31 minutes" and "ngspice CPU of 124 bench runs: 206.0 minutes", and gave SIGNOFF OPEN for ketzo and ring_core with every miss on the pending list. The CPU is 6 minutes over the 200 minutes that CI aims at, and within its 45 minutes of wall time.

The commit adds the two runs of the vpl step deck to the model bench's jitter estimate (3.0, 2.6 and 3.4 minutes of CPU at tt, ss and ff, 9.0 in all) and puts the replica at twice a ring cell. The benches' other runs came to 183.7 minutes, against 195.0 in the run of 3dbf861 below. Most of the difference is in the phases bench at ss (9.6 against 13.1 minutes) and the vco bench at ff (17.2 against 19.7). Why they took less was not looked into.

The table gives each bench's ngspice CPU in minutes, from the ngspice_cpu_s lines of the bench logs, and the operating points that stepped. The pump fault's reruns (13.3 minutes) are in the total printed by `.ci/run` but not in the table.

| Bench | tt | ss | ff | Operating points stepped (tt, ss, ff) |
|---|---|---|---|---|
| model | 18.7 | 15.3 | 20.4 | 16, 10, 35 |
| loop | 12.6 | 11.7 | 16.2 | 1, 1, 7 |
| vco | 11.9 | 10.2 | 17.2 | 2, 0, 8 |
| phases (16 samples a corner) | 6.3 | 9.6 | 9.6 | 0, 0, 0 |
| crossbias (tt and the four crossings) | 7.6 | | | 2 |
| pfdcp (8 samples a corner) | 2.0 | 2.5 | 2.0 | 0, 24, 1 |
| startup | 1.8 | 1.4 | 1.9 | 1, 1, 1 |
| cml2cmos | 1.3 | 1.9 | 1.9 | 0, 0, 0 |
| duty_det | 0.9 | 0.9 | 1.1 | 0, 0, 0 |
| divider | 0.7 | 0.8 | 1.0 | 0, 0, 0 |
| pfdflag | 0.4 | 0.7 | 1.0 | 0, 5, 0 |
| bias | 0.3 | 0.3 | 0.6 | 14, 16, 18 |

## CI run of 3dbf861

A run of `.ci/run` on a clean clone of 3dbf861, with an empty HOME on this 8-core machine with 24 GB (2026-12-25, schematic), ended with exit 0 after 2062 s (34 minutes), printed "CI took 34 minutes" and "ngspice CPU of 124 bench runs: 208.0 minutes", and gave SIGNOFF OPEN for ketzo and ring_core with every miss on the pending list. The CPU is 8 minutes over the 200 minutes that CI aims at, and within its 45 minutes of wall time. One whole-transistor closed loop (make lock in another checkout, one ngspice run) went on beside it for the whole run.

The commit carries the new bias (the swing at 3/8 of vdd, the reference current from vdd / 2 over res_high_po), Rdeg at 0.6 kOhm, band 7's narrower segment, the resized reference amplifier and the first guesses on its source node and on the swing divider's foot. Before those guesses, the vco and model benches at ff took 57 and 63 minutes of CPU in scratch runs, because every operating point at ff and -40 C needed gmin or source stepping (doc/failures/oscillator-ff-cold-newton.md).

The table gives each bench's ngspice CPU in minutes, from the ngspice_cpu_s lines of the bench logs, and the operating points that stepped. The pump fault's reruns (13.0 minutes) are in the total printed by `.ci/run` but not in the table. The crossbias bench runs once, with tt and the four crossings in one run.

| Bench | tt | ss | ff | Operating points stepped (tt, ss, ff) |
|---|---|---|---|---|
| model | 17.1 | 14.2 | 17.4 | 18, 10, 35 |
| loop | 14.4 | 12.3 | 16.4 | 3, 1, 7 |
| vco | 13.4 | 9.3 | 19.7 | 3, 0, 8 |
| phases (16 samples a corner) | 6.6 | 13.1 | 8.2 | 0, 0, 0 |
| crossbias (tt and the four crossings) | 8.2 | | | 3 |
| pfdcp (8 samples a corner) | 1.9 | 2.0 | 2.2 | 0, 24, 1 |
| startup | 1.7 | 1.3 | 1.9 | 2, 1, 1 |
| cml2cmos | 1.2 | 1.8 | 1.9 | 0, 0, 0 |
| duty_det | 1.1 | 1.2 | 1.3 | 0, 0, 0 |
| divider | 0.8 | 0.7 | 0.8 | 0, 0, 0 |
| pfdflag | 0.4 | 0.5 | 0.6 | 0, 5, 0 |
| bias | 0.3 | 0.3 | 0.6 | 14, 16, 18 |

The vco bench at ff is the largest item, 4.6 minutes of it in its vddlow deck (1.84 V), whose operating point still needs source stepping. The phases bench at ss ran 39 tries for its 16 samples, against 21 and 25 at tt and ff; why ss needed more was not looked into. `python3 -m ketzo.cputime build/signoff --decks`, which `.ci/run` prints at its end, gives each deck family's share.

## CI run of 0b94841

A run of `.ci/run` on a clean clone of 0b94841, with an empty HOME on this 8-core machine with 24 GB (2026-12-25, schematic), ended with exit 0 after 34 minutes 44 seconds (`time`), printed "CI took 34 minutes" and "ngspice CPU of 123 bench runs: 173.0 minutes", and gave SIGNOFF OPEN for ketzo and ring_core with every miss on the pending list. It is the first run in which every bench made its own runs: the deck store is gone, the loop bench measures its own lock band, servo, pump and filter and makes its own settling run and first 60 ns run, and the model bench makes neither. Every transient stops at a count of time points, and the runs of the checkout shared 8 slots, one a core. Beside it, one other ngspice run went on at times in its first 14 minutes: the end of a loop bench run at ff, then the test deck below.

A second run of `.ci/run` on a clean clone of 88143c1, which changes only documents and signoff/pending from 0b94841, ended with exit 0 after 38 minutes 12 seconds with 179.1 minutes of ngspice CPU and every figure the same to the printed digits, with nothing else running on the machine.

The table gives each bench's ngspice CPU in minutes, from the ngspice_cpu_s lines of the bench logs, and the operating points that stepped. The pump fault's reruns (8.2 minutes) are in the total printed by `.ci/run` but not in the table.

| Bench | tt | ss | ff | Operating points stepped (tt, ss, ff) |
|---|---|---|---|---|
| vco | 8.8 | 10.9 | 13.2 | 1, 12, 4 |
| model | 15.4 | 14.8 | 16.1 | 33, 21, 30 |
| loop | 12.3 | 11.7 | 24.9 | 2, 6, 7 |
| phases (16 samples a corner) | 5.7 | 5.1 | 5.7 | 0, 3, 0 |
| pfdcp (8 samples a corner) | 1.7 | 1.7 | 1.8 | 0, 24, 0 |
| startup | 1.4 | 1.3 | 2.0 | 1, 1, 2 |
| cml2cmos | 1.1 | 1.1 | 1.1 | 0, 0, 0 |
| duty_det | 0.9 | 0.9 | 1.0 | 0, 0, 0 |
| divider | 0.7 | 0.7 | 0.8 | 0, 0, 0 |
| pfdflag | 0.4 | 0.4 | 0.6 | 0, 5, 0 |
| bias | 0.2 | 0.2 | 0.3 | 16, 16, 17 |

The loop bench at ff is the largest item: its first 60 ns run and its transistor run took 6.8 and 10.5 minutes, most of it in source stepping of the whole loop's operating point after both gmin steppings had failed. With `.options gminsteps=0`, which goes straight to source stepping, the same first 60 ns deck took 194 s of CPU beside this CI run, against 478 s in a run of the loop bench at ff beside other benches, with the same first fb edge and frequency to every printed digit (one deck, schematic); that option is not in the benches yet.

### CPU by deck

`python3 -m ketzo.cputime build/signoff --decks` on the run's folder, which `.ci/run` prints at its end, gives the CPU of each deck family (its name with every number as #) at each corner, largest first. The pfdcp family holds the fault's reruns as well as the 8 samples.

| Bench | Deck | tt runs | tt CPU (min) | ss runs | ss CPU (min) | ff runs | ff CPU (min) |
|---|---|---|---|---|---|---|---|
| vco | band# | 8 | 6.73 | 8 | 8.57 | 8 | 10.83 |
| loop | transistor# | 1 | 5.01 | 1 | 4.24 | 1 | 10.46 |
| phases | try# | 19 | 5.67 | 17 | 5.13 | 20 | 5.72 |
| pfdcp | pfdcp | 19 | 4.32 | 23 | 5.16 | 17 | 3.82 |
| model | isf | 1 | 3.84 | 1 | 3.01 | 1 | 3.80 |
| loop | first_edge_early | 1 | 2.20 | 1 | 1.28 | 1 | 6.81 |
| model | osc_b# | 4 | 2.57 | 4 | 3.13 | 4 | 3.15 |
| loop | settle | 1 | 2.77 | 1 | 2.60 | 1 | 2.92 |
| model | osccold_b# | 2 | 3.22 | 2 | 4.07 | 0 | 0.00 |
| model | osc_b#_#mv | 4 | 1.23 | 5 | 1.83 | 4 | 3.64 |
| loop | osc_b#_#mv | 3 | 0.86 | 4 | 1.49 | 3 | 2.99 |
| startup | ring | 1 | 1.27 | 1 | 1.19 | 1 | 1.83 |
| model | oschot_b# | 2 | 1.97 | 0 | 0.00 | 2 | 1.82 |
| model | servo_b# | 1 | 0.97 | 1 | 1.38 | 1 | 1.40 |
| loop | servo_b# | 1 | 0.97 | 1 | 1.43 | 1 | 1.09 |
| duty_det | run# | 8 | 0.94 | 8 | 0.94 | 8 | 1.01 |
| vco | lock | 1 | 1.13 | 1 | 1.01 | 1 | 0.74 |
| cml2cmos | code# | 3 | 0.81 | 3 | 0.80 | 3 | 0.87 |
| divider | n#_#mhz | 6 | 0.69 | 6 | 0.68 | 6 | 0.79 |
| model | oscvddlow_b#_#mv | 1 | 0.35 | 1 | 0.43 | 1 | 0.97 |
| loop | osc_b# | 1 | 0.49 | 1 | 0.60 | 1 | 0.56 |
| vco | vddlow | 1 | 0.29 | 1 | 0.30 | 1 | 0.92 |
| model | edges | 1 | 0.53 | 1 | 0.43 | 1 | 0.48 |
| pfdflag | pfdflag | 1 | 0.37 | 1 | 0.36 | 1 | 0.57 |
| vco | band#_mid | 1 | 0.30 | 1 | 0.53 | 1 | 0.37 |
| vco | vddhigh | 1 | 0.30 | 1 | 0.45 | 1 | 0.34 |
| model | oscvddhigh_b#_#mv | 1 | 0.36 | 1 | 0.30 | 1 | 0.43 |
| cml2cmos | try# | 1 | 0.25 | 1 | 0.26 | 1 | 0.28 |
| model | window_m#c | 1 | 0.08 | 1 | 0.07 | 1 | 0.11 |
| model | window_#c | 2 | 0.14 | 1 | 0.06 | 1 | 0.07 |
| model | noise_bias | 1 | 0.08 | 1 | 0.02 | 1 | 0.13 |
| startup | power_on | 1 | 0.06 | 1 | 0.07 | 1 | 0.08 |
| startup | relock | 1 | 0.07 | 1 | 0.07 | 1 | 0.06 |
| bias | settle_slow | 1 | 0.06 | 1 | 0.07 | 1 | 0.06 |
| bias | vctrl_#mv | 4 | 0.04 | 4 | 0.04 | 4 | 0.08 |
| bias | settle | 1 | 0.04 | 1 | 0.04 | 1 | 0.04 |
| bias | noise | 1 | 0.02 | 1 | 0.02 | 1 | 0.05 |
| loop | divider_start | 1 | 0.02 | 1 | 0.02 | 1 | 0.02 |
| model | pump | 1 | 0.01 | 1 | 0.01 | 1 | 0.04 |
| loop | pump | 1 | 0.01 | 1 | 0.01 | 1 | 0.03 |
| bias | supply_low | 1 | 0.01 | 1 | 0.01 | 1 | 0.03 |
| bias | supply_bias_low | 1 | 0.01 | 1 | 0.01 | 1 | 0.03 |
| model | noise_pump | 1 | 0.01 | 1 | 0.01 | 1 | 0.03 |
| bias | temperature_cold | 1 | 0.01 | 1 | 0.01 | 1 | 0.01 |
| bias | supply_bias_high | 1 | 0.01 | 1 | 0.01 | 1 | 0.01 |
| model | divider_threshold | 1 | 0.01 | 1 | 0.01 | 1 | 0.01 |
| bias | supply_high | 1 | 0.01 | 1 | 0.01 | 1 | 0.01 |
| model | noise_divider | 1 | 0.01 | 1 | 0.01 | 1 | 0.01 |
| bias | temperature_hot | 1 | 0.01 | 1 | 0.01 | 1 | 0.01 |
| loop | filter | 1 | 0.00 | 1 | 0.00 | 1 | 0.00 |
| model | filter | 1 | 0.00 | 1 | 0.00 | 1 | 0.00 |
| model | noise_ring | 1 | 0.00 | 1 | 0.00 | 1 | 0.00 |

### What each cut saved

Each bench was cut and checked on its own, at one corner at a time, on this machine beside the other benches' work, and the notes named below hold the runs, the figures before and after and what was tried and not kept. The CPU of one deck moved by 10 to 30% with the machine's load in those runs, so the table compares the CI runs.

| Bench | Cut | CPU, CI run of a9cf605 or e57a8a4 (tt, ss, ff) | CPU, this run |
|---|---|---|---|
| phases | one run a sample wherever its first run lands within 3% of 800 MHz, shorter runs at 20 ps steps, start points refitted to the earlier runs, ff in band 3 where its operating point does not step (doc/converter.md, Run cost) | 32.1, 45.9, 89.3 | 5.7, 5.1, 5.7 |
| cml2cmos | the search run is the code 8 run, and the other codes run side by side | 4.2, 4.9, 10.8 | 1.1, 1.1, 1.1 |
| pfdcp | steps of 50 a cycle with a fine charge tolerance at the edges | 10.2, 10.0, 9.6 | 1.7, 1.7, 1.8 |
| pfdflag | steps of 50 a cycle and KLU | 1.2, 1.1, 1.4 | 0.4, 0.4, 0.6 |
| bias | the settling deck split into a fine early part and a coarse late part | 1.3, 1.3, 1.5 | 0.2, 0.2, 0.3 |
| vco | each band's points and its servo step in one ngspice process, the servo step in bands 0 and 7, where the least pole lay at every corner, and the middle point only in the bands that can hold the lock point (doc/ring_oscillator.md) | 16.7, 17.5, 26.7 | 8.8, 10.9, 13.2 |
| model | no settling or first 60 ns run, 14 of the 24 table points run and the rest fitted (model.band_table, within 0.05% of each point run), each band's points in one process, and the jitter estimate's shorter kick train and edges deck (doc/loop_model.md, doc/jitter.md) | 56.6, 55.4, 74.0 | 15.4, 14.8, 16.1 |
| loop | its own block points, a settling run on a breakpoint grid (50 ps steps around each reference edge, 200 ps between) and one first 60 ns run carried to the settled preset (doc/loop_timing.md) | 8.9, 7.8, 26.8, with the store's runs made by other benches | 12.3, 11.7, 24.9 |

### Figures against the earlier runs

Every figure of the README's results table was compared with the one the README gave before, from the runs of e57a8a4 and a9cf605. Coverage (fmin, fmax), overlap, fine ratio, the bias and startup figures, the phase margin, the calibration room and ramp, the supply jitter and the power came out the same to the printed digits. The others moved as follows. The jitter rows are model estimates on schematic measurements, the phase step error compares the schematic with the model, and the rest are schematic figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| Integrated jitter (ps) | 10.87 to 10.86 | 10.37 to 10.07 (-2.9%) | 12.37 to 12.40 |
| of which the ring (ps) | 5.68 to 5.67 | 5.74 to 5.19 (-9.6%) | 6.24 to 6.29 |
| Least servo pole (MHz) | 83.6 to 83.7 | 62.2 | 84.7 |
| Supply gain near 800 MHz (MHz/V) | -103.1 to -103.2 | -3.2 to -1.9 | -158.5 to -158.9 |
| Drift at fixed codes (ppm/K) | 1159.3 to 1156.9 | 459.9 to 452.0 | 367.8 to 365.2 |
| Model against transistors, phase step (%) | 4.8 to 5.0 | 8.6 | 3.3 to 4.1 |
| Static phase error, worst of 8 samples (ps) | 43.6 to 44.1 | 41.2 to 41.3 | 44.0 to 42.8 |
| Spacing error, worst of 16 samples (ps) | 40.6 to 40.0 | 54.1 to 53.7 | 30.6 |

The jitter stays within 5% at every corner. The ring's share at ss moved by 9.6% because the kicked ring's phase there keeps moving for more than two cycles after each kick, so its ISF fit is uncertain by about 10% with either kick train (doc/jitter.md). The supply gain at ss is 0.02 to 0.04% of the frequency over 50 mV either side, under what the runs resolve, and the lock point's middle run now comes from a plain frequency run rather than the late window of the servo's flat run. The model's step error at ff moved with the settling run's step grid and the carried first edge, within a percentage point.

## CI run of e57a8a4, stopped by hand

A run of `.ci/run` on a clean clone of e57a8a4 (the ring with both tails at 1.25 times their first split sizes and the model's drift table), with an empty HOME on this 8-core machine, was stopped by hand after about 50 minutes, because its model bench at ff had crashed: the drifted band 7 at 125 C no longer rose over the window, and the lock point's drift was taken from an Oscillator that refused it. a9cf605 mends that, and its own clean-clone run was still going when this was written. The table gives ngspice CPU in minutes and the operating points that stepped, summed over samples, from the command logs of the stopped run (its model bench at ff stopped early, and the run was stopped before its verdict). The benches' ngspice CPU adds up to 435.1 minutes, more than the 388.9 of 3a3c548: the model bench now runs the drift decks of two bands at three points at each far end of the range (six more decks at tt, two more at ss and ff), and the machine ran a crossings sweep and scratch benches beside the first half of the run.

| Bench | tt | ss | ff | Operating points stepped (tt, ss, ff) |
|---|---|---|---|---|
| vco | 16.6 | 16.6 | 24.9 | 1, 14, 5 |
| model | 48.9 | 47.5 | stopped, no figure | 35, 27, none |
| phases | 32.1 | 45.9 | 89.3 | 0, 15, 33 |
| pfdcp | 10.2 | 10.0 | 9.6 | 0, 24, 0 |
| loop | 8.9 | 7.8 | 26.8 | 2, 6, 8 |
| cml2cmos | 4.2 | 4.9 | 10.8 | 0, 1, 7 |
| startup | 1.9 | 1.8 | 2.5 | 1, 1, 2 |
| bias | 1.3 | 1.3 | 1.5 | 16, 16, 16 |
| pfdflag | 1.2 | 1.1 | 1.4 | 0, 0, 0 |
| duty_det | 1.1 | 1.1 | 1.2 | 0, 0, 0 |
| divider | 0.8 | 0.9 | 1.0 | 0, 0, 0 |

## CI run of 3a3c548

A run of `.ci/run` on a clean clone of 3a3c548 (the new bias guesses of 90a6e7c, circuits as 21d3c2a), with an empty HOME on this 8-core machine, ended with exit 0 after 3069 s and printed "CI took 51 minutes" and "ngspice CPU of 123 bench runs: 388.9 minutes". Its verdicts were SIGNOFF OPEN for ketzo and ring_core, and its row values were those of 21d3c2a to the printed digits but for the jitter at ss (11.9607 against 11.9595 ps). The table gives ngspice CPU in minutes and the operating points that stepped, as for 21d3c2a below.

| Bench | tt | ss | ff | Operating points stepped (tt, ss, ff) |
|---|---|---|---|---|
| vco | 16.1 | 15.8 | 23.3 | 6, 14, 12 |
| model | 38.7 | 39.9 | 50.5 | 17, 26, 42 |
| phases (16 samples a corner) | 21.4 | 25.4 | 44.8 | 3, 4, 20 |
| pfdcp (8 samples a corner) | 7.9 | 8.4 | 8.8 | 3, 24, 0 |
| loop | 8.1 | 7.1 | 7.9 | 1, 7, 12 |
| cml2cmos | 3.1 | 3.4 | 3.5 | 0, 0, 0 |
| startup | 1.7 | 1.7 | 2.4 | 1, 1, 2 |
| bias | 1.3 | 1.3 | 1.5 | 16, 16, 16 |
| pfdflag | 1.1 | 1.2 | 1.4 | 0, 0, 0 |
| duty_det | 1.0 | 0.9 | 1.0 | 0, 0, 0 |
| divider | 0.9 | 0.8 | 0.9 | 0, 0, 0 |

The stepped operating points fell from 447 to 229 and the ff benches cost less (vco 38.1 to 23.3 minutes, phases 56.7 to 44.8, model 65.7 to 50.5), yet the total barely moved, because the same decks at tt and ss printed 10 to 30% more CPU: the benches ran up to 16 ngspice processes on the 8 cores, and CPU time per deck rises under that load. CI is still past the 45 minutes it must keep to and far past the 200 minutes of ngspice CPU it aims at, which a 2-core machine would need to finish within its 120 minutes. The model bench's settling run and ISF run (about 17 and 13 minutes of wall time at tt) and the 48 phases samples are the largest items; cutting them, with the deck store removed, is the next work on CI time.

## CI run of 21d3c2a

The project's CI run of 21d3c2a (the vmid divider, the startup bench and the calibration at the measured vmid) failed after 4594 s, 77 minutes, on its spec rows (temperature_ramp at tt, and two pending rows that no longer failed). A run of `.ci/run` on a clean clone of the same commit on this 8-core machine took 3511 s, 59 minutes, with the same verdicts, and its benches printed 394 minutes of ngspice CPU, against 266 in the CI run of 610ae71 below. The table gives each bench's ngspice CPU in minutes from the ngspice_cpu_s lines of that clean-clone run, and the operating points that stepped from its op_stepped lines.

| Bench | tt | ss | ff | Operating points stepped (tt, ss, ff) |
|---|---|---|---|---|
| vco | 12.0 | 16.4 | 38.1 | 6, 36, 35 |
| model | 33.8 | 37.2 | 65.7 | 32, 59, 60 |
| phases (16 samples a corner) | 16.2 | 27.9 | 56.7 | 2, 32, 29 |
| pfdcp (8 samples a corner) | 7.8 | 7.3 | 8.3 | 0, 24, 24 |
| loop | 9.5 | 8.5 | 9.0 | 4, 16, 14 |
| cml2cmos | 3.7 | 5.4 | 9.0 | 0, 6, 6 |
| startup | 2.2 | 2.1 | 2.7 | 1, 1, 2 |
| bias | 1.2 | 1.3 | 1.4 | 16, 16, 16 |
| pfdflag | 1.2 | 1.2 | 2.0 | 0, 5, 5 |
| duty_det | 1.1 | 1.1 | 1.3 | 0, 0, 0 |
| divider | 0.8 | 0.8 | 0.9 | 0, 0, 0 |

The vco, model and phases benches at ss and ff grew most, and nearly every one of their operating points stepped, against 1 or 2 a bench in the run of 0487eea. The guesses of the bias lines were still those of the bias before 5bc2fa9; doc/failures/bias-guess-stepping.md gives the cause and the fix in 90a6e7c, which halved the CPU of 35 of these decks cut to their operating point. Each oscillator deck also spends about 9 s of CPU reading and expanding the netlist before its operating point (ngspice's acct figures on the ff band 4 deck with the benches' .spiceinit), which the runs of one bench repeat.

## CI run of ae0da28

One run of `.ci/run` on a clean clone of commit ae0da28, the split ring tail and full-scale replica, on the same 8-core machine (2026-12-24, schematic), printed "ngspice CPU of 120 bench runs: 274.0 minutes" and took 45 minutes 58 seconds (`time`), past the 45 minutes CI must keep to. Its verdict was SIGNOFF FAIL for ketzo, because one ss phases sample gave no figure (its search landed at the edge of the 2% band, which 610ae71 mends), and SIGNOFF OPEN for ring_core. The minutes below are read from the modification times of each bench's command files, from the first bench's start.

| Bench | Corner | Start (min) | End (min) | ngspice CPU (min) |
|---|---|---|---|---|
| vco | tt, ss, ff | 0 | 13, 15, 11 | 13.1, 16.5, 14.3 |
| model | tt, ss, ff | 0 | 17, 21, 21 | 25.4, 28.8, 33.4 |
| phases | 48 samples | 0 | 24 | |
| pfdcp | 24 samples | 22 | 26 | |
| loop | tt, ss, ff | 26 | 31, 30, 42 | 5.1, 3.8, 15.9 |
| bias, pfdflag, divider, duty_det, cml2cmos | | 26 to 27 | 27 to 30 | |

The CI run of 610ae71, which lands the phases search within 1.5%, ended SIGNOFF OPEN for ketzo and ring_core after 45 minutes 51 seconds (`time`) with "ngspice CPU of 120 bench runs: 265.9 minutes", every phases sample with a figure. Its figures outside the phases bench were those of ae0da28.

The loop bench at ff set C1 and C2 again after its first transistor run and made a second one of 8 minutes, which put it on the critical path. The model bench takes 17 to 21 minutes a corner against 16 to 17 on the earlier ring.

## CI run of 0487eea

The table below comes from one run of `.ci/run` on a clean clone of commit 0487eea, with an empty HOME and nothing beside the clone, on the same 8-core machine with 24 GB as the run of 41f817c below (AMD EPYC, 2026-12-23, schematic). 0487eea differs from 41f817c only in when a deck's minutes start (at its ngspice slot, not before it) and how long a bench waits for another bench's run of the same deck. `.ci/run` printed "CI took 33 minutes" and "ngspice CPU of 120 bench runs: 237.0 minutes"; the spec rows took 1805 s in signoff's report and the pump fault's reruns 179 s. Its verdicts were SIGNOFF OPEN for ketzo and ring_core, every op_fallbacks row at 0, every phases sample with a figure, and every row's value the same as in the run of 41f817c (signoff's values.csv of both runs compared line by line). Every bench made the same runs, copied the same decks and stepped the same operating points as in that run, and still printed 5 to 40% more ngspice CPU for them, so the same work costs this machine about a fifth more CPU from one run to the next. The columns are those of the table below.

| Bench | Corner | Runs | Start (min) | End (min) | Wall, longest (min) | Wall, sum (min) | ngspice CPU (min) | shared_runs | op_stepped | op_stepped_s (s) | op_fallbacks |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bias | ff | 1 | 23.2 | 23.5 | 0.2 | 0.2 | 0.2 | 0 | 15 | 12.7 | 0 |
| bias | ss | 1 | 23.1 | 23.3 | 0.2 | 0.2 | 0.2 | 0 | 14 | 8.9 | 0 |
| bias | tt | 1 | 23.0 | 23.2 | 0.2 | 0.2 | 0.2 | 0 | 14 | 10.8 | 0 |
| cml2cmos | ff | 1 | 24.1 | 26.5 | 2.4 | 2.4 | 2.4 | 0 | 0 | 0.0 | 0 |
| cml2cmos | ss | 1 | 24.0 | 26.6 | 2.6 | 2.6 | 2.6 | 0 | 0 | 0.0 | 0 |
| cml2cmos | tt | 1 | 23.9 | 26.2 | 2.3 | 2.3 | 2.3 | 0 | 0 | 0.0 | 0 |
| divider | ff | 1 | 23.9 | 24.7 | 0.8 | 0.8 | 0.8 | 0 | 0 | 0.0 | 0 |
| divider | ss | 1 | 23.5 | 24.2 | 0.8 | 0.8 | 0.8 | 0 | 0 | 0.0 | 0 |
| divider | tt | 1 | 23.3 | 24.1 | 0.8 | 0.8 | 0.8 | 0 | 0 | 0.0 | 0 |
| duty_det | ff | 1 | 25.3 | 26.3 | 1.0 | 1.0 | 1.0 | 0 | 0 | 0.0 | 0 |
| duty_det | ss | 1 | 24.7 | 25.7 | 1.0 | 1.0 | 1.0 | 0 | 0 | 0.0 | 0 |
| duty_det | tt | 1 | 24.2 | 25.3 | 1.1 | 1.1 | 1.0 | 0 | 0 | 0.0 | 0 |
| loop | ff | 1 | 22.8 | 30.1 | 7.3 | 7.3 | 7.3 | 12 | 7 | 89.4 | 0 |
| loop | ss | 1 | 22.4 | 27.1 | 4.7 | 4.7 | 4.7 | 12 | 1 | 0.0 | 0 |
| loop | tt | 1 | 22.4 | 27.9 | 5.5 | 5.5 | 5.5 | 12 | 1 | 0.0 | 0 |
| model | ff | 1 | 0.0 | 20.1 | 20.1 | 20.1 | 28.5 | 2 | 14 | 333.7 | 0 |
| model | ss | 1 | 0.0 | 18.5 | 18.5 | 18.5 | 24.4 | 2 | 2 | 6.0 | 0 |
| model | tt | 1 | 0.0 | 18.1 | 18.1 | 18.1 | 27.2 | 2 | 3 | 192.8 | 0 |
| pfdcp | ff | 8 | 21.6 | 23.1 | 0.8 | 6.3 | 6.2 | 0 | 1 | 16.7 | 0 |
| pfdcp | ss | 8 | 20.8 | 22.3 | 0.8 | 6.2 | 6.2 | 0 | 24 | 409.1 | 0 |
| pfdcp | tt | 8 | 20.0 | 21.5 | 0.8 | 5.9 | 5.9 | 0 | 0 | 0.0 | 0 |
| pfdflag | ff | 1 | 22.9 | 24.0 | 1.1 | 1.1 | 1.1 | 0 | 0 | 0.0 | 0 |
| pfdflag | ss | 1 | 22.9 | 23.9 | 1.0 | 1.0 | 1.0 | 0 | 0 | 0.0 | 0 |
| pfdflag | tt | 1 | 22.9 | 23.9 | 1.0 | 1.0 | 1.0 | 0 | 0 | 0.0 | 0 |
| phases | ff | 16 | 17.9 | 20.8 | 1.7 | 15.8 | 15.0 | 0 | 0 | 0.0 | 0 |
| phases | ss | 16 | 14.2 | 18.7 | 1.6 | 19.0 | 14.4 | 0 | 0 | 0.0 | 0 |
| phases | tt | 16 | 0.0 | 14.7 | 7.2 | 38.6 | 17.6 | 0 | 0 | 0.0 | 0 |
| vco | ff | 1 | 0.0 | 12.5 | 12.5 | 12.5 | 13.2 | 16 | 2 | 194.4 | 0 |
| vco | ss | 1 | 0.0 | 10.1 | 10.1 | 10.1 | 10.2 | 16 | 1 | 44.4 | 0 |
| vco | tt | 1 | 0.0 | 11.1 | 11.1 | 11.1 | 12.2 | 16 | 1 | 177.2 | 0 |

## CI run of 41f817c

The table below comes from one run of `.ci/run` on a clean clone of commit 41f817c, with an empty HOME and nothing beside the clone, on an 8-core machine with 24 GB (AMD EPYC, 2026-12-23, schematic). `.ci/run` printed "CI took 28 minutes" and "ngspice CPU of 120 bench runs: 199.8 minutes"; the whole script, package install included, took 28.1 minutes. Its verdicts were SIGNOFF OPEN for ketzo and ring_core, with every miss on the pending list, every op_fallbacks row at 0 at tt, ss and ff, every phases sample with a figure, and every figure of the CI run of 6606527 again to its printed digits.

The vco, model and loop benches share their common decks through the deck store (README, Decks that several benches share): shared_runs counts the decks a bench copied or waited for, and its ngspice CPU only the runs it made. The model bench makes the loop bench's settling run and first 60 ns transistor run, so the loop bench made one first-edge run and one transistor run at each corner. All ngspice runs of the checkout share 16 slots, one for each 1.5 GB of memory (doc/failures/ci-memory.md). Start and end are minutes from the first bench's start, read from the modification time of each run's command file and the last modification time of its files, so a wall time includes waiting for a shared core or slot. The table was made by a short script run by hand on the run's folder, which is not part of the project.

| Bench | Corner | Runs | Start (min) | End (min) | Wall, longest (min) | Wall, sum (min) | ngspice CPU (min) | shared_runs | op_stepped | op_stepped_s (s) | op_fallbacks |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bias | ff | 1 | 19.3 | 19.5 | 0.2 | 0.2 | 0.2 | 0 | 15 | 13.8 | 0 |
| bias | ss | 1 | 19.2 | 19.3 | 0.2 | 0.2 | 0.2 | 0 | 14 | 8.2 | 0 |
| bias | tt | 1 | 19.1 | 19.3 | 0.2 | 0.2 | 0.2 | 0 | 14 | 10.3 | 0 |
| cml2cmos | ff | 1 | 20.0 | 22.1 | 2.1 | 2.1 | 2.1 | 0 | 0 | 0.0 | 0 |
| cml2cmos | ss | 1 | 20.0 | 22.1 | 2.1 | 2.1 | 2.1 | 0 | 0 | 0.0 | 0 |
| cml2cmos | tt | 1 | 19.8 | 21.6 | 1.8 | 1.8 | 1.7 | 0 | 0 | 0.0 | 0 |
| divider | ff | 1 | 19.8 | 20.6 | 0.7 | 0.7 | 0.7 | 0 | 0 | 0.0 | 0 |
| divider | ss | 1 | 19.5 | 20.2 | 0.6 | 0.6 | 0.6 | 0 | 0 | 0.0 | 0 |
| divider | tt | 1 | 19.3 | 20.0 | 0.7 | 0.7 | 0.7 | 0 | 0 | 0.0 | 0 |
| duty_det | ff | 1 | 21.1 | 22.1 | 1.0 | 1.0 | 1.0 | 0 | 0 | 0.0 | 0 |
| duty_det | ss | 1 | 20.6 | 21.5 | 1.0 | 1.0 | 0.9 | 0 | 0 | 0.0 | 0 |
| duty_det | tt | 1 | 20.2 | 21.1 | 0.9 | 0.9 | 0.9 | 0 | 0 | 0.0 | 0 |
| loop | ff | 1 | 19.0 | 25.1 | 6.2 | 6.2 | 6.1 | 12 | 7 | 80.6 | 0 |
| loop | ss | 1 | 18.9 | 23.1 | 4.2 | 4.2 | 4.1 | 12 | 1 | 0.0 | 0 |
| loop | tt | 1 | 18.5 | 23.4 | 4.9 | 4.9 | 4.8 | 12 | 1 | 0.0 | 0 |
| model | ff | 1 | 0.0 | 15.8 | 15.8 | 15.8 | 24.1 | 2 | 14 | 280.9 | 0 |
| model | ss | 1 | 0.0 | 16.9 | 16.9 | 16.9 | 17.8 | 9 | 2 | 6.4 | 0 |
| model | tt | 1 | 0.0 | 15.8 | 15.8 | 15.8 | 22.3 | 2 | 3 | 152.5 | 0 |
| pfdcp | ff | 8 | 17.8 | 19.2 | 0.7 | 5.6 | 5.5 | 0 | 1 | 15.1 | 0 |
| pfdcp | ss | 8 | 17.1 | 18.5 | 0.7 | 5.4 | 5.3 | 0 | 24 | 347.8 | 0 |
| pfdcp | tt | 8 | 16.4 | 17.8 | 0.7 | 5.6 | 5.5 | 0 | 0 | 0.0 | 0 |
| pfdflag | ff | 1 | 19.1 | 20.0 | 0.9 | 0.9 | 0.9 | 0 | 0 | 0.0 | 0 |
| pfdflag | ss | 1 | 19.1 | 19.8 | 0.7 | 0.7 | 0.7 | 0 | 0 | 0.0 | 0 |
| pfdflag | tt | 1 | 19.1 | 19.8 | 0.8 | 0.8 | 0.8 | 0 | 0 | 0.0 | 0 |
| phases | ff | 16 | 13.8 | 17.1 | 1.6 | 14.9 | 13.5 | 0 | 0 | 0.0 | 0 |
| phases | ss | 16 | 10.7 | 14.9 | 1.4 | 17.1 | 12.4 | 0 | 0 | 0.0 | 0 |
| phases | tt | 16 | 0.0 | 11.4 | 4.1 | 27.6 | 13.8 | 0 | 0 | 0.0 | 0 |
| vco | ff | 1 | 0.0 | 9.0 | 9.0 | 9.0 | 10.5 | 16 | 2 | 175.3 | 0 |
| vco | ss | 1 | 0.0 | 9.0 | 9.0 | 9.0 | 10.3 | 9 | 1 | 33.7 | 0 |
| vco | tt | 1 | 0.0 | 9.3 | 9.3 | 9.3 | 10.1 | 16 | 1 | 153.4 | 0 |

The spec rows took 1508 s in signoff's report (25.1 minutes) and the pump fault's reruns of the pfdcp bench 163 s; the spec rows' runs in the table add up to 179.8 minutes of ngspice CPU, and the fault's 24 reruns the other 20.0. The unit tests took 10.5 s.

Against the CI run of 6606527 below: the model bench took 15.8 to 16.9 minutes of wall time against 25.7 to 29.2, the vco bench 9.0 to 9.3 against 18.1 to 19.7, and the loop bench started 18.5 to 19.0 minutes in, against 34.3 to 35.6, and took 4.2 to 6.2 minutes against 23.2 to 26.7. This machine ran the vco bench at tt alone in half the CPU of the machine of that run (doc/failures/ci-time-held-start.md), so about half of the gain is the machine's.

An earlier run of `.ci/run` on a clean clone of ccf69fa, the deck store without the slots, ended red after 28.8 minutes: the kernel killed the kicked-ring deck of the model bench at tt and ss for want of memory (doc/failures/ci-memory.md).

## CI run of 6606527

The table below comes from one run of `.ci/run` on a clean clone of commit 6606527, with an empty HOME and nothing beside the clone, on an 8-core machine (AMD EPYC at 2.0 GHz, 2026-12-23, schematic). `.ci/run` printed "CI took 69 minutes" and "ngspice CPU of 120 bench runs: 447.5 minutes"; the whole script, package install included, took 4200 s. Its verdicts were SIGNOFF OPEN for ketzo and ring_core, with every miss on the pending list, and every op_fallbacks row at 0 at tt, ss and ff.

signoff ran up to eight bench runs at once, and the vco, model and loop benches each keep up to three ngspice runs going side by side (`WORKERS` in ketzo/spice.py), one thread each. Start and end are minutes from the first bench's start, read from the creation time of each run's folder and the last modification time of its files, so a wall time includes waiting for a shared core. The ngspice CPU time is the sum of what each run's bench printed (ngspice_cpu_s), now printed by every bench and every mismatch sample; op_stepped and op_stepped_s count the operating points that needed gmin or source stepping and their seconds. The table was made by a short script run by hand on the run's folder, which is not part of the project.

| Bench | Corner | Runs | Start (min) | End (min) | Wall, longest (min) | Wall, sum (min) | ngspice CPU (min) | op_stepped | op_stepped_s (s) | op_fallbacks |
|---|---|---|---|---|---|---|---|---|---|---|
| bias | ff | 1 | 37.2 | 37.7 | 0.5 | 0.5 | 0.3 | 15 | 32.7 | 0 |
| bias | ss | 1 | 37.1 | 37.6 | 0.5 | 0.5 | 0.3 | 14 | 29.1 | 0 |
| bias | tt | 1 | 36.6 | 37.1 | 0.5 | 0.5 | 0.3 | 14 | 24.5 | 0 |
| cml2cmos | ff | 1 | 39.3 | 43.7 | 4.4 | 4.4 | 4.0 | 0 | 0.0 | 0 |
| cml2cmos | ss | 1 | 39.1 | 44.0 | 4.9 | 4.9 | 4.4 | 0 | 0.0 | 0 |
| cml2cmos | tt | 1 | 38.9 | 43.6 | 4.7 | 4.7 | 4.0 | 0 | 0.0 | 0 |
| divider | ff | 1 | 38.8 | 40.4 | 1.6 | 1.6 | 1.2 | 0 | 0.0 | 0 |
| divider | ss | 1 | 37.7 | 39.3 | 1.6 | 1.6 | 1.2 | 0 | 0.0 | 0 |
| divider | tt | 1 | 37.6 | 39.1 | 1.5 | 1.5 | 1.2 | 0 | 0.0 | 0 |
| duty_det | ff | 1 | 41.0 | 42.6 | 1.6 | 1.6 | 1.5 | 0 | 0.0 | 0 |
| duty_det | ss | 1 | 40.4 | 41.9 | 1.5 | 1.5 | 1.3 | 0 | 0.0 | 0 |
| duty_det | tt | 1 | 39.5 | 41.0 | 1.5 | 1.5 | 1.3 | 0 | 0.0 | 0 |
| loop | ff | 1 | 35.6 | 62.3 | 26.7 | 26.7 | 32.0 | 7 | 304.7 | 0 |
| loop | ss | 1 | 34.7 | 57.9 | 23.2 | 23.2 | 26.1 | 1 | 4.2 | 0 |
| loop | tt | 1 | 34.3 | 58.4 | 24.0 | 24.0 | 27.3 | 1 | 4.6 | 0 |
| model | ff | 1 | 0.0 | 29.2 | 29.2 | 29.2 | 30.3 | 11 | 340.3 | 0 |
| model | ss | 1 | 0.0 | 25.7 | 25.7 | 25.7 | 25.4 | 1 | 3.2 | 0 |
| model | tt | 1 | 0.0 | 28.7 | 28.7 | 28.7 | 29.1 | 2 | 259.8 | 0 |
| pfdcp | ff | 8 | 32.2 | 37.2 | 3.0 | 20.6 | 16.2 | 1 | 41.2 | 0 |
| pfdcp | ss | 8 | 30.5 | 34.2 | 2.0 | 14.9 | 14.8 | 0 | 0.0 | 0 |
| pfdcp | tt | 8 | 28.7 | 32.1 | 1.7 | 13.7 | 13.6 | 0 | 0.0 | 0 |
| pfdflag | ff | 1 | 36.4 | 39.5 | 3.1 | 3.1 | 2.0 | 0 | 0.0 | 0 |
| pfdflag | ss | 1 | 36.2 | 38.8 | 2.6 | 2.6 | 1.9 | 0 | 0.0 | 0 |
| pfdflag | tt | 1 | 36.1 | 38.8 | 2.8 | 2.8 | 1.8 | 0 | 0.0 | 0 |
| phases | ff | 16 | 24.5 | 30.5 | 2.8 | 27.1 | 27.0 | 0 | 0.0 | 0 |
| phases | ss | 16 | 19.9 | 26.2 | 1.8 | 23.7 | 23.6 | 0 | 0.0 | 0 |
| phases | tt | 16 | 0.0 | 21.4 | 8.4 | 45.7 | 26.0 | 0 | 0.0 | 0 |
| vco | ff | 1 | 0.0 | 19.5 | 19.5 | 19.5 | 26.6 | 2 | 159.9 | 0 |
| vco | ss | 1 | 0.0 | 18.1 | 18.1 | 18.1 | 22.7 | 1 | 49.9 | 0 |
| vco | tt | 1 | 0.0 | 19.7 | 19.7 | 19.7 | 25.6 | 1 | 119.0 | 0 |

The spec rows took 3740 s in signoff's report (62 minutes) and the pump fault's reruns of the pfdcp bench at tt 442 s, 54.4 minutes of the CPU total. The unit tests took 13 s.

CI is over the 45 minutes it must keep to, and its CPU over the 200 minutes it aims at (doc/failures/ci-time-held-start.md). The loop benches were the last to start, 34 to 36 minutes in, because signoff starts runs in the order of the rows and the loop rows come after the 72 mismatch samples of the phases and pfdcp benches; each then took 23 to 27 minutes. The vco and model benches ran 18 to 29 minutes, with six benches of three ngspice runs each and two phases samples sharing the eight cores at the start.

Stepped operating points cost 1.4 minutes or less of CPU at each corner of every bench but the vco bench at tt and ff (2.0 and 2.7 minutes), the model bench at tt and ff (4.3 and 5.7 minutes) and the loop bench at ff (5.1 minutes). The ff to tt ratio of ngspice CPU is 1.04 for the vco bench, 1.04 for the model bench, 1.17 for the loop bench and 1.04 for the phases bench.

## Earlier runs

The table below came from one run of `.ci/run` on a clean clone of commit bf42b29 on an 8-core machine (2026-12-23, schematic). signoff ran up to eight bench runs at once, and the vco, model and loop benches each keep up to three ngspice runs going side by side (`WORKERS` in ketzo/spice.py), one thread each, with a few more for a moment where a servo step and its reference run, or the loop deck's two operating-point solvers, go side by side. Start and end are minutes from the first bench's start, read from the modification times of each run's command files, so a wall time includes waiting for a shared core. The ngspice CPU time is what the bench itself printed: the vco bench prints all its runs, and the model and loop benches print the runs they make through the loop model's clock, which leaves out the model bench's jitter estimate. A mismatch bench (phases, pfdcp) has one run a sample and prints no CPU time.

| Bench | Corner | Runs | Start (min) | End (min) | Wall time (min), longest | Wall time (min), sum | ngspice CPU (min) |
|---|---|---|---|---|---|---|---|
| bias | ff | 1 | 25.0 | 25.4 | 0.4 | 0.4 | not printed |
| bias | ss | 1 | 24.8 | 25.2 | 0.4 | 0.4 | not printed |
| bias | tt | 1 | 24.7 | 25.0 | 0.3 | 0.3 | not printed |
| loop | ff | 1 | 24.1 | 38.2 | 14.1 | 14.1 | 18.5 |
| loop | ss | 1 | 23.8 | 35.1 | 11.3 | 11.3 | 16.3 |
| loop | tt | 1 | 23.8 | 35.4 | 11.6 | 11.6 | 22.3 |
| model | ff | 1 | 0.0 | 20.1 | 20.1 | 20.1 | 16.4 |
| model | ss | 1 | 0.0 | 16.4 | 16.4 | 16.4 | 9.1 |
| model | tt | 1 | 0.0 | 18.0 | 18.0 | 18.0 | 12.9 |
| pfdcp | ff | 8 | 23.0 | 24.8 | 1.3 | 8.3 | not printed |
| pfdcp | ss | 8 | 22.1 | 23.5 | 0.7 | 5.6 | not printed |
| pfdcp | tt | 8 | 21.3 | 22.8 | 0.8 | 5.9 | not printed |
| pfdflag | ff | 1 | 24.6 | 26.2 | 1.6 | 1.6 | not printed |
| pfdflag | ss | 1 | 24.5 | 25.9 | 1.3 | 1.3 | not printed |
| pfdflag | tt | 1 | 24.5 | 25.9 | 1.4 | 1.4 | not printed |
| phases | ff | 16 | 16.9 | 23.1 | 4.1 | 32.8 | not printed |
| phases | ss | 16 | 14.3 | 17.9 | 1.2 | 12.5 | not printed |
| phases | tt | 16 | 0.0 | 15.1 | 4.3 | 32.4 | not printed |
| vco | ff | 1 | 0.0 | 16.3 | 16.3 | 16.3 | 22.5 |
| vco | ss | 1 | 0.0 | 12.9 | 12.9 | 12.9 | 16.6 |
| vco | tt | 1 | 0.0 | 13.5 | 13.5 | 13.5 | 17.7 |

`.ci/run` printed "CI took 41 minutes": 38 minutes of spec rows (2291 s in signoff's report), 3 minutes for the pump fault's reruns of the pfdcp bench (189 s) and 10 s of unit tests. That is within the 45 minutes that CI must keep to on 8 cores.

The ff to tt ratio of ngspice CPU is 22.5 / 17.7 = 1.27 for the vco bench, 16.4 / 12.9 = 1.27 for the model bench and 18.5 / 22.3 = 0.83 for the loop bench, all within the plan's 1.5. The loop bench at tt spent more CPU than at ff because both of its operating-point solvers ran for minutes there.

The loop benches still start last, because signoff starts runs in the order of the rows. They started 24 minutes in, against 30 in the CI run of 5f5ae03, and took 11.3 to 14.1 minutes against 15.6 to 17.9. The changes since that run are these:

- The loop bench runs the whole deck's operating point and the first 40 ns run beside the settling run, and the 40 ns run times the ring so that C1 and C2 are moved before a transistor run (doc/failures/loop-first-offset.md). Every corner made one transistor run, against two at tt and ss before.
- The loop deck's operating point runs with KLU and with the default solver side by side, and the first to finish is taken (doc/failures/loop-operating-point-klu.md).
- The loop bench's band search starts from three bands side by side.
- The vco bench takes each band's 1.0 V frequency from the servo run without the step, which removed 8 runs a corner, and times at least 6 cycles a point instead of 8. Its CPU time fell from 25.5 / 23.0 / 29.7 to 17.7 / 16.6 / 22.5 minutes at tt / ss / ff.

Earlier figures: the CI runs of 5f5ae03 and 6f9641f took 51 minutes each, and the CI run of 93f9a0b about 94 minutes, with the loop bench at ff not finished.

A second run of `.ci/run` on a clean clone of commit 131fcd7, which shares the runner's folder set-up between its two entry points and changes no bench's behaviour, printed "CI took 44 minutes" (2472 s of spec rows, 196 s for the fault) with the same verdicts, one transistor run at every corner and the same loop figures at tt, ss and ff to the printed digits. Its vco and model benches printed 13 to 21% more ngspice CPU time than in the first run for the same decks, and its loop benches started 27 minutes in. It leaves only a minute to the 45-minute limit, so the next bench added to CI needs time taken out elsewhere.
