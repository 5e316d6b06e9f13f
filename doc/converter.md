# CML-to-CMOS converter

Each of the ten phases is made by one converter (circuits/cml2cmos.sp) that reads a pair of ring nodes and drives a 30 fF phase load and a tap. The input stage is an NMOS pair on res_high_po loads, which keeps the two ring nodes on equal, low-gain drains. Its outputs feed two mirror-image differential-to-single-ended stages (`cml2cmos_d2s`), so that y and yb carry the same rise and fall skew in opposite phase. Two inverter chains restore full swing, and cross-coupled inverter pairs at both levels (z1, z2) make the chains switch together, which cancels that skew. The phase driver and the tap driver both read z2, and z2b carries gate-only dummies of both.

The four trim bits steer small currents between the two input-stage outputs. A high bit sinks its current from xn, which raises the duty cycle, and a low bit sinks it from xp, so the supply current does not depend on the code. All ten converters share one code.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | ring node pair, about vdd to vdd - 0.45 V. Converter k reads (okp, okn), converter k + 5 reads (okn, okp) |
| dtrim0 to dtrim3 | input | duty trim code, bit 0 the least significant, CMOS levels |
| out | output | phase output, rises when inp crosses above inn. Its load is 30 fF |
| tap | output | copy of out for the divider and the duty detector, or for their dummies |
| vdd, vss | supply | 1.8 V and ground |

## Devices

| Devices | Size | Reason |
|---|---|---|
| Input pair xm1, xm2 | W 6, L 0.5 | 3 um2 each gives about 2.7 mV of pair offset sigma, and each ring node gains only about 10 fF |
| Input loads xrl1, xrl2 and shared xrc | 12 k each, 5 k shared | 0.36 V of swing, and an output common mode near 1.3 V that keeps the d2s drains low enough to pull y near ground |
| Input tail xt1 | W 36, L 2, about 33 uA | three units of the local bias diode at the diode's length |
| d2s pairs and mirrors | W 2, L 0.3 | longer than the first cut for matching, while y stays light |
| d2s tails | W 36, L 2, about 32 uA | y is slew-limited, so its edge rate sets how much the mirror mismatch moves the delay |
| Trim unit | sink W 0.42, L 2, about 0.4 uA, switches W 0.42 | bit k repeats the unit 2^k times so that the weights hold, and three units always go to xn to centre the middle codes |
| Tap driver | W 0.84 / 0.42, L 0.3 | keeps the tap edge near the rate of the phase edge, see doc/failures/cml2cmos-ff-convergence.md |
| z2b dummies | gate-only, the gate area of the out and tap drivers | equal load on z2 and z2b with no unloaded output node |

## Benches

The cml2cmos bench measures the trim behind the ring, because a converter driven by sharp source edges (15 V/ns) turns offset into about seven times less delay than the ring's 2 V/ns does. It runs ring_core with ring_bias, bias_ref, ten converters on their own supply, 30 fF on every phase and divider_load with duty_det_load on every tap. It runs the mid code (8) from the corner's start point and steps band and control voltage until a run lands within 1.5% of 800 MHz, then runs codes 0, 7 and 15 at that point side by side. It prints the mean duty of the ten outputs at each code, the mean step, the step from code 7 to code 8, the reach each way from the middle of codes 7 and 8, the converter delay and the power of one converter with its loads.

The phases bench (ketzo/benches/phases.py with benches/phases.sp) holds the same circuit at the mid code. It runs from the corner's start point and times the outputs of the first run that lands within 3% of 800 MHz (see Timing where the sample lands below). Every run of both benches lasts 5 ns of start-up and four cycles with a 20 ps largest step, and there are at most five runs. It times the rising edges of the ten outputs at vdd / 2 and of the ten differential ring signals at zero. spacing_err_ps is the largest mean of t(k+1) - t(k) - T/10 over the ten adjacent pairs, ph9 to ph0 of the next cycle included, with T the period of ph0 in each cycle. Every edge must sit within T/20 of its slot, so a missing or swapped phase stops the bench. The bench also prints the ring's own spacing error, the duty cycles of the ten outputs and their spread, and the mean and sigma of the ten converter delays from ring crossing to output edge. signoff runs it once for each mismatch sample.

Tap 0 carries divider_load and duty_det_load in both benches, like taps 1 to 9. They hold the exact input stages of the divider and the detector, and the whole blocks left the operating point without a solution (doc/failures/phases-operating-point.md).

The cml2cmos deck starts from the oscillator deck's held state: the ring at one switched state, each converter's xn, xp, y, yb and latch pairs with its output, tap and tap loads at the levels that state gives, the band decoder's stack nodes for the band that is run, and first guesses on the reference lines and the servo's amplifier. Before, it held only one ring stage and skipped gmin stepping.

