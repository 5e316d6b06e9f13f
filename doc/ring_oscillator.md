# Ring oscillator

The oscillator is a five-stage differential current-mode ring on SKY130 at 1.8 V. Each delay cell carries a series RF-CF network from each input to the output of the same polarity. The network adds a left-half-plane zero and raises the frequency at a given tail current ("A Low-Power Voltage-Controlled Oscillator Using a Bandwidth-Increase Technique", Section III).

An eighth-scale replica cell and an amplifier set the gate voltage of the PMOS triode loads (vpl) so that the low output level equals vlow. The bias block sets every tail current to I = M(band) x (I0 + (vctrl - vmid) / Rdeg), and the swing is the reference current through a res_high_po resistor. The ring settles within each half period, so its own swing is about the replica's and the frequency at fixed codes goes as I / (C x swing). I0 and the swing come from one reference, so the frequency follows 1 / (R C) to first order.

## Blocks

| File | Subcircuit | Ports |
|---|---|---|
| circuits/ring_cell.sp | ring_cell | inp inn outp outn vbn vpl vdd vss |
| circuits/ring_core.sp | ring_core | o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vlow vdd vss |
| circuits/ring_bias.sp | ring_bias | vctrl band0 band1 band2 en iref vbn vlow vmid vdd vss |

The input device whose gate is inp drains into outn, so outp follows inp. Stage k drives stage k+1, and stage 4 is crossed into stage 0. Every ring node carries a 25 fF wire-load estimate and vpl carries 10 fF.

## Device sizes

The sizes below are the ones to draw. Every replica device is the ring device at W / 8 with the same L, and the vbn diodes in ring_bias are a ring tail at W / 15 with the same L.

| Device | W / L (um) | Reason |
|---|---|---|
| Input pair (LVT) | 50 / 0.375 | 19 um2 a device, about 1.8 mV of pair offset sigma, is as much gate as the ring's 6 mW carries at 800 MHz. L = 0.375 gave a better fine ratio than L = 0.5 (1.30 against 1.23 in band 3 at tt) |
| Tail | 15 / 0.5 | the five tail gates load vbn, and at L = 2 its pole fell near 10 MHz |
| Triode loads | 20 / 0.2 | 4 um2 a device, and W / L = 100 holds vpl near 0.5 V at tt. Loads at L = 0.15 raised the stage delay spread from 1.56 to 2.06 ps |
| RF | 0.35 / 6 (res_high_po) | about 7 kOhm |
| CF | 6 x 6 (cap_mim_m3_1) | about 80 fF, so the zero sits near 300 MHz |
| Replica | ring devices at W / 8 | a quarter-scale replica with its amplifier would pass its 0.5 mW share |
| Level-shift sinks and amplifier bias | 1 / 0.5 | 1/15 of a tail each, so the servo speeds up with the band |

The first cut's 100 fF compensation capacitor on vpl is gone, because the loads now put about 0.35 pF of gate on vpl and that node is the servo's dominant pole. With it, the pole of the frequency response in band 0 at tt was 56 MHz, and 62 MHz without it.

## Running the bench

You run the oscillator bench at one corner with:

```
signoff sim signoff/ketzo.toml vco --corner tt --out build/dev/NAME -j 1
```

The bench (ketzo/benches/vco.py with the deck template benches/vco.sp) takes iref from bias_ref, loads the ring with ten cml2cmos converters, 30 fF on each phase and the divider and detector input stages on every tap, and drives vctrl through 10 Ohm. It runs every band at vctrl = 0.8 and 1.2 V and times phase 0 over at least 6 cycles after 3 ns of start-up. When a converter cannot follow the ring, the point is timed on the ring nodes instead and counted in converter_missed_points.

In every band the bench then steps vctrl from 1.0 to 1.02 V and repeats the run with no step, so that the start-up drift of both runs cancels. The difference of their stage 0 crossings grows as (df / f) (t - ts - tau) once the response has settled, and tau is the single-pole time constant of the oscillator's response (ketzo/oscillator.py, servo_pole). The run without the step gives the band's frequency at 1.0 V (band{b}_mid_mhz).

The lock point is the band whose 1.0 V frequency is nearest 800 MHz, with vctrl interpolated to 800 MHz. The supply gain is taken there at vdd +/- 50 mV, and the drift at the same codes at -40 and 125 C. At ss (125 C) and ff (-40 C) only the far end is run.

