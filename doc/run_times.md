# Run times

The table below comes from one run of `.ci/run` on a clean clone of commit 5f5ae03 on an 8-core machine (2026-12-22, schematic). signoff ran up to eight bench runs at once, and the vco, model and loop benches each keep up to three ngspice runs going side by side (`WORKERS` in ketzo/spice.py), one thread each. A bench's wall time is from its command's start to its last line of output, read from the modification times of its command files, so it includes waiting for a shared core. The ngspice CPU time is what the bench itself printed: the vco bench prints all its runs, and the model and loop benches print the runs they make through the loop model's clock, which leaves out the jitter estimate's runs. A mismatch bench (phases, pfdcp) has one run a sample and prints no CPU time.

| Bench | Corner | Runs | Wall time (min), longest | Wall time (min), sum | ngspice CPU (min) |
|---|---|---|---|---|---|
| bias | ff | 1 | 0.2 | 0.2 | not printed |
| bias | ss | 1 | 0.2 | 0.2 | not printed |
| bias | tt | 1 | 0.3 | 0.3 | not printed |
| loop | ff | 1 | 15.6 | 15.6 | 16.2 |
| loop | ss | 1 | 17.9 | 17.9 | 18.3 |
| loop | tt | 1 | 17.6 | 17.6 | 18.4 |
| model | ff | 1 | 26.3 | 26.3 | 21.8 |
| model | ss | 1 | 21.4 | 21.4 | 12.7 |
| model | tt | 1 | 23.0 | 23.0 | 16.3 |
| pfdcp | ff | 8 | 1.0 | 6.9 | not printed |
| pfdcp | ss | 8 | 0.9 | 6.9 | not printed |
| pfdcp | tt | 8 | 1.1 | 7.5 | not printed |
| pfdflag | ff | 1 | 1.1 | 1.1 | not printed |
| pfdflag | ss | 1 | 0.9 | 0.9 | not printed |
| pfdflag | tt | 1 | 0.9 | 0.9 | not printed |
| phases | ff | 16 | 4.4 | 38.0 | not printed |
| phases | ss | 16 | 1.4 | 14.9 | not printed |
| phases | tt | 16 | 5.2 | 39.1 | not printed |
| vco | ff | 1 | 21.2 | 21.2 | 29.7 |
| vco | ss | 1 | 18.5 | 18.5 | 23.0 |
| vco | tt | 1 | 19.0 | 19.0 | 25.5 |

`.ci/run` printed "CI took 51 minutes": 48 minutes of spec rows (2877 s in signoff's report), 3 minutes for the pump fault's reruns of the pfdcp bench, and under a minute of unit tests. The servo runs now belong to the vco bench, which removed one bench a corner. The 51 minutes are still 6 over the 45 that the project aims at.

The ff to tt ratio of ngspice CPU is 29.7 / 25.5 = 1.16 for the vco bench, 21.8 / 16.3 = 1.34 for the model bench and 16.2 / 18.4 = 0.88 for the loop bench, all within the plan's 1.5. In the CI run of 93f9a0b the same ratios were 1.85 and 1.55, and the loop bench at ff did not finish; the change is the tap dummies (doc/failures/tap-dummy-ff-convergence.md) and the PFD's start state in the loop bench (doc/failures/loop-start-pfd-edge.md).

What sets the length now is the order of the rows. signoff starts runs in the order of the rows, so the three loop benches, whose rows come after the spacing and static phase error rows, started 30 minutes into the run, once the 48 phases samples and 24 pfdcp samples had freed their cores, and ended at 46 to 48 minutes. In the first 20 minutes the vco and model benches at three corners kept up to 18 ngspice runs on the 8 cores, so their wall times are longer than their CPU times would need.

Earlier figures, from the CI run of 93f9a0b: vco 19.0 / 11.2 / 35.2 minutes of wall time at tt / ss / ff, servo 13.0 / 14.4 / 29.9, model 31.9 / 20.5 / 49.4, loop 25.9 / 25.7 / 25.0 and still running at ff, phases 47.3 / 25.8 / 45.1 summed over the samples; CI took about 94 minutes.

A second run of `.ci/run` on a clean clone of commit 6f9641f, which shares the supply and drift runs between the vco and model benches, also printed "CI took 51 minutes" (2857 s of spec rows, 222 s for the fault) with the same verdicts, and printed the same figures as 5f5ae03 for the vco bench at ff (all lines compared) and the same failing rows.
