# Ring oscillator

The oscillator is a five-stage differential current-mode ring on SKY130 at 1.8 V. Each delay cell carries a series RF-CF network from each input to the output of the same polarity. The network adds a left-half-plane zero, which raises the frequency at a given tail current ("A Low-Power Voltage-Controlled Oscillator Using a Bandwidth-Increase Technique", Section III). On this ring it is kept small and gives only 0.6% at tt, because a stronger network lowers the swing below what the ring needs at ff and costs jitter (see RF-CF network below).

Each tail is split in two. The static part, about 70% of the current, sits on vbs, a line that ring_bias filters and sets from the reference current alone. The fine part, about 30%, sits on vbn and carries the tuning (doc/bias.md gives the tail current as a function of band and vctrl). A replica cell at twice a ring cell's width, with the same split tail, and an amplifier set the gate voltage of the PMOS triode loads (vpl) so that the replica's low level equals vlow. About 1 pF of MIM on vpl is the servo's compensation. The swing (vdd - vlow) is 3/8 of vdd from a res_high_po divider, and the tail current is mostly vdd / 2 over a res_high_po resistor, with a share from the constant-gm reference that cancels the resistor's drift, so the frequency follows 1 / (R C) to first order and the swing holds at every crossing (doc/bias.md).

The load resistance is the replica's swing over the tail current, so the frequency at fixed codes goes as I / (C x swing). The RF-CF ring switches before its nodes settle, so it swings only about half of the replica's swing (o0p swings 0.35 V against the replica's 0.66 V in band 5 at 800 MHz at tt, see Results).

## Blocks

| File | Subcircuit | Ports |
|---|---|---|
| circuits/ring_cell.sp | ring_cell | inp inn outp outn vbn vbs vpl vdd vss |
| circuits/ring_core.sp | ring_core | o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vbs vlow vdd vss |
| circuits/ring_bias.sp | ring_bias | vctrl band0 band1 band2 en fast iref vbn vbs vlow vmid vdd vss |

The input device whose gate is inp drains into outn, so outp follows inp. Stage k drives stage k+1, and stage 4 is crossed into stage 0. Every ring node carries a 25 fF wire-load estimate, and vpl carries 10 fF of wire besides its MIM capacitor. While fast is high, ring_bias bypasses the filters on vbs, vlow and vmid so that a band step settles within the band search.

The replica's inputs sit at vdd and vlow, the state of a switched ring cell, so its output repn is the ring's low level. Two NMOS followers drop repn and vlow by one gate voltage, so that a PMOS pair can compare them and still pull vpl near vss. A PMOS pair at vlow itself has no headroom at ss. The pair has a mirror load and takes its current from vbs, so the current follows the band. It drives vpl, which carries about 1 pF of MIM through about 0.5 kOhm of res_high_po.

The loads' threshold is near 1 V, so in the low bands, where vpl is highest, they run close to saturation. The replica's gain from vpl to repn is then about 20, with its own pole near 100 MHz, against about 7.6 and 350 MHz in band 7 at ss. The resistor in series with the vpl capacitor places a zero near 300 MHz, where the servo's loop gain crosses unity in band 0. Without it the servo rang near 240 MHz in band 0 at tt and ff (doc/failures/ring-servo-swing-share.md). The zero does not move the servo pole that the bench reads, because that pole is set by the loop's gain at low frequency over the vpl capacitance.

## Device sizes

The sizes below are the ones to draw. Every replica device is the ring device at twice its width and the same length, without the RF-CF network, because the replica only sets the DC level. In ring_bias each of the eight vbn diodes (2 / 1) is a fine tail at W / 4, and the two vbs diodes (6.6 / 2) together are a static tail at W / 4.36, so the ratios hold over process. Both tails went to 1.25 times their first split sizes so that band 7 at 1.2 V keeps 20% above 800 MHz at ss for extraction (doc/failures/ring-range-top-ss.md).

| Device | W / L (um) | Reason |
|---|---|---|
| Input pair (LVT) | 50 / 0.38 | LVT for gain at a small swing. 19 um2 a device (offset near 1.8 mV) is as much gate as the ring's 6 mW carries at 800 MHz. L = 0.38 gives a better fine ratio than L = 0.5 and lies on the drawing grid |
| Static tail, on vbs | 57.5 / 2 | 1.25 times the first split size, for the top of the range at ss. vbs is filtered, so the large gate costs nothing, and 115 um2 keeps this tail's share of the stage delay spread small |
| Fine tail, on vbn | 8 / 1 | 1.25 times the first split size, like the static tail. The small gate keeps the pole of vbn high, and L = 1 gives four times the area of L = 0.5 against flicker |
| Triode loads (PMOS) | 20 / 0.2 | 4 um2 a device for a load resistance mismatch near 0.35%, and W / L = 100 holds vpl near 0.5 V at tt |
| RF | 0.35 / 6 (res_high_po) | 6.9 kOhm. At 3.5 kOhm or less with 1 pF, band 0 at 0.8 V at ff swings under the 0.45 V start check, and the jitter at tt rises by about 1 ps |
| CF | 6 x 6 (cap_mim_m3_1) | 76 fF, so the zero sits near 300 MHz |
| Replica | ring devices at twice the width, same length | it carries twice a cell's current at the same current density, and its split tail follows the ring's static and fine parts. Its own noise sets the loads of all five cells at once, and twice the devices halve that noise's relative power (doc/failures/jitter-vpl-conversion.md) |
| Level shifters (NMOS followers) | 12 / 1 | their flicker reaches the swing one for one, and W = 12 lowers their gate voltage so that the sinks keep their headroom at ss |
| Level-shift sinks (NMOS, on vbs) | 6.6 / 2 | a tenth of a static tail each, on the filtered line to keep their noise off the swing |
| Amplifier bias (NMOS, on vbs) | 12.4 / 2 | the amplifier's current follows the band. At 6.6 / 2 the servo pole in band 0 at ss was 53 MHz. 12.4 keeps the share of the tail current that 9.9 had before the tails grew by 1.25; at 9.9 the pole in band 7 at ss fell to 59 MHz |
| Amplifier bias diode (PMOS) | 24 / 0.5 | a low gate drive, so that the NMOS bias device keeps 0.15 V above its saturation voltage in band 7 at ss |
| Amplifier tail (PMOS) | 48 / 0.5 | twice the diode. With vlow at 3/8 of vdd below vdd it keeps 0.05 V above its saturation voltage in band 7 at ss, where 16 / 0.5 was 0.15 V short |
| Amplifier pair (PMOS, in its own well on amptail) | 24 / 0.5 | the own well avoids body effect. W = 24 lowers the gate drive so that the tail stays saturated, and its gm sets the servo pole in band 7 at ss. At W = 32 the phase margin in band 0 fell to 9 degrees at tt, and at L = 1 the servo rang harder |
| Amplifier mirror (NMOS) | 8 / 0.5 | pulls vpl below 0.3 V, where band 7 at ss needs it |
| vpl capacitor | 23 x 23 (cap_mim_m3_1) | about 1 pF makes vpl the servo's dominant pole. With 0.2 or 0.4 pF the servo still rang near 500 MHz in the low bands at tt (doc/failures/ring-servo-ringing.md) |
| vpl zero resistor (xampzero) | 2.85 / 3 (res_high_po) | about 0.5 kOhm in series with the vpl capacitor, for a zero near 300 MHz. 1 kOhm and 0.26 kOhm left less phase margin in band 0 (doc/failures/ring-servo-swing-share.md) |

## RF-CF network

Each ring node is joined through one network to the node before it and through another to the node after it. For the ring's own mode, with 36 degrees from stage to stage, the two act together as one admittance of 2 (1 - cos 36°), about 0.38 times a network's, from the node to ground. Above its zero the network is a resistor of about 2.6 RF across the load, so it raises the frequency by lowering the swing. Below its zero it is a capacitor that slows the ring. A zero near 800 MHz therefore does not help: 1.2 kOhm with 133 fF made band 4 at vmid 11% slower at tt. With CF near 1 pF the ring gets faster, but its swing falls faster than its frequency rises, because it already switches before its nodes settle.

The table gives the gain at equal tail current, band 4 at vmid at tt, and the swing of o0p - o0n at the bench's lowest current. Each row is a scratch run of the oscillator deck (`ketzo.oscillator.simulate`) on the vco bench's netlist of commit 66b1876 with the sizes changed (schematic). The vco bench holds the swing to at least 0.45 V peak to peak after start-up.

| RF | CF | Gain, tt | Swing, band 0 at 0.8 V, tt (V) | Swing, band 0 at 0.8 V, ff (V) |
|---|---|---|---|---|
| none | none | | 0.617 | 0.530 |
| 0.35 / 6, 6.9 kOhm (kept) | 6 x 6, 76 fF | +0.6% | 0.573 | 0.494 |
| 1.41 / 14, 3.5 kOhm | 22 x 22, 0.98 pF | +2.9% | 0.517 | 0.433 |
| 1.41 / 8, 2.1 kOhm | 22 x 22, 0.98 pF | +5.2% | 0.473 | 0.392 |
| 1.41 / 4, 1.2 kOhm | 22 x 22, 0.98 pF | +7.6% | 0.407 | |
| 1.41 / 3, 0.97 kOhm | 38 x 38, 2.9 pF | +10.9% | 0.352 | |
| 2.85 / 4, 0.60 kOhm | 38 x 38, 2.9 pF | +17.2% | | |

Every stronger network fails the start check at ff in band 0 at 0.8 V, where the swing reference is smallest. The last one swings only 0.439 V even in band 4 at vmid at tt. The full list of sizes tried is in doc/failures/ring-rfcf-swing.md.

### Phase noise at equal frequency

The paper compares its ring with and without the network at the same frequency (Section IV, -89.75 dBc/Hz with it and -93.59 dBc/Hz without, at 1 MHz from 2.7 GHz). The table below does the same near 800 MHz at tt. Each ring ran in a band that holds 800 MHz near its middle, at the vctrl that a line through two frequency runs gives for 800 MHz. The free-running phase noise is the project's ring estimate (`ketzo.jitter`: ring_kicks, ring_noise, isf_from_kicks and cyclostationary, as in the model bench) from a scratch script on the same netlists, scaled from the kicked run's frequency to 800 MHz (schematic).

| Ring | Band, vctrl | Kicked run (MHz) | Γ rms (rad/C) | ISF fit residual | Ring at 1 MHz (dBc/Hz) |
|---|---|---|---|---|---|
| without RF-CF | 4, 0.959 V | 802.4 | 4.04e12 | 32% | -96.3 |
| 6.9 kOhm, 76 fF (kept) | 4, 0.945 V | 802.1 | 4.28e12 | 22% | -95.8 |
| 3.5 kOhm, 0.98 pF | 4, 0.895 V | 806.0 | 4.46e12 | 70% | -95.5 |
| 2.1 kOhm, 0.98 pF | 3, 1.021 V | 804.6 | 4.69e12 | 34% | -94.8 |
| 1.2 kOhm, 0.98 pF | 3, 0.963 V | 802.7 | 5.55e12 | 43% | -93.2 |
| 0.97 kOhm, 2.9 pF | 3, 0.869 V | 812.5 | 1.17e13 | 82% | -85.8 |

Like the paper's, the network costs phase noise at equal frequency, since the faster ring reaches 800 MHz at a lower tail current and a smaller swing. The last row's fit residual is 82% of Γ's rms, so its figure is uncertain by several dB.

### Jitter

The model bench at tt was run on commit 66b1876 with the kept size and on copies of it with the two weakest of the stronger sizes (`signoff sim signoff/ketzo.toml model --corner tt -j 1`, KETZO_WORKERS=2, schematic, estimate by the model). The kept size gives the figures of the README to the printed digits. The other two stopped at the start check in band 3 at 0.8 V and -40 C (0.39 and 0.42 V) after the jitter estimate at the lock point had run. The totals of those two are read from the estimate's plot (phase_noise.png), and their control path is the sum in power of the groups it printed. The ring column repeats the equal-frequency estimates above.

| RF-CF | Gain, tt | Ring at 1 MHz (dBc/Hz) | Lock point | Control path (ps) | Jitter estimate (ps) |
|---|---|---|---|---|---|
| 6.9 kOhm, 76 fF (kept) | +0.59% | -95.8 | band 4, 0.943 V | 9.09 | 10.86 |
| 3.5 kOhm, 0.98 pF | +2.9% | -95.5 | band 3, 1.080 V | 10.10 | 11.98 |
| 2.1 kOhm, 0.98 pF | +5.2% | -94.8 | band 3, 1.019 V | 9.68 | 11.92 |

The gain costs jitter in the ring and in the control path, whose replica and vbn terms grow (replica 6.35, 7.19 and 6.91 ps, vbn 2.69, 3.24 and 3.05 ps in the order of the table) when 800 MHz moves to band 3 at a lower tail current. The network therefore keeps its size, and the rfcf_gain row (at least 15%) stays pending with its figures. A gain of 15% needs about 0.6 kOhm with 3 pF, which takes the swing at band 4 at tt to 0.44 V.

## Running the bench

You run the oscillator bench at one corner with:

```
signoff sim signoff/ketzo.toml vco --corner tt --out build/dev/NAME -j 1
```

The bench (ketzo/benches/vco.py with the deck template benches/vco.sp) takes iref from bias_ref, loads the ring with ten cml2cmos converters, 30 fF on each phase and the divider and detector input stages on every tap, and drives vctrl through 10 Ohm. It runs every band at vctrl = 0.8 and 1.2 V and times phase 0 over at least 6 cycles after 3 ns of start-up. When a converter cannot follow the ring, the point is timed on the ring nodes instead and counted in converter_missed_points.

The runs of one band share one ngspice process, which alters the vctrl source between transients (ketzo/oscillator.py, sequence). Reading and expanding the netlist costs about 10 s of CPU a process, a third of a frequency run, and each transient still solves its own held operating point, so a band's runs give the frequencies of separate decks to the printed digits.

In bands 0 and 7 the same process then steps vctrl from 1.0 to 1.02 V and repeats the run with no step, so that the start-up drift of both runs cancels. The difference of their stage 0 crossings grows as (df / f) (t - ts - tau) once the response has settled, and tau is the single-pole time constant of the oscillator's response (ketzo/oscillator.py, servo_pole). The run without the step gives the band's frequency at 1.0 V (band{b}_mid_mhz). Only the end bands are stepped, because a run that steps every band finds the least pole in band 7 at every corner. Set KETZO_SERVO_BANDS=all to step every band. The table comes from `KETZO_SERVO_BANDS=all signoff sim signoff/ketzo.toml vco --corner C -j 1` on 7df7edc at each corner (schematic), in MHz.

| Corner | Band 0 | Band 1 | Band 2 | Band 3 | Band 4 | Band 5 | Band 6 | Band 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 90.7 | 93.4 | 92.6 | 92.4 | 91.8 | 88.1 | 86.3 | 82.8 |
| ss | 80.3 | 80.4 | 79.1 | 78.3 | 76.4 | 74.7 | 70.8 | 66.4 |
| ff | 96.4 | 98.5 | 100.6 | 101.1 | 101.0 | 100.6 | 98.7 | 95.9 |

The pole falls toward band 7, where the replica's gain from vpl to repn is lowest (about 7.6 at ss, against about 20 in band 0), and it rises only a few per cent from band 0 to band 1 or 3, so bands 0 and 7 bound the row. On the servo before its resize (the CI run of a9cf605) the fits of bands 3 and 5 read 102 to 142 MHz, well above their neighbours. The bench's pole is the area under the step's lag, and a servo that rings reads a smaller area, so a higher pole. That servo rang near 240 MHz in the low bands (doc/failures/ring-servo-swing-share.md), which is the likely cause; the old circuit was not run again to show it. With 0.5 kOhm in series with the vpl capacitor the fit of every band lies within 7% of its neighbours'.

After the middle points, the bench runs band 4 at vmid again on a copy of its own netlist with xrfp, xcfp, xrfn and xcfn taken out of ring_cell (`ketzo.oscillator.without_rfcf`, which fails unless it finds each of the four exactly once in that subcircuit). Both rings then carry the same codes and vctrl, so the same tail current, and the gain of the product's ring over the copy is printed as rfcf_gain_pct. Band 4's own middle point is reused when the bench has run it.

The lock point is the band whose 1.0 V frequency is nearest 800 MHz, with vctrl interpolated to 800 MHz. Besides the end bands, 1.0 V is run only in the band whose ends have a geometric mean nearest 800 MHz, and in any other band within 2.5% as near, because that mean runs about 1% below the band's 1.0 V frequency. The supply gain is taken at the lock point at vdd +/- 50 mV, and the drift at the same codes at -40 and 125 C. The lock point and its temperature ends run in one process, with ngspice's temp option set between transients. At ss (125 C) and ff (-40 C) only the far end is run. The lock band's window ends (0.8 and 1.2 V) are run at each far end as well, in one process for each end, and compared with the same band's ends in the corner's own table. A ring that fails to start at a window end leaves that end's window figures out, with the reason printed, and no row stands on them. In the scratch run at tt on 501ffba (`signoff sim signoff/ketzo.toml vco --corner tt`, schematic) the two processes took 48.0 s and 32.2 s of a whole bench's 462 s of ngspice CPU, and band 4 drifted -10.48 and -4.67% to -40 C and +4.39 and -1.03% to 125 C at 0.8 and 1.2 V, against -7.75 and +1.94% at the lock point (0.9466 V).

On the schematic at tt, with other benches running beside it on the 8-core machine, the bench spent 814 s of ngspice CPU (`signoff sim signoff/ketzo.toml vco --corner tt -j 1 --out build/w_vco/new2_tt` with KETZO_WORKERS=2), against 1464 s for the earlier bench, which ran every point and the servo step of every band in decks of their own (build/w_vco/base_tt), with the same band ends and least pole. A band's process costs 45 to 60 s with two runs and about 150 s with the servo step's two more.

| Figure | Meaning |
|---|---|
| fmin_mhz, fmax_mhz, overlap_min_pct, fine_ratio_min | coverage as the architecture defines it |
| band{b}_low_mhz, band{b}_mid_mhz, band{b}_high_mhz | frequency at 0.8, 1.0 and 1.2 V in band b (1.0 V in the bands that ran it) |
| lock_band, lock_vctrl_v | codes near 800 MHz |
| fine_down_pct, fine_up_pct | change from the lock point to 0.8 V and to 1.2 V in the lock band |
| drift_to_cold_pct, drift_to_hot_pct | change at the lock codes from the corner's temperature to -40 C and to 125 C |
| drift_ppm_per_k | the larger of those changes per kelvin, as a slope |
| drift_{point}_to_{end}_pct | change from the corner's temperature to end (cold or hot) at point: lock (the lock codes), low or high (0.8 or 1.2 V in the lock band) |
| kvdd_mhz_per_v | supply gain at the lock codes |
| servo_pole_min_mhz, band{b}_servo_pole_mhz | 1 / (2 pi tau), least over the stepped bands and in each of them |
| rfcf_gain_pct | frequency gain of the RF-CF network at equal tail current, band 4 at vmid, against the same ring without it |

The stage delay spread is measured on benches/ring_mismatch.sp, which holds the ring with its bias, converters and tap loads at band 5 and vctrl = 1.07 V, where it runs at 800 MHz at tt. It times the ten ring crossings in one window and prints the spacing of each to the next, less a tenth of the period, and their rms scaled to 800 MHz (spacing_rms_800_ps). The bench is not in signoff/ketzo.toml. You run it with mismatch samples from a configuration (CONFIG below) that adds the bench and a row on spacing_rms_800_ps with samples = 16:

```
signoff sim CONFIG ring_mismatch --corner tt --samples 16 -j 1
```

The deck's band sources and its .ic and .nodeset lines belong to one band. If you move the deck to another band, set MISMATCH_BAND in ketzo/benches/phases.py, paste the lines that mismatch_held() returns, and change the band in tests/test_phases.py, which checks that the deck holds that band's start.

## Results

The oscillator bench's figures at tt, ss and ff are in the results table of README.md.

The gain of the RF-CF network comes from the vco bench in the run of `.ci/run` on a clean clone of cce2bb4 (schematic), on the swing at 3/8 of vdd, Rdeg at 0.6 kOhm and the replica at twice a cell. The coverage, overlap and servo pole are those of the README's results table. On the earlier bias (66b1876) the gain was 0.59, 1.12 and -0.05%.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band 4 at 1.0 V with RF-CF (MHz) | 828.9 | 733.1 | 908.1 |
| Band 4 at 1.0 V without RF-CF (MHz) | 824.2 | 728.1 | 904.8 |
| rfcf_gain_pct (project: at least 15) | 0.57 | 0.69 | 0.37 |
| fmin_mhz | 519.23 | 480.80 | 523.34 |
| fmax_mhz | 1125.65 | 969.75 | 1285.47 |
| overlap_min_pct | 59.26 | 52.15 | 63.64 |
| servo_pole_min_mhz | 82.8 | 66.4 | 95.9 |

The figures below are from the schematic, on the ring files of commit cfdf200. The stage delay spread is 2.26 ps rms at 800 MHz, the mean of spacing_rms_800_ps over 16 samples at tt in band 5 at vctrl = 1.07 V (`signoff sim CONFIG ring_mismatch --corner tt --samples 16 -j 1`). The per-sample figures ran from 1.50 to 3.11 ps with an rms of 2.32 ps, and the sample periods at the fixed codes from 1217 to 1308 ps. Without mismatch (the same command with a row that has no samples and `--samples 0`) the period is 1249.8 ps and the deck prints 0.38 ps.

The servo is settled. A scratch copy of the deck with the waveform figures added (`signoff sim CONFIG probe --corner tt -j 1`) shows repn moving by 6.0 mV peak to peak from 10 to 14 ns and by 1.7 mV from 18 to 22 ns, and vpl by 0.85 and 0.27 mV about a mean of 0.533 V. In the same run vlow is 1.137 V, so the replica swings 0.66 V, and o0p swings 0.35 V. The 0.38 ps without mismatch is a floor of the single-window figure. It times one cycle against a period taken over four, and the cycle periods differ by up to 1.4 ps, so one spacing (the one that closes the cycle) takes about -1.1 ps and the other nine about +0.12 ps. Averaged over 12 cycles, the same deck gives 0.04 ps, with cycle periods from 1248.8 to 1250.2 ps and no trend.

The share of each device group comes from steps on one device of stage 2 in a scratch copy of the deck, with the ring cells copied in and a source in series with the device's gate (`signoff sim CONFIG ring_shift --corner tt -j 1`). The kit models the mismatch of these transistors as a threshold shift alone, with a sigma of its matching constant over sqrt(W L), so a gate source gives exactly that shift. The copy averages every spacing over 12 cycles to keep the single-window floor out of the steps. The rms change of the ten spacings for one device, per volt, times the device's sigma and the square root of the number of such devices in the ring gives the group's share, and the shares add in quadrature. This assumes that the response is linear over the step, that every stage acts alike, and that the input device on inn and the load on outn act like their partners, which the ring's symmetry gives.

| Group | Devices | Sigma | Step | Spacing change, rms | Share at 800 MHz |
|---|---|---|---|---|---|
| Input pair, LVT 50 / 0.38 | 10 | 1.25 mV | 5 mV | 1.29 ps | 1.02 ps |
| Static tail, 46 / 2 (earlier size) | 5 | 0.35 mV | 2 mV | 0.29 ps | 0.11 ps |
| Fine tail, 6.4 / 1 (earlier size) | 5 | 1.42 mV | 10 mV | 0.50 ps | 0.16 ps |
| Loads, PMOS 20 / 0.2 | 10 | 2.93 mV | 10 mV | 2.28 ps | 2.10 ps |
| RF, res_high_po 0.35 / 6 | 10 | 117 Ohm | 500 Ohm | 0.13 ps | 0.10 ps |
| Converter input devices, 6 / 0.5 | 20 | 2.22 mV | 10 mV | 0.027 ps | 0.027 ps |
| All, in quadrature | | | | | 2.35 ps |

The shares add to 2.35 ps against the 2.32 ps rms of the 16 samples, so they account for the mismatch.

## Known limits

The stage delay spread (2.26 ps) is about 2.3 times the 1.0 ps that the spacing budget gives the ring. The loads (2.10 ps) and the input pair (1.02 ps) carry nearly all of it, and the split tail (0.11 and 0.16 ps) hardly matters. A share falls with the square root of the area, so 1.0 ps needs, for example, about 4 times the pair area and 6.5 times the load area. The node capacitance that comes with that area must still fit the ring's 6 mW at 800 MHz.

The bench's single-window figure reads 0.38 ps without mismatch (see Results), and every sample carries that floor. Averaging the spacings over several cycles, as the scratch copy does, removes it.
