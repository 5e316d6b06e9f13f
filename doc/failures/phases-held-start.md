# phases bench on a free ring at ff

In the CI run of bf42b29, 2 of the 16 phases samples at ff gave no figure (samples 1 and 3, schematic). The deck started from an operating point of the free ring with one stage kicked by `.ic` and the bias lines guessed by `.nodeset`. Both gmin methods and source stepping failed on those samples, ngspice fell back to its transient operating point, and the ring did not start. The ten converters' cross-coupled pairs and the tap loads had no defined state, so Newton's method had no way from its guesses through the high-gain converter paths.

benches/phases.sp now starts from the held state of the oscillator deck. The ring is held by `.ic` (without `uic`) at one switched state, every converter with its tap loads at the levels that state gives, and the reference lines get first guesses only. The bench refuses a deck whose `.ic` lines do not hold every one of those nodes. benches/ring_mismatch.sp carries the same lines, written by `mismatch_held()` in ketzo/benches/phases.py with `{vdd}` left in for signoff.

Runs of `signoff sim signoff/ketzo.toml phases --corner C --samples 16 -j 1` on the schematic, one ngspice run at a time, gave these figures. A sample's operating points are those of its search runs, 1 to 4 of them. The tt figures come from a second run, made after the edge window of doc/failures/phases-slot-window.md was widened.

| Corner | Samples with a figure | Spacing error (ps) | Duty spread, worst (%) | Operating points fallen back | Stepped, of all | Stepping time (s) | ngspice CPU, all samples (s) |
|---|---|---|---|---|---|---|---|
| ff | 16 of 16 | 12.5 to 40.8 | 6.05 | 0 | 31 of 31 | 1110 | 1670 |
| tt | 16 of 16 | 17.1 to 47.9 | 7.43 | 0 | 6 of 30 | 132 | 772 |
| ss | 16 of 16 | 21.9 to 61.9 | 8.09 | 0 | 3 of 28 | 30 | 595 |

No operating point fell back at any corner. At ff every operating point still needs stepping, and it takes two thirds of the bench's ngspice time: dynamic gmin stepping converged in 25 decks (11 to 37 s), true gmin stepping in 3 (50 to 61 s) and source stepping in 3 (101 to 122 s). At tt and ss plain Newton converged in 1 to 3 s, and the stepped decks took 5 to 25 s.

Two ff decks were run again without KLU, as copies of the bench's own decks run alone in ngspice. Sample 7's first run, whose operating point needed source stepping with KLU (132 s in all), converged by dynamic gmin stepping without it (76 s), but its transient took 33 s against 18 s. Sample 2's first run took 53 s without KLU against 33 s with it. Both ran at the same frequency either way (891.26 and 834.82 MHz), so KLU is kept.

The phases, ring mismatch and kicked-ring (ISF) decks now start from the oscillator deck's whole held state (`ketzo.benches.vco.held_state`), which also holds the converters' outputs and the band decoder's stack nodes and guesses the servo's amplifier (doc/failures/oscillator-ff-gmin-stepping.md). On the phases bench at ff with three samples (`signoff sim signoff/ketzo.toml phases --corner ff --samples 3 -j 3 --out build/dev/phases/ff` on cac2edc, schematic) no operating point stepped and none fell back, and the samples took 54 to 112 s of ngspice CPU each. The model bench at ff on the same tree (`signoff sim signoff/ketzo.toml model --corner ff -j 1 --out build/dev/model/ff`) had 11 stepped operating points taking 124 s, against 40 taking 1065 s before, and 1524 s of ngspice CPU in all.