| Figure | Meaning |
|---|---|
| fmin_mhz, fmax_mhz, overlap_min_pct, fine_ratio_min | coverage as the architecture defines it |
| band{b}_low_mhz, band{b}_mid_mhz, band{b}_high_mhz | frequency at 0.8, 1.0 and 1.2 V in band b |
| lock_band, lock_vctrl_v | codes near 800 MHz |
| fine_down_pct, fine_up_pct | change from the lock point to 0.8 V and to 1.2 V in the lock band |
| drift_to_cold_pct, drift_to_hot_pct | change at the lock codes from the corner's temperature to -40 C and to 125 C |
| drift_ppm_per_k | the larger of those changes per kelvin, as a slope |
| kvdd_mhz_per_v | supply gain at the lock codes |
| servo_pole_min_mhz, band{b}_servo_pole_mhz | 1 / (2 pi tau), least over the bands and in each band |

The stage delay spread is measured on benches/ring_mismatch.sp, which holds the ring with its bias, converters and tap loads at band 5 and vctrl = 0.975 V, near 805 MHz at tt. It times the ten ring crossings in one window and prints the spacing of each to the next, less a tenth of the period, and their rms scaled to 800 MHz (spacing_rms_800_ps). You run it with mismatch samples:

```
signoff sim CONFIG ring_mismatch --corner tt --samples 16 -j 2
```

## Results

The latest runs start every deck from the held state of ketzo/benches/vco.py (held_state) with the wider servo amplifier, on the schematic. `signoff sim signoff/ketzo.toml vco --corner C -j 1` gave a least servo pole of 94.1, 78.8 and 90.9 MHz at tt, ss and ff, a fine ratio of 1.237, 1.160 and 1.313, and 508.1 to 1330.5, 503.4 to 1121.6 and 513.1 to 1535.3 MHz of coverage, with no operating point falling back. Its ngspice CPU time was 602 s at tt and 1424 s at ff before the held converter outputs, decoder nodes and servo guesses, and 584 s at ss with the outputs and guesses (doc/failures/oscillator-ff-gmin-stepping.md). The older figures below were measured before the held start and with the first-cut amplifier.

The figures below are from the schematic with estimated wire loads, on the ring files described here and the bias files of the same working tree. The tt column comes from one whole run of the bench (`signoff sim CONFIG vco --corner tt -j 1`). The ss run stopped at the servo fit of band 6, whose pole needed a longer record than the bench then gave. The ff run was stopped after the band ends, because every ff point took about two minutes of CPU time. In both cases the missing figures were then run by the same functions of ketzo/benches/vco.py on that run's corner netlist (marked "reduced"). The bench now repeats a servo pair once with twice the record when the first is too short.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_mhz (band 0, 0.8 V) | 507.7 | 512.6 | 512.0 |
| fmax_mhz (band 7, 1.2 V) | 1329.0 | 1039.9 | 1559.2 |
| overlap_min_pct | 52.1 | 49.1 | 60.4 |
| fine_ratio_min | 1.222 (band 7) | 1.098 (band 7) | 1.307 (band 7) |
| lock band, vctrl | 3, 0.958 V | 4, 0.981 V (reduced) | 2, 0.978 V (reduced) |
| fine_down_pct, fine_up_pct | -12.0, +14.5 | -8.8, +8.1 (reduced) | -18.1, +17.8 (reduced) |
| drift_to_cold_pct | -5.66 | -1.75 (reduced) | not run (ff is at -40 C) |
| drift_to_hot_pct | -0.55 | not run (ss is at 125 C) | +2.94 (reduced) |
| drift_ppm_per_k | 845 | 106 (reduced) | 178 (reduced) |
| kvdd_mhz_per_v | +88.2 | +156.9 (reduced) | +72.7 (reduced) |
| servo_pole_min_mhz | 56.7 (band 7) | 32.7 (band 7, reduced) | 52.5 (band 7, reduced) |
| converter_missed_points | 0 | 0 | 0 |
| ngspice CPU time of the bench | 1645 s | 961 s to the stop, 395 s reduced | about 120 s a point, band ends only |

