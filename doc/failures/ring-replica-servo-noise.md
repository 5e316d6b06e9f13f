# Replica and servo noise set the control-path jitter

The model bench's jitter estimate gave 42.8 ps rms at tt, 34.2 ps at ss and 51.4 ps at ff, of which the control path was 42.2, 33.6 and 50.9 ps (CI run of 5f5ae03, `signoff sim signoff/ketzo.toml model --corner C`, model estimate from the schematic). At 1 MHz the replica tail (xring.xreptail) carried 65% of the noise power at vpl.

## Where the noise comes from

The triode loads take their gate from the replica, so the load resistance is the swing over the replica's own current. The ring tails then set only the ring's swing, and the frequency goes as the replica's current over C times the swing. Relative noise in the replica's tail current therefore moves the frequency one for one, while that tail had an eighth of a stage's gate. Noise at the servo's input (level shifters, amplifier pair and mirror) moves the replica's low level, and it reaches the frequency over the 0.45 V swing.

The split below is the noise at vpl at 1 MHz referred to vctrl by the path's low-frequency gain, as the estimate does it. It was read on a scratch copy of the estimate's control-path deck (benches/noise_bias.sp) at tt in band 3 at vctrl = 0.958 V, run by build/dev/noise/scratch/cnoise.py on the header and cells of `signoff sim signoff/ketzo.toml bias --corner tt -j 1 --out build/dev/noise/bias_base` before the change and of the same command into build/dev/noise/bias_units after it (schematic). Groups add in power.

| Group | Before (nV/rtHz) | After (nV/rtHz) |
|---|---|---|
| Replica tail and loads (ring_core) | 349 | 123 |
| Amplifier mirror (ring_core) | 83 | 42 |
| Level shifters and their sinks (ring_core) | 69 | 40 |
| Amplifier pair and bias (ring_core) | 18 | 15 |
| vbn diodes (ring_bias) | 164 | 164 |
| Rest of ring_bias (reference diode, I0 sinks, PMOS mirror diode, swing and vmid sinks) | 140 | 140 |
| bias_ref | 34 | 34 |
| Total | 426 | 258 |

## What each change can reach

The control-path jitter scales with the referred noise, because the spectrum keeps its shape where the loop's error transfer weights it. Scaled from 42.2 ps at tt, the best cases are:

| Change | Referred noise at 1 MHz (nV/rtHz) | Control path at tt (ps) |
|---|---|---|
| None | 426 | 42.2 |
| Low-pass on vpl with its pole at 60 MHz | 426 | 42.1 |
| bias_ref silent | 425 | 42.1 |
| Replica at four eighth-scale units | 300 | 29.7 |
| Replica at eight units | 273 | 27.0 |
| Eight units, and servo amplifier and level shifters at larger area | 258 | 25.6 |
| Replica, amplifier and level shifters silent | 218 | 21.6 |

A low-pass on vpl must keep its pole at 60 MHz or more for the servo_lag row, and the frequency follows vpl, so the pole is above the 25 MHz end of the band. It removes 0.3% of the control-path jitter (same scratch spectrum, weighted by a second-order error transfer at 2 MHz). bias_ref reaches vpl only through its output mirror, behind its filter. The longer replica stacks of doc/failures/ring-replica-flicker.md aim at the same 349 nV.

The specification's 12 ps, with the ring's 6.7 ps and about 2.3 ps of pump, filter and reference (doc/jitter.md), leaves about 9.7 ps for the control path, or about 98 nV. ring_bias alone gives 216 nV, so even a silent replica and servo leave about 21 ps. With ring_bias silent, the replica would still need three times the eight units' area to reach 98 nV, and at its current density that is about 2 mW more, past the 16 mW. Both parts must therefore fall, and ring_bias's vbn diodes, reference diode and I0 path must lose most of their noise power.

## Change

The replica was built as eight units in parallel of the old eighth-scale cell (a subcircuit ring_replica in a scratch copy of circuits/ring_core.sp), so it had a full stage's gate area at the old current density. One full-width replica (a 15 / 0.5 tail, 20 / 0.2 loads) gives the same noise but not the same current density. A 1.875 / 0.5 NMOS carries 12.5% less current a micron than a 15 / 0.5 one at the same bias, and a 2.5 / 0.2 PMOS load carries 8% more than a 20 / 0.2 one (scratch operating point at tt, build/dev/noise/scratch/width.sp). On the control-path deck the full-width replica moved vpl from 0.611 to 0.567 V in band 0 at 0.8 V, which would shrink the ring's swing and move every band, while the units keep vpl within 0.1 mV.

The replica loads added about a fifth to the gate on vpl, which slowed the servo. The amplifier therefore ran at three times its bias branch, up from two, with the pair and mirror sized with its current:

| Device | Before (W / L, um) | After (W / L, um) | Reason |
|---|---|---|---|
| xrepinp, xrepinn, xreptail, xreploadp, xreploadn | one eighth-scale set | eight eighth-scale sets | replica tail flicker |
| xshiftrep, xshiftlow | 2 / 0.5 | 4 / 1 | flicker at the servo input |
| xshiftrepsink, xshiftlowsink | 1 / 0.5 | 2 / 1 | flicker at the servo input |
| xamptail | 4 / 0.5 | 6 / 0.5 | servo speed with the larger load on vpl |
| xampinrep, xampinlow | 4 / 0.5 | 6 / 0.5 | same current density, so vpl keeps its range |
| xampmirrora, xampmirrorb | 1 / 0.5 | 3 / 1 | same current density, six times the gate against flicker |

