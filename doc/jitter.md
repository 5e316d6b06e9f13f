# Jitter estimate

The random jitter of KETZO is an estimate, not a simulated figure. ngspice has no periodic noise analysis and its devices are silent in a transient, so `ketzo.jitter` builds the phase noise of the locked loop from simulated sensitivities and device noise. The ring's impulse sensitivity function (ISF) comes from charge kicks in one transient, every block's noise comes from .noise at frozen bias points, and the model's closed-loop transfers shape each source before it is integrated from 10 kHz to 25 MHz. Every figure below is from the schematic with the estimated wire loads.

The model bench calls the estimate at each corner and holds the specification's jitter row (at most 12 ps rms at the worst corner, 9 ps as a stretch) to its total.

## Ring

The ring runs at the lock point (the loop's band, and vctrl solved from the fitted oscillator for n fref) with its bias, its ten converters and every tap load, as in the oscillator bench. It starts from the oscillator deck's held state: `.ic` (without `uic`) holds the ten ring nodes at one switched state and every converter and tap load at the levels that state gives, and `.nodeset` gives the reference lines a first guess. The deck is refused unless every one of those nodes is held. After ten cycles of start-up, 20 triangular kicks of 2 fC and 10 ps are injected into o0p, one every two cycles, each a twentieth of a cycle later in phase than the one before. A kick of 2 fC is a few percent of the node's charge swing, so the shift it leaves is linear in the charge. The kicks alternate in sign, so that their shifts do not add up to a ramp that the fit could mistake for a small error in the period. The transient uses 200 steps a cycle and saves only the ring nodes and the bias lines, which keeps the run near 1.1 GB instead of 1.7 GB.

The differential zero crossings of all five stages, rising and falling, from 2.5 cycles before the first kick to the end, are fitted together by least squares. Each of the ten edge classes has its own offset, all share one period and a slow drift, and every kick adds a step to the edges after it. The drift is a sum of Legendre polynomials up to the seventh order in time, because the filtered bias lines still move the ring's phase by a few ps over the run. Edges from a twentieth of a cycle before a kick to one cycle after it are left out, so that only the settled phase shift is kept. The phase of a kick is counted from the last rising crossing of stage 0 before it. The sensitivity per unit charge is then

Γ(φ) = -2π f0 Δt / q   (rad/C, positive where positive charge advances the phase)

where Δt is the settled shift of the later edges and f0 the ring's frequency in the run. A Fourier series of five harmonics through the 20 points gives Γ on a fine grid with its rms and dc values. A shift that does not follow the sign of the charge is fitted alongside and printed. It stays near zero while the kicks are small enough to be linear. The estimate also prints the fit residual and how far the rms and dc move when the edges are given 0.75 cycles to settle instead of one.

The noise at the node is read at twelve points of one unkicked cycle before the first kick. At each point, stage 0's inputs, stage 1's outputs, vbn and vpl are held by sources at their voltages in the cycle, and .noise (default solver) refers the noise at o0p to a test current into o0p. Stage 1 is present because its RF-CF network hangs on o0p. Stage 0's outputs settle to the operating point of the frozen inputs.

The phase noise of one node is the cyclostationary sum

S_φ(f) = [ |c0(f)|² + 2 Σ |ck|² ] / (2π f)²,   k = 1 to 8

where ck is the k-th Fourier coefficient of Γ(φ) times the noise density at phase φ, read at k f0 for k ≥ 1 and at the offset f itself for k = 0. Flicker noise therefore reaches the phase only through the dc term. The ten ring nodes are summed as independent sources. A source that reaches two nodes is then counted at both, which holds for the noise that a cell's pair and tail share between its outputs and for each RF-CF network, whose current leaves one node and enters another. This overstates the ring by up to 3 dB.

## Other sources

| Source | What is simulated | How it reaches the output phase |
|---|---|---|
| Control path (ring_bias, bias_ref, replica and servo) | .noise at vpl with the ten ring nodes held by sources in one switched state, split by source group | each group's share times its gain from vpl to frequency (see below), over f², then the error transfer |
| Pump with its bias | .noise with UP and DN both on, referred to a test current into vctrl, held by a noiseless resistor | times the share of a reference cycle in which UP and DN overlap, then the pump transfer |
| Loop filter (R1) | .noise of the loopfilter cell, referred to a test current into vctrl | the pump transfer |
| Divider | rms output voltage noise of its output stage (divider_inv2, loaded by the PFD) at its switching point, over the fb slope | white time noise at fref, then the reference transfer |
| Reference | nothing, an assumed floor of -140 dBc/Hz at 50 MHz | the reference transfer, which includes N |

`.noise` ignores `.ic`, so the control-path deck holds the ring by construction. A voltage source on each ring node puts every cell in the switched state of the kicked run, and the ring loads vbn and vpl as it does while running. The replica and its servo amplifier stay free, so their noise reaches vpl. The deck is refused unless a source holds each of the ten nodes. The divider and PFD transient starts with the divider in reset and its floating TSPC outputs at the levels the reset leaves (fb low), the PFD between edges with both edge stages precharged and its flags low, and C1 and C2 at the lock voltage. The overlap of UP and DN and the fb slope come from one transient of the divider at N = 16, the PFD, the pump and the filter, clocked at the lock frequency through 200 Ohm at 200 steps a cycle. en is released at 2 ns and the run stops 2 ns after the second reference edge, so that it holds two fb edges and two overlaps. The first of each gave the same figures as the later ones to 0.01 ps at tt, so none is left out. The control path is read at vpl because the replica servo turns every change of the tail current into a change of vpl. The PFD's own device noise is not in the estimate.

## Control path conversion

Noise at vpl reaches the frequency in two ways. Noise that moves the tail current (the V-to-I, the band mirror, vbn, vbs, vmid and the reference) moves the ring's tails and the replica's alike, so it acts like a change of vctrl, and its gain is Kvco over the gain from vctrl to vpl. That gain is taken below 10 kHz, not at each offset: it falls above a few MHz, but the ring follows vpl directly, so dividing by the falling gain would overstate the noise at high offsets. The estimate refuses a gain that is not flat within 5% below 10 kHz. Noise of the replica's own devices, of the servo amplifier with its level shifters and of the swing line vlow moves vpl with the ring's tails unchanged, and the ring follows such a change of vpl more steeply (1.83 times at ff in the model bench on 0db631e, schematic, doc/failures/jitter-vpl-conversion.md). Those three groups take the ring's own sensitivity to vpl. For each group g with share s_g of the noise power at vpl,

S_φ,g(f) = G_g² s_g(f) v_n(f)² / f²,   G_g = Kvco / (dvpl/dvctrl) or ∂f/∂vpl

where v_n is the noise density at vpl (`ketzo.jitter.control_phase`).

The sensitivity comes from two transients of benches/vpl_step.sp, the oscillator deck at the lock point with a source between ring_bias's vlow and the replica. Each runs 82 ns at 50 steps a cycle and times the ring in three 12 ns windows, before a step, during it and after its return, from 20 ns on, because the servo rings for about 20 cycles after the held start. Each later window opens 13 ns after the step's edge, five time constants of a 60 MHz servo pole. The step's change is the middle window less the mean of the outer two, which takes out a linear drift (`ketzo.measure.step_slope`). The first run steps vlow at the replica and its level shifter by 5 mV, so that the servo moves vpl and nothing else. The second forces the five cells' vpl with a source from the level the first run found, by the same change. The forced run gives ∂f/∂vpl, which the estimate uses, and the project row vpl_conversion holds the servo run's slope within 10% of it. The same reading at vbn, converted through the tails, is printed for comparison (control_vbn_dbc_1mhz).

The transfers are the model's `error_transfer`, `pump_transfer` and `reference_transfer` at the lock point. Sources are summed in power.

## Control path by source group

The control path's jitter is also split by where its noise comes from. The same deck runs one .noise at vpl at each of 11 offsets from 10 kHz to 25 MHz (1, 2 and 5 a decade, and 25 MHz), and `print all` writes every device's noise at vpl to a table of its own. Each device is put in a source group by its instance name, and a group's share of the noise power at vpl is its devices' power over the total. The shares are interpolated linearly in log offset (held at the end values outside 10 kHz to 25 MHz), converted with the group's gain, shaped and integrated over the same band as the total. The control path's phase noise is the sum of the groups', so their jitters add up in power to the control path's.

| Group | Instances |
|---|---|
| rdeg | xringbias.xrdeg |
| vtoi | V-to-I pair, I0 sinks and reference diode (xringbias.xvtoi\*, xsink\*, xrefdiode) |
| mirror | fine band mirror, its cascode and the cascode bias (xringbias.xtopdiode, xbase, xseg\*, xswitch\*, xmirrorcasc, xcp\*) |
| vbn | vbn diode and its copies (xringbias.xvbndiode, xvbncopy\*) |
| vbs | static mirror, vbs diodes, vbs filter and bypass (xringbias.xstat\*, xvbsdiode\*, xrvbs\*, xbypvbs\*) |
| vlow | swing resistor, swing sink and cascode, vlow filter and bypass (xringbias.xswing\*, xrswing, xrvlow\*, xbypvlow\*) |
| vmid | vmid devices, filter and bypass (xringbias.xmid\*, xrmid, xcmid, xrvmid\*, xbypvmid\*) |
| reference | bias_ref (xbias.\*) and the deck's diode on the pump's share of it (xcpdiode) |
| replica | xring.xrep\* |
| servo | level shifters and amplifier (xring.xshift\*, xring.xamp\*) |
| ring | the held ring cells (xring.xstage\*) |
| control | decode, enable inverter, fast inverter and the off switches of iref, vtop, vbn and vbs (xringbias.xdecode\*, xeninv, xfastinv, xrefoff, xtopoff, xvbnoff, xvbsoff) |

The off switches of the cascode bias, the static mirror and vmid fall in their own blocks' groups, because the bias bench groups them that way (`ketzo.bias.GROUPS`). The estimate fails if a device of the deck falls in no group or in two, if a table is missing, garbled or at an offset that was not asked for, if the groups do not carry the table's total within 0.1%, or if the groups' jitters differ in power from the control path's by more than 1%. Note that the group named control gives jitter_control_control_ps. The progress lines list each group's share at 100 kHz, 1 MHz and 10 MHz and the four devices with the largest share at 1 MHz.

## Running the estimate

The model bench calls `estimate(folder, loop, corner, vctrl=None)` with a `model.Loop` at the lock point. You can also call it from a command bench of your own. When vctrl is not given, it is solved from the loop's oscillator for n fref in the loop's band, and it must lie inside the control window. The estimate needs every cell in the bench's cell list: ring_core, ring_bias, bias_ref, pfd, chargepump, loopfilter, divider, divider_load, cml2cmos, duty_det and duty_det_load. It returns a dictionary.

| Key | Meaning |
|---|---|
| total_ps | integrated jitter, 10 kHz to 25 MHz, all sources |
| by_source | jitter in ps of ring, control, pump, filter, reference and divider |
| by_control | jitter in ps of each source group of the control path |
| ring_dbc_1mhz | free-running ring phase noise at 1 MHz offset, dBc/Hz |
| control_dbc_1mhz | free-running phase noise of the control path at 1 MHz, dBc/Hz, read at vpl |
| control_vbn_dbc_1mhz | the same, read at vbn |
| isf_rms, isf_dc | rms and dc of Γ, rad/C |
| vctrl, ring_hz | lock point and the ring's frequency in the kicked run |
| pfd_overlap_ps, divider_edge_fs | overlap of UP and DN, and the divider's rms edge noise |
| vpl_gain_hz_per_v | the ring's own sensitivity to vpl, from the forced run, Hz/V |
| vpl_step_hz_per_v | the ring's frequency over vpl for the step of vlow at the replica, Hz/V |
| tail_gain_hz_per_v | Kvco over the gain from vctrl to vpl, Hz/V |
| vpl_step_ratio | vpl_step_hz_per_v over vpl_gain_hz_per_v |

It writes its decks, logs and spectra into the folder, and phase_noise.png with the phase noise of each source against offset. A bench that calls it prints the total as jitter_rms_ps and the split as jitter_ring_ps, jitter_control_ps, jitter_pump_ps, jitter_filter_ps, jitter_reference_ps, jitter_divider_ps and ring_phase_noise_dbc_1mhz, and the control path's groups as jitter_control_GROUP_ps (for example jitter_control_replica_ps). The model bench also prints vpl_step_ratio, which the vpl_conversion row holds between 0.9 and 1.1, and the three gains in GHz/V (vpl_gain_ghz_per_v, vpl_step_ghz_per_v, tail_gain_ghz_per_v).

## Run time

The estimate runs its five independent jobs side by side (`ketzo.spice.each`): the kicked ring followed by the ring's .noise, the control path, the pump and filter, the divider transient followed by its .noise, and the two runs of the vpl step deck. The kicked ring takes most of the CPU time. Its ten converters hold about three quarters of the deck's 1,300 transistors, and a ring cycle at 200 steps costs 5 to 7 s of CPU, so the kick train is kept as short as the fit allows (doc/failures/jitter-isf-short-kick-train.md). The two runs of the vpl step deck took 3.0, 2.6 and 3.4 minutes of CPU at tt, ss and ff in the CI run of cce2bb4.

The table compares the estimate before and after the shorter kick train and divider transient. Each figure comes from the estimate run alone, on the schematic, with the loop that the model bench fitted in the CI run of e57a8a4 (tt and ss) and a9cf605 (ff), the same corner's models and netlist, and at most two ngspice runs at once. The CPU time is that of every ngspice run of the estimate.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ngspice CPU (s) | 753 | 391 | 712 | 342 | 731 | 414 |
| Kicked ring CPU (s) | 632 | 328 | 565 | 293 | 614 | 337 |
| Divider transient CPU (s) | 111 | 51 | 142 | 44 | 100 | 60 |
| Γ rms (rad/C) | 4.28e12 | 4.29e12 | 3.27e12 | 3.05e12 | 5.43e12 | 5.45e12 |
| ISF fit residual (% of rms) | 16.5 | 24.2 | 124.8 | 57.6 | 3.5 | 5.8 |
| Ring (ps) | 5.680 | 5.669 | 5.744 | 5.185 | 6.235 | 6.288 |
| Divider (ps) | 0.056 | 0.055 | 0.080 | 0.081 | 0.043 | 0.044 |
| Total (ps) | 10.870 | 10.865 | 10.366 | 10.067 | 12.370 | 12.396 |

The control path, pump, filter and reference do not depend on the kicks and kept their figures to 0.1%. The divider's term moved by up to 3% because the fb slope is now read at 6.25 ps steps instead of 5 ps (31.96 against 31.12 V/ns at tt). The ring moved by under 1% at tt and ff and by -9.7% at ss, where the kicked ring's phase keeps moving for more than two cycles after each kick (see the limits below), so the ring's figure at ss, before and after, is uncertain by about 10%. The total moved by -2.9% at ss.

## Results

The figures below come from the model bench in the CI run of cce2bb4 (`signoff run signoff/ketzo.toml` on a clean clone, schematic, estimate by the model), with the replica at twice a ring cell and the conversion at vpl above. The loop shaping is the one the same run fitted.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock point | band 4, 0.937 V | band 5, 1.024 V | band 3, 0.945 V |
| Kvco (MHz/V) | 471.9 | 321.9 | 583.9 |
| Γ rms, dc (rad/C) | 4.29e12, 1.09e12 | 3.39e12, 0.71e12 | 5.22e12, 1.63e12 |
| ISF fit residual (% of rms) | 2.3 | 2.7 | 4.2 |
| Ring's own gain from vpl, forced (GHz/V) | -3.491 | -2.308 | -5.611 |
| Ring's gain from vpl, vlow step at the replica (GHz/V) | -3.535 | -2.298 | -5.672 |
| Kvco over dvpl/dvctrl (GHz/V) | 2.306 | 1.623 | 3.116 |
| Free-running ring at 1 MHz (dBc/Hz) | -95.7 | -96.8 | -94.4 |
| Ring (ps) | 4.92 | 5.10 | 5.10 |
| Control path (ps) | 7.61 | 8.05 | 8.72 |
| Pump (ps) | 1.00 | 1.04 | 0.92 |
| Filter R1 (ps) | 1.58 | 1.58 | 1.44 |
| Reference, assumed (ps) | 0.78 | 0.67 | 0.87 |
| Divider (ps) | 0.06 | 0.09 | 0.05 |
| Total (ps) | 9.28 | 9.74 | 10.29 |

The total meets the specification's 12 ps at every corner and misses the 9 ps stretch at every corner. The ring meets the plan's -93 dBc/Hz at 1 MHz at every corner, and the kicks fit within 5% of the rms. The step through the servo agrees with the ring's own gain within 1.3% at every corner, and the ring follows vpl alone 1.42 to 1.80 times as steeply as the tails' conversion would give.

![Phase noise by source at tt](plots/phase_noise_tt.png)

### Control path by source group

The split below comes from the same runs. The groups add up in power to the control path's jitter. The replica, servo and vlow groups are converted with the ring's own gain from vpl, the others with Kvco over dvpl/dvctrl.

| Jitter (ps) | tt | ss | ff |
|---|---|---|---|
| Control path | 7.61 | 8.05 | 8.72 |
| rdeg | 0.48 | 0.48 | 0.44 |
| vtoi | 3.46 | 3.91 | 3.20 |
| mirror | 1.41 | 1.94 | 1.27 |
| vbn | 2.07 | 2.16 | 2.08 |
| vbs | 1.40 | 1.48 | 1.39 |
| vlow | 0.23 | 0.32 | 0.27 |
| vmid | 0.42 | 0.44 | 0.40 |
| reference | 1.45 | 1.74 | 1.35 |
| replica | 5.36 | 4.92 | 6.78 |
| servo | 2.52 | 3.33 | 3.11 |
| ring | 0.01 | 0.01 | 0.01 |
| control | 0.00 | 0.00 | 0.00 |

The same runs printed these shares of the noise power at vpl at tt, before each group's conversion.

| Group | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|
| replica | 28.7% | 35.1% | 25.2% |
| vbs | 32.2% | 2.8% | 0.2% |
| vtoi | 11.5% | 31.0% | 45.5% |
| vbn | 10.7% | 12.5% | 6.4% |
| servo | 6.7% | 8.0% | 4.5% |
| reference | 5.4% | 4.9% | 8.2% |
| mirror | 1.5% | 4.9% | 8.9% |
| vmid | 2.9% | 0.3% | 0.0% |
| vlow | 0.4% | 0.0% | 0.0% |
| rdeg | 0.1% | 0.6% | 1.2% |

The replica is still the largest group at every corner, and the V-to-I comes next. vbs carries a third of the noise power at vpl at 100 kHz but only 3% at 1 MHz, because its filter takes out the higher offsets. vlow and vmid give under 0.5 ps each at every corner. The ring and control groups give under 0.02 ps.

## Limits of the estimate

- Γ is measured on o0p and taken to hold, shifted in phase, for the other nine nodes. Stage 0 is the stage whose tap drives the divider, but every tap carries the same load.
- Frozen-input .noise puts stage 0's outputs at their static operating point rather than at their moving values in the cycle.
- The groups that move the tails are converted with the small-signal gain from vctrl to vpl and the fitted Kvco. A change of the tail current that the servo does not turn into vpl is not counted.
- The ring's sensitivity to vpl is one slope at the lock point, from a step of a few tenths of a millivolt, and it is taken to hold at every offset.
- Pump noise is taken as white within each overlap, so its share of a cycle scales its power.
- The split by source group takes each group's share of the noise at vpl, so it carries the control path's own limits. Between the 11 offsets of the split the shares are interpolated.
- The divider term covers its output stage only, and the PFD's device noise is not included.
- The reference floor is assumed, not measured.
- In the CI run of e57a8a4 the phase of the kicked ring at ss (125 C) kept moving for more than two cycles after each kick, and refitting its 30-kick record with 0.75 to 2.5 cycles of settling moved the ring's term from -4% to +18%. In the CI run of cce2bb4 the fit residual at ss is 2.7% of the rms, and a refit with 0.75 cycles of settling moves the rms by under 0.1% and the dc by 0.2% of the rms at every corner.
- The replica servo rings for about 20 cycles after the held start, so the kicks only start after ten cycles and the fit leaves out the edges before 2.5 cycles ahead of the first kick.