| Band | tt 0.8 / 1.0 / 1.2 V | ss 0.8 / 1.0 / 1.2 V | ff 0.8 / 1.2 V |
|---|---|---|---|
| 0 | 507.7 / 614.2 / 699.7 | 512.6 / 582.0 / 637.1 | 512.0 / 776.3 |
| 1 | 568.5 / 678.9 / 767.2 | 561.0 / 632.2 / 688.5 | 579.6 / 857.7 |
| 2 | 634.5 / 748.9 / 840.2 | 613.0 / 686.2 / 743.6 | 657.4 / 945.2 |
| 3 | 706.5 / 825.2 / 919.6 | 669.3 / 744.4 / 802.5 | 740.1 / 1041.7 |
| 4 | 785.9 / 909.0 / 1006.8 | 730.5 / 807.2 / 865.5 | 834.8 / 1147.5 |
| 5 | 873.9 / 1002.0 / 1103.5 | 797.3 / 874.6 / 931.0 | 937.5 / 1266.4 |
| 6 | 973.2 / 1106.6 / 1211.2 | 870.3 / 944.7 / 994.0 | 1055.5 / 1402.1 |
| 7 | 1087.1 / 1225.1 / 1329.0 | 947.3 / 1010.0 / 1039.9 | 1192.6 / 1559.2 |

The ss points at 1.0 V in bands 6 and 7 come from the reduced runs.

| Band | tt servo pole (MHz) | ss servo pole (MHz) | ff servo pole (MHz) |
|---|---|---|---|
| 0 | 88.3 | 96.4 | 73.1 (reduced) |
| 1 | 88.1 | 87.4 | not run |
| 2 | 83.6 | 83.1 | not run |
| 3 | 80.2 | 77.0 | not run |
| 4 | 73.4 | 68.4 | not run |
| 5 | 69.2 | 60.9 | not run |
| 6 | 65.5 | 60.7 (reduced) | not run |
| 7 | 56.7 | 32.7 (reduced) | 52.5 (reduced) |

At every corner the drift to the far end of the temperature range is smaller than the fine range on the side that the loop needs. A loop locked at tt and cooled to -40 C needs about 6% more frequency and has 14.5% above its lock point, at ss (125 C) cooling needs 1.8% against 8.1%, and at ff (-40 C) warming to 125 C needs 2.9% less against 18.1%. The fine range at ss is narrow because the ss tuning curves flatten in the upper bands.

The ring core (ring, replica and amplifier) drew 5.80 mW at tt in band 3 at vctrl = 0.958 V, where it ran at 804 MHz with the converters and tap loads in place (a scratch copy of the vco deck with the ring on its own supply, `signoff sim CONFIG ... --corner tt`, schematic). By the device ratios (five tails, a replica tail of 1/8 and five amplifier currents of 1/15) that is 5.31 mW for the ring and 0.49 mW for the replica and its amplifier.

The stage delay spread of the split-tail ring is 2.96 ps rms at 800 MHz, the mean of spacing_rms_800_ps over 16 samples at tt in band 5 at vctrl = 0.975 V (`signoff sim CONFIG ring_mismatch --corner tt --samples 16 -j 1`, schematic, where CONFIG is signoff/ketzo.toml with the ring_mismatch bench and row added). The per-sample figures ran from 1.38 to 6.81 ps, and the sample periods at fixed codes from 1224 to 1288 ps. These runs, and every run below, had the fine tail at 3.2 / 0.5, the level shifters at 2 / 0.5 and the 200 fF on vpl with no series resistor. The same command on the later tree, with the fine tail at 6.4 / 1, the level shifters at 4 / 1 and a res_high_po in series with the vpl capacitor, gave 8.56 ps (4.28 to 15.37 ps, periods 1224 to 1300 ps), and its shares were not taken. Without mismatch, the scratch copy described below runs with a period of 1242 ps and already prints 1.08 ps, because the replica servo oscillates and moves the crossings from cycle to cycle (see Known limits).

The share of each device group comes from steps on one device of stage 2 in a scratch copy of the deck, with the ring cells copied in and a source in series with the device's gate (`signoff sim CONFIG ring_shift --corner tt -j 1`, schematic). The kit models the mismatch of these transistors as a threshold shift alone, with a sigma of its matching constant over sqrt(W L), so a gate source gives exactly that shift. The copy averages every spacing over 12 cycles to keep the servo's oscillation out of the steps. The rms change of the ten spacings for one device, per volt, times the device's sigma and the square root of the number of such devices in the ring gives the group's share, and the shares add in quadrature. This assumes that the response is linear over the step, that every stage acts alike, and that the input device on inn and the load on outn act like their partners, which the ring's symmetry gives.

