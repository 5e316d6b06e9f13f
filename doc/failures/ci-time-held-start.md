# CI over its 45 minutes after the held start

The CI run of 6606527 (`.ci/run` on a clean clone, schematic, doc/run_times.md) was green, with SIGNOFF OPEN, no operating point falling back and every phases sample giving a figure, but it took 69 minutes and 447.5 minutes of ngspice CPU. CI must finish within 45 minutes on 8 cores and aims at 200 minutes of CPU. The CI runs of bf42b29 and 131fcd7 took 41 and 44 minutes.

Three causes were seen, and none is mended yet.

1. The benches now count all their ngspice runs. The earlier CPU figures left out the model bench's jitter estimate and every mismatch sample; in this run the jitter estimate took 10.1 to 11.5 minutes of the model bench's CPU at each corner, and the phases and pfdcp samples 38 to 43 minutes at each corner together.
2. The same decks cost more CPU on this machine (AMD EPYC at 2.0 GHz) than the CPU figures recorded by earlier sessions. The loop bench's settling deck, unchanged but for the PFD's held start, took 11.3 minutes at ss in a hand run here against 5.95 minutes in the run twinreal_ss2 of doc/loop_timing.md, and the vco bench at ss took 1068 s in a hand run here against 584 s in doc/failures/oscillator-ff-gmin-stepping.md. To tell the two apart, the vco bench at tt was run alone on this machine after the CI run, with nothing else running (`signoff sim signoff/ketzo.toml vco --corner tt -j 1 --out build/dev/vco_alone` on 6552a1a, schematic): 1343.8 s of ngspice CPU and 8.5 minutes of wall time, against 1538.0 s in the CI run and 602.2 s on 90a2e32 in doc/failures/oscillator-ff-gmin-stepping.md. So the load of the CI run added about 14%, and most of the rest is this machine: the same bench costs about twice the CPU the earlier runs recorded.
3. The loop benches start last. signoff starts runs in the order of the rows, and the locked rows put the 48 phases samples and 24 pfdcp samples before the loop rows, so the loop benches started 34 to 36 minutes in. Their serial chain (oscillator and servo fits, the 185-cycle settling run, a first-edge run and one transistor run) took 23 to 27 minutes. At the start, six benches of three ngspice runs each and two phases samples shared eight cores.

Ways to take time out that were open then: the model bench measured the same 24 oscillator points as the vco bench at each corner; the settling deck carries ring_bias, 84 of its about 190 devices, whose only part there is the load of its V-to-I input on vctrl and vmid at the pump's preset switch, which is off; and fewer ngspice runs side by side in the vco and model benches would leave cores for the phases samples ahead of the loop rows.

## Mend

The benches no longer repeat each other's decks, and the loop bench's long runs move to the start of CI.

1. A deck store (`ketzo/shared.py`, under build/decks). The oscillator points and servo steps of the vco bench, the model bench's oscillator table, servo step, pump and filter decks, and the loop bench's band search, servo step, pump, filter, settling run, divider start and transistor runs go through it, keyed by the deck's text without its folder and output names, the corner's header and every subcircuit the deck reaches. A bench that asks for a deck another bench has run, or is running, copies its log and outputs. `make signoff` empties the store first.
2. The model bench makes the settling run and the first 60 ns transistor run at its lock point, beside its supply and drift runs and its jitter estimate. Both check the fitted model: the settling run against the model's step response (settle_model_error_pct), and the first 60 ns run by the whole transistor loop's ring frequency at the model's lock voltage (lock_point_offset_ppm). The loop bench makes the same two runs from the same measurements, so it copies them when the model bench, which starts at the beginning of CI, has made them.
3. The pfdcp deck runs with KLU, which took its run at tt from 43 to 41 s of CPU with the same figures (`signoff sim signoff/ketzo.toml pfdcp --corner tt --samples 2`, schematic, 8.336 to 37.09 ps both times).

This machine (AMD EPYC, 8 cores, 2026-12-23, a later session than the CI run of 6606527) ran the vco bench at tt alone, before the change, in 677 s of ngspice CPU and 4.5 minutes of wall time (`signoff sim signoff/ketzo.toml vco --corner tt -j 1`, schematic), half the 1343.8 s of the machine that ran the CI of 6606527.

After the change, `signoff sim signoff/ketzo.toml vco model --corner tt -j 2` (run share1, schematic, empty store) took 7.1 minutes of wall time for both benches side by side. The model bench made 1023 s of ngspice runs and copied 2 (the servo step of band 3), and the vco bench made 479 s and copied 16 (its points at 0.8 and 1.2 V, which the model bench had made). The model bench's figures were those of the CI run of 6606527 to the printed digits: pm_min_deg 67.0, jitter_rms_ps 41.7, dj_pp_ps 2344. Then `signoff sim signoff/ketzo.toml loop --corner tt -j 1` (run share1loop, schematic, on the store that share1 left) copied its oscillator points, servo step, pump, filter, divider start, settling run and first 60 ns run, made one more first-edge run and one transistor run, and took 4.2 minutes of wall time and 4.21 minutes of ngspice CPU, against 24.0 minutes and 27.3 minutes in the CI run of 6606527. It gave lock_held 1, step_error_pct 6.27, power_mw 13.20 and transistor_offset_ppm +65, as in that CI run.

The CI run of 41f817c (`.ci/run` on a clean clone, schematic, with the slots of ci-memory.md) took 28 minutes and 199.8 minutes of ngspice CPU on this machine, green, with the same figures as the CI run of 6606527 (doc/run_times.md). The loop benches started 18.5 to 19.0 minutes in and took 4.2 to 6.2 minutes. On the machine of the CI run of 6606527, which took twice the CPU for the same bench, the same work would take about twice as long, so CI there would again be near or over its 45 minutes. The CI run of 0487eea, the same work, took 33 minutes and 237.0 minutes of CPU on the same machine as 41f817c.

The deck store of the first mend was removed later, because benches must share no results: a figure stands on what its own bench ran, so that a lone run of one bench or a fault's rerun shows that bench's work. Each bench now makes its own runs, and the time is cut by measuring less and by shorter decks (doc/run_times.md).