Both benches run from these stanzas of the sign-off configuration:

```
[[bench]]
name = "cml2cmos"
command = "python3 -m ketzo.benches.cml2cmos"
cell = ["ring_core", "ring_bias", "bias_ref", "cml2cmos", "divider_load", "duty_det_load"]
minutes = 20

[[bench]]
name = "phases"
command = "python3 -m ketzo.benches.phases"
cell = ["ring_core", "ring_bias", "bias_ref", "cml2cmos", "divider_load", "duty_det_load"]
minutes = 15
```

You run them at one corner with, for example:

```
signoff sim signoff/ketzo.toml cml2cmos --corner tt
signoff sim signoff/ketzo.toml phases --corner tt --samples 4 -j 2
```

The figures below were measured with the same commands on a copy of signoff/ketzo.toml that carried these two stanzas.

## Results

Every figure below is from the schematic with the estimated wire loads, measured behind the ring at 800 MHz within 2%, with the ring, bias and load cells as they stood in the tree at the time of each run.

The trim, from `signoff sim signoff/ketzo.toml cml2cmos --corner C` without mismatch. The rows are the mean duty of the ten outputs, the mean step over the fifteen codes, the step at the MSB change from code 7 to code 8, the reach from the middle of codes 7 and 8 down to code 0 and up to code 15, the mean delay from ring crossing to output edge, and the supply power of one converter with its 30 fF and tap loads. The first three columns are the design with a 0.44 um trim unit, the last two the present design with a 0.42 um unit, which was not run at ss.

| Figure | Limit | tt, 0.44 um | ss, 0.44 um | ff, 0.44 um | tt, 0.42 um | ff, 0.42 um |
|---|---|---|---|---|---|---|
| Duty at code 0 | | 43.75 % | 44.57 % | 43.28 % | 43.89 % | 43.39 % |
| Duty at code 7 | | 49.84 % | 50.51 % | 49.73 % | 49.81 % | 49.70 % |
| Duty at code 8 | | 50.69 % | 51.36 % | 50.63 % | 50.64 % | 50.58 % |
| Duty at code 15 | | 56.85 % | 57.39 % | 57.28 % | 56.63 % | 57.08 % |
| Mean step | at most 0.9 % | 0.873 % | 0.855 % | 0.934 % | 0.849 % | 0.913 % |
| Step from code 7 to 8 | at most 0.9 % | 0.857 % | 0.853 % | 0.899 % | 0.834 % | 0.879 % |
| Reach down | at least 5 % | 6.51 % | 6.37 % | 6.91 % | 6.34 % | 6.76 % |
| Reach up | at least 5 % | 6.58 % | 6.45 % | 7.10 % | 6.40 % | 6.93 % |
| Delay | | 626 ps | 794 ps | 504 ps | 626 ps | 503 ps |
| Power a converter | plan: 330 uW | 487 uW | 416 uW | 574 uW | 488 uW | 577 uW |

The spacing, from `signoff sim signoff/ketzo.toml phases --corner C --samples N` with the kit's mismatch, at the mid code. Each column gives the range over the samples.

| Figure | Limit | tt, 16 samples | ss, 2 samples | ff, 2 samples |
|---|---|---|---|---|
| spacing_err_ps, outputs | at most 8 ps | 17.0 to 47.7 ps | 39.4 to 39.6 ps | no figure, see below |
| Ring's own spacing error | | 3.1 to 8.3 ps | 2.3 to 5.2 ps | |
| Converter delay sigma (ten in a sample) | plan: 0.9 ps | 8.7 to 17.3 ps | 12.9 to 17.9 ps | |
| Converter delay, mean | | 622 to 634 ps | 792 to 803 ps | |
| Duty spread at the mid code | plan: 0.5 % | 2.7 to 7.1 % | 5.3 to 6.5 % | |
| Least and greatest duty | | 46.9 to 54.9 % | 46.7 to 53.7 % | |
| Frequency of the timing run | 800 MHz within 2% | 785.8 to 808.6 MHz | 807.2 to 807.6 MHz | |

In the 16-sample run at tt a sample took 2 to 5 ngspice runs and 44 to 133 s of ngspice analysis time (93 s on average) on a shared machine, so the 16 samples of the spacing row cost about 25 minutes of one core at each corner. Most of a sample goes to finding 800 MHz, because the kit's mismatch moves the ring's frequency at band 3 and 0.95 V from 646 to 852 MHz between seeds 1 to 4 at tt.

## Timing where the sample lands

