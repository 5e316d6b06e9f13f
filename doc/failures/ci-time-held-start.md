# CI over its 45 minutes after the held start

The CI run of 6606527 (`.ci/run` on a clean clone, schematic, doc/run_times.md) was green, with SIGNOFF OPEN, no operating point falling back and every phases sample giving a figure, but it took 69 minutes and 447.5 minutes of ngspice CPU. CI must finish within 45 minutes on 8 cores and aims at 200 minutes of CPU. The CI runs of bf42b29 and 131fcd7 took 41 and 44 minutes.

Three causes were seen, and none is mended yet.

1. The benches now count all their ngspice runs. The earlier CPU figures left out the model bench's jitter estimate and every mismatch sample; in this run the jitter estimate took 10.1 to 11.5 minutes of the model bench's CPU at each corner, and the phases and pfdcp samples 38 to 43 minutes at each corner together.
2. The same decks cost more CPU on this machine (AMD EPYC at 2.0 GHz) than the CPU figures recorded by earlier sessions. The loop bench's settling deck, unchanged but for the PFD's held start, took 11.3 minutes at ss in a hand run here against 5.95 minutes in the run twinreal_ss2 of doc/loop_timing.md, and the vco bench at ss took 1068 s in a hand run here against 584 s in doc/failures/oscillator-ff-gmin-stepping.md. To tell the two apart, the vco bench at tt was run alone on this machine after the CI run, with nothing else running (`signoff sim signoff/ketzo.toml vco --corner tt -j 1 --out build/dev/vco_alone` on 6552a1a, schematic): 1343.8 s of ngspice CPU and 8.5 minutes of wall time, against 1538.0 s in the CI run and 602.2 s on 90a2e32 in doc/failures/oscillator-ff-gmin-stepping.md. So the load of the CI run added about 14%, and most of the rest is this machine: the same bench costs about twice the CPU the earlier runs recorded.
3. The loop benches start last. signoff starts runs in the order of the rows, and the locked rows put the 48 phases samples and 24 pfdcp samples before the loop rows, so the loop benches started 34 to 36 minutes in. Their serial chain (oscillator and servo fits, the 185-cycle settling run, a first-edge run and one transistor run) took 23 to 27 minutes. At the start, six benches of three ngspice runs each and two phases samples shared eight cores.

Ways to take time out, not tried: the model bench measures the same 24 oscillator points as the vco bench at each corner (about 11 minutes of CPU a corner in a hand run at ff); the settling deck carries ring_bias, 84 of its about 190 devices, whose only part there is the load of its V-to-I input on vctrl and vmid at the pump's preset switch, which is off; and fewer ngspice runs side by side in the vco and model benches would leave cores for the phases samples ahead of the loop rows.