On the control-path deck at tt the -3 dB frequency from vctrl to vpl went from 400 to 449 MHz in band 0 at 0.8 V and from 150 to 159 MHz in band 7 at 1.0 V (scratch AC analysis, build/dev/noise/scratch/ac.py). With the eight units and the old amplifier it had fallen to 300 and 134 MHz.

## Results

The "before" column is the CI run of 5f5ae03, whose circuits this change starts from. The "after" columns were run on the changed ring_core with `signoff sim signoff/ketzo.toml BENCH --corner C -j 1 --out build/dev/noise/BENCH_C` (run folders build/dev/noise/vco_tt, vco_ss, vco_ff, model_tt, model_ss, model_ff and loop_tt), schematic. Jitter figures are the model's estimate from the ISF and .noise.

| Figure | Before tt / ss / ff | After tt | After ss | After ff |
|---|---|---|---|---|
| jitter_rms_ps | 42.8 / 34.2 / 51.4 | 26.99 | 22.46 | 31.00 |
| jitter_control_ps | 42.2 / 33.6 / 50.9 | 26.09 | 21.55 | 30.19 |
| jitter_ring_ps | 6.7 / 6.3 / 6.7 | 6.60 | 6.00 | 6.68 |
| pm_min_deg | 65.8 / 36.0 / 63.4 | 66.0 | 61.0 | 63.5 |
| fmin_mhz (band 0, 0.8 V) | 491.4 / 499.7 / 493.4 | 493.1 | 501.8 | 494.1 |
| fmax_mhz (band 7, 1.2 V) | 1302.1 / 1009.6 / 1523.3 | 1309.9 | 1057.8 | 1530.4 |
| overlap_min_pct | 52.1 / 49.6 / 60.6 | 52.2 | 45.7 | 60.6 |
| fine_ratio_min | 1.224 / 1.089 / 1.309 | 1.226 | 1.121 | 1.311 |
| servo_pole_min_mhz (band 7) | 62.3 / 25.0 / 58.6 | 66.3 | 54.5 | 63.2 |
| kvdd_mhz_per_v | 87.9 / 179.6 / 76.0 | 83.4 | 134.5 | 68.6 |
| Power at 800 MHz with 30 fF a phase (mW) | 13.2 at tt | 14.12 | | |
| Model against transistors, phase step (%) | 6.9 at tt | 6.79 | | |
| vco bench ngspice CPU (min) | 25.5 / 23.0 / 29.7 | 24.5 | 14.5 | 39.4 |

At tt the control path now has ring_bias's vbn diodes at 40% of its noise power at 1 MHz, the rest of ring_bias at 30% and the replica at 23% (noise_bias.log of model_tt). The progress lines rank single devices, so the eight replica tails, at 2.5% each, no longer appear among them.

The servo pole rose at every corner, most at ss. There band 7 had run the servo out of range, because the old amplifier mirror could not pull vpl below about 0.29 V. In the control-path deck at ss (1.71 V, 125 C) in band 7 at 1.2 V, the replica's low level sat at 0.890 V against vlow = 1.138 V before and at 0.981 V after, with vpl at 0.288 and 0.272 V. The band still runs out of range there, which flattens its tuning curve, and its servo pole (54.5 MHz) still misses 60 MHz.

At ff every point of the vco bench converged, but more decks needed the runner's later variants. The deck of band 0 at 0.8 V, which converged as written with the old replica, needed the variant without .nodeset, and band 7 at 1.0 V needed the one without KLU (the old replica was run on the same decks by build/dev/noise/opff/opcheck.py). Band 3 at 0.8 V needed the variant without KLU with both. The bench's ngspice CPU time at ff rose from 29.7 to 39.4 minutes.

## Verdict

On its own the change took the jitter estimate from 42.8 to 27.0 ps at tt, from 34.2 to 22.5 ps at ss and from 51.4 to 31.0 ps at ff, which still misses the specification's 12 ps. It kept coverage, the band overlap and power (14.12 mW against 16 mW).

It was not carried into the design. With the widened servo amplifier of doc/failures/ring-servo-amplifier-headroom.md, which was built at the same time, the eight replica units and these level shifters (`signoff sim signoff/ketzo.toml vco --corner ff -j 1 --out build/dev/m_vco_ff` in a copy of the tree, schematic) left the deck of the servo run in band 0 at ff falling back in every variant, and its last variant, without KLU, had not finished after the runner's 30 minutes, so the bench gave no figure at ff. The same combination gave 22.4 ps at ss with 67.6 degrees of margin (model bench, build/dev/m_model_ss). On its own the change made the ff decks need the runner's later variants more often and cost 9.7 more minutes of CPU time at ff, and the CI run could not afford it before the ff operating point is mended.

The jitter row stays open. After the replica, ring_bias's vbn diodes and reference path carry about 70% of the control-path noise power, so the next step is there.