| Group | Devices | Sigma | Step | Spacing change, rms | Share at 800 MHz |
|---|---|---|---|---|---|
| Input pair, LVT 50 / 0.38 | 10 | 1.25 mV | 5 mV | 1.40 ps | 1.11 ps |
| Static tail, 46 / 2 | 5 | 0.35 mV | 2 mV | 0.26 ps | 0.10 ps |
| Fine tail, 3.2 / 0.5 | 5 | 3.20 mV | 10 mV | 0.40 ps | 0.29 ps |
| Loads, PMOS 20 / 0.2 | 10 | 2.93 mV | 10 mV | 2.12 ps | 1.96 ps |
| RF, res_high_po 0.35 / 6 | 10 | 117 Ohm | 500 Ohm | 0.13 ps | 0.09 ps |
| Converter input devices, 6 / 0.5 | 20 | 2.22 mV | 10 mV | 0.025 ps | 0.025 ps |
| All, in quadrature | | | | | 2.28 ps |

The converters do not add to the spread. With the converters and tap loads taken off, the ring runs with a period of 1070 ps, and the same steps give 1.06, 0.10, 0.29 and 1.96 ps at 800 MHz for the first four groups, 2.25 ps together against 2.28 ps with them. Their own input devices add 0.025 ps. The first 6 of the 16 samples, run again on the scratch copy without steps (`signoff sim CONFIG ring_shift --corner tt --samples 6 -j 1`), gave the same single-window figures to four digits and 1.42 to 2.83 ps over 12 cycles, with an rms of 2.30 ps against the 2.28 ps of the table. The shares therefore cover the mismatch, and the rest of the 2.96 ps is the servo's oscillation, which some samples raise well above the nominal 1.08 ps (4.37 ps in one window against 2.10 ps over 12 cycles).

## Known limits

The stage delay spread (2.96 ps, or 2.3 ps with the servo's oscillation averaged out) is about three times the 1.0 ps that the spacing budget gives the ring. The loads (1.96 ps) and the input pair (1.11 ps) carry nearly all of it, and the split tail (0.10 and 0.29 ps) no longer matters. A share falls with the square root of the area, so 1.0 ps with the tails as they are and a stable servo needs, for example, about 2.7 times the pair area and 8.6 times the load area.

The replica servo is not stable with this ring. In band 5 at vctrl = 1.0 V and tt, repn oscillates near 510 MHz and grows with a time constant of about 20 ns even with the ring stopped by sources on o0p and o0n. With the ring running it reaches about 80 mV peak to peak on repn at 55 ns, and gear integration gives the same growth as trap. In band 3 at vctrl = 1.0 V it runs near 417 MHz, 3/5 of the ring frequency, reaches 0.38 V peak to peak on repn, and moves the ring period by up to 5% from cycle to cycle. These figures are from `ngspice -b` runs of scratch copies of the deck with signoff's tt header and a waveform dump added, on the schematic. Without mismatch the oscillation alone gives 1.08 ps of spacing spread in the bench's window, so the 1.0 ps budget cannot be met until the servo is stable. On the later tree with the series resistor on the vpl capacitor the spread rose to 8.56 ps, and the cause has not been traced.

The fine ratio falls with the band, because the frequency grows more slowly than the tail current at high current. It misses 1.20 at ss from band 3 upward (1.098 in band 7) and 1.30 at tt in bands 4 to 7 (1.222 in band 7). Band 0 to band 3 at tt and every band at ff meet both.

The servo pole falls with the band as well. It misses 60 MHz in band 7 at every corner (56.7 MHz at tt, 32.7 MHz at ss and 52.5 MHz at ff) and holds at least 60.7 MHz in bands 0 to 6 at tt and ss. The lag is mostly in the bias path, where vbn and the band mirror settle over 2 to 3 ns at tt, with the replica servo behind them. At ss the top bands are also where the tuning curves flatten, and a 20 mV step moved band 7 by only 0.4%. The cause of that flattening was not isolated.

The bench takes far more than the 10 minutes aimed for, mostly in the sixteen servo runs of about 25 ns each. At ff every point takes over two minutes of CPU time, which is the converter's slowness at cold ff.