Each phases sample starts from one point a corner and times its outputs in the first run whose ring lands within 3% of 800 MHz, with its outputs within 3.5%. A sample that lands outside moves band and control voltage from its own frequency, and its next run is timed once it lands. The cml2cmos bench starts 1% higher in frequency, because without mismatch the ring ran about 1% below the samples' mean at these points, and it still lands within 1.5%.

| Corner | Band | vctrl | Tuning gain over frequency |
|---|---|---|---|
| tt | 4 | 0.917 V | 0.39 /V |
| ss | 5 | 0.928 V | 0.26 /V |
| ff | 3 | 1.000 V | 0.5 /V |

The points were fitted to the 133 runs of the 48 samples in the CI run of e57a8a4 (schematic), with each run divided by its sample's offset from the corner's mean. At one point the mismatch moves a sample's frequency with a sigma of 1.9% at tt, 1.4% at ss and 2.4% at ff (first runs of the runs below). ff starts in band 3 because in band 4 the operating point needed gmin or source stepping in 33 of 42 runs, for up to 210 s each, and in none of the 24 band 3 runs of the present benches at ff.

The spacing error and the duty spread follow the frequency far less than the period does, because most of the spacing error is converter delay mismatch, which is a time and not a share of the period. The table gives sample 2 at tt in band 4, each run 14 ns long with a 20 ps step (scratch decks from the bench's own deck). Scaled with the period, the spacing error would change by 10% between the two ends, while the measured value changes by 1.9%. Within 3% of 800 MHz the figures therefore move by about 0.6% (spacing) and 1.3% (duty spread), and they are reported as measured.

| vctrl | Frequency | spacing_err_ps | Duty spread | Delay sigma |
|---|---|---|---|---|
| 0.8526 V | 765.9 MHz | 25.305 | 6.092 % | 9.960 ps |
| 0.9742 V | 811.2 MHz | 25.004 | 6.241 % | 9.948 ps |
| 1.0690 V | 843.0 MHz | 24.830 | 6.352 % | 9.811 ps |

Every run of both benches lasts 5 ns from its held start and four cycles of 800 MHz (10 ns in all), with a 20 ps largest step. The spacing error still grows by about 4% from the fourth cycle to the tenth after the held start (sample 2 at tt), so the window is placed late. The landed 14 ns runs of all 48 samples of e57a8a4, timed again over 5 ns and four cycles, gave spacing errors 0.44, 0.23 and 0.28% lower on average at tt, ss and ff (0.91% at most). Over 3 ns and four cycles they were 0.66, 0.49 and 0.57% lower and the delay sigma up to 2.7% lower. The 20 ps step moved sample 2 at tt by -0.3% against 10 ps. A 25 ps step (50 a cycle) saved 11% of the iterations and moved the figures by a further -0.4 to -0.5%, and it was not taken.

## Run cost

The table compares the command logs of the CI run of e57a8a4 (10 ps step, 14 ns runs, old start points) with `signoff sim signoff/ketzo.toml phases --corner C --samples 16` and `signoff sim signoff/ketzo.toml cml2cmos --corner C` on the present benches (schematic). Both ran on the 8-core machine shared with other runs, and ngspice CPU for one deck rises with the load: the same 10 ns deck of tt sample 2, with 2,137 iterations both times, took 19.9 s of analysis time in one run and 25.0 s in another. The iteration counts do not depend on the load: a landed tt deck took 5,498 iterations before and 2,122 now.

| Bench | Corner | Runs before | CPU before | Runs now | CPU now |
|---|---|---|---|---|---|
| phases, 16 samples | tt | 38 | 32.2 min | 19 | 10.0 min |
| phases, 16 samples | ss | 48 | 45.9 min | 17 | 9.3 min |
| phases, 16 samples | ff | 47 | 89.3 min | 20 | 9.4 min |
| cml2cmos | tt | 6 | 4.2 min | 4 | 1.7 min |
| cml2cmos | ss | 7 | 4.9 min | 4 | 1.8 min |
| cml2cmos | ff | 7 | 10.8 min | 4 | 1.9 min |

At ff most of the earlier cost was operating points that stepped in band 4 (50 minutes over the 16 samples). The present phases runs stepped 3 operating points at ss and none at tt and ff.

The figures of the two runs, worst of the 16 samples for the phases bench:

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| spacing_err_ps | 40.577 | 39.954 | 54.096 | 53.656 | 30.646 | 30.558 |
| Duty spread | 7.607 % | 7.592 % | 8.965 % | 9.000 % | 7.009 % | 6.976 % |
| Delay sigma | 14.050 ps | 14.138 ps | 17.579 ps | 17.392 ps | 12.537 ps | 12.349 ps |
| Mean trim step | 0.9116 % | 0.9064 % | 0.8376 % | 0.8393 % | 1.0206 % | 1.0186 % |
| Step from code 7 to 8 | 0.8965 % | 0.8910 % | 0.8363 % | 0.8384 % | 0.9893 % | 0.9861 % |
| Reach down | 6.8017 % | 6.7628 % | 6.2491 % | 6.2618 % | 7.5606 % | 7.5457 % |
| Reach up | 6.8727 % | 6.8332 % | 6.3149 % | 6.3281 % | 7.7478 % | 7.7339 % |
| Delay | 629.35 ps | 630.39 ps | 788.92 ps | 788.46 ps | 512.44 ps | 513.25 ps |
| Power a converter | 490.82 uW | 488.28 uW | 416.00 uW | 416.95 uW | 580.07 uW | 580.50 uW |
| Frequency of the cml2cmos run | 809.4 MHz | 800.3 MHz | 803.1 MHz | 802.8 MHz | 800.7 MHz | 798.9 MHz |

Sample by sample the spacing error moved by -3.2 to +1.9%, the duty spread by -3.3 to +1.5% and the delay sigma by -1.9 to +1.5%. The largest moves were on small figures (ff sample 9 at 11.4 ps, tt sample 9 at 2.6 %). The duty spread of the cml2cmos run without mismatch rose from 0.014 to 0.016 % to 0.024 to 0.044 %, which is the timing resolution of the 20 ps step and not a converter figure.

## Simulation cost at ff

The first converter cut the time step eightfold at its output edges at ff and -40 C. The cause was two nodes that switched far faster than the rest: the output of an unloaded dummy inverter on z2b, and the tap, whose strong driver pushed fast edges into the minimum-size input gates of the tap loads (doc/failures/cml2cmos-ff-convergence.md). The table compares one 20 ns oscillator deck near 810 MHz, filled in from benches/vco.sp (ring_core, ring_bias, bias_ref, ten converters and their loads, trap integration, default solver, 19 ps step) and run with `ngspice -b` from the corner's signoff header. The ring, bias and load cells are one snapshot for all four runs, and each pair of runs shared the machine at the same time.

| Converter | tt iterations | tt rejected points | tt CPU | ff iterations | ff rejected points | ff CPU | ff / tt CPU |
|---|---|---|---|---|---|---|---|
| First cut | 5,448 | 0 | 14.5 s | 21,006 | 127 | 49.7 s | 3.43 |
| Present design | 5,207 | 0 | 31.4 s | 6,532 | 0 | 34.4 s | 1.10 |

CPU is ngspice's transient analysis time on one thread of a shared machine, so it compares well only within a row, whose two runs shared the load. The iteration counts do not depend on the load, and at ff they fell by 3.2 times, to 1.25 times the count at tt. The two rows ran at different times, and the present design also has 41 more devices a converter (the repeated trim units and the split dummies), so CPU times should not be compared between rows.

## Known limits

The converter misses four of its budget figures, and the spacing row fails with it.

- Delay mismatch. Behind the ring the ten converter delays have a sigma of 8.7 to 17.3 ps at tt and 12.9 to 17.9 ps at ss, against 0.9 ps, so the worst spacing is 17 to 48 ps against the specification's 8 ps, while the ring's own spacing error is 2 to 8 ps. The slew-limited y node of the mirror stage sets it. The changes tried and their results are in doc/failures/cml2cmos-delay-mismatch.md.
- Power. One converter with its loads draws 416 to 577 uW over the corners and 488 uW at tt, against a share of 330 uW. The mirror stages' 32 uA tails, doubled for matching, cost about 60 uW of it.
- Trim step at ff. The mean step is 0.913 % with the 0.42 um unit, which is already the kit's least width. The step from code 7 to code 8 is 0.879 %. The reach is 6.3 % or more each way at tt and ff, so about 0.98 times the unit current, for example from a longer sink, should meet both. That was not run.
- Duty spread. Under mismatch the ten duty cycles at the mid code spread over 2.7 to 7.1 % at tt and 5.3 to 6.5 % at ss, against the 0.5 % that the duty budget gives the spread. The shared trim cannot remove it, because it moves all ten alike.

At ff the phases bench gave no figure. With the tree's ring, ring_bias and bias_ref at the time of the run, every operating point of the phases deck at ff failed gmin and source stepping, and ngspice's transient operating point left vlow at vdd and the reference current near zero, so the ring did not start (both samples of `signoff sim signoff/ketzo.toml phases --corner ff --samples 2` stopped with "the ring made 0 cycles"). A scratch operating point of the same deck without converters (ff, band 5, seed 2) failed the same way, so the fault is in the bias start-up, not in the converters.
