Design review findings
======================

The plan was reviewed before design work by reading and hand arithmetic (R1 to R11), read again
with no simulation (S1 to S4), reviewed after the first loop had landed with block decks at one
corner each (K1 to K9), and its changes read once more (P1 to P5). The corners stage was
reviewed with four block runs and hand checks of the model (C1 to C6), and those changes read
once more (D1 to D4). The split-tail stage was read again with one power-on deck outside the
project (E1 to E7, of which E1, E3, E4, E5 and E7 are answered below). The changed bias was read
once more after the crossings sweep (F1 to F5), and the jitter estimate was compared with a
transient of the ring (G1). The table gives each failing
case, its severity, the fix that the design carries and the test or run that covers it. Where
nothing covers a case yet, or the fix falls short, the table says so and the open part is on the
pending list (signoff/pending). The figures of each row are in the README's results table with
the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss and 125 C the loop gain rose by 1.4 to 1.7 while the filter zero and third pole
       fell by 0.74, leaving 52 to 55 degrees of phase margin.
     - high
     - The pump current and I0 come from one reference (bias_ref), and R1 and Rdeg are
       res_high_po of one width, so the loop gain is a ratio of currents and of resistors.
       C1/C2 = 40.
     - The phase_margin row of the model bench, every band at 0.8, 1.0 and 1.2 V at tt, ss and
       ff, with the pump, filter and oscillator fitted at the corner. It failed at ss in the CI
       run of bf42b29 (37.8 degrees in band 7 at 1.2 V, where the replica servo's amplifier ran
       out of headroom, doc/failures/ring-servo-amplifier-headroom.md). With the wider servo
       amplifier (C1) it is met at every corner: 62.5, 66.9 and 55.2 degrees at tt, ss and ff
       in the CI run of ae0da28, and 61.6, 62.2 and 59.5 degrees in a run of .ci/run on a
       clean clone of 21d3c2a, on the split tail and the vmid divider. The crossings sweep (make crossings on 6f17c1f,
       doc/crossings.md) ran the oscillator at four crossings and found it failing at three of
       them (pending), on a ring and bias that have changed since.
   * - R2
     - Linear band steps gave a first step of 1.186 and only 5.5% overlap when Kvco/f was 20%
       low.
     - high
     - Eight geometric bands from thermometer-decoded mirror segments, now sized from the
       measured frequency relation (K7).
     - band_overlap row of the vco bench at tt, ss and ff.
   * - R3
     - A 0.5 to 1.2 V control window left the pump buffer and the V-to-I out of saturation at
       the ends, about 100 ps of static phase error.
     - high
     - Window 0.8 to 1.2 V, vmid 1.0 V. The pump buffer and V-to-I follow vctrl over all of it.
     - static_phase_error row at 0.8, 1.0 and 1.2 V over 8 mismatch samples at each corner, and
       the vco bench at 0.8 and 1.2 V.
   * - R4
     - Spacing budget of 3.3 sigma, and ph0 alone carried the detector load.
     - high
     - Every converter has a tap with the same load. Tap 0 drives the divider and the detector,
       taps 1 to 9 drive divider_load and duty_det_load.
     - The spacing row (phases bench, ring, ten converters and every tap load, 16 samples at
       each corner). It fails: see K1.
   * - R5
     - Band search skipped a neighbour, and a count-only lock detector passed a railed loop. A
       stopped reference froze locked high.
     - high
     - Search keeps every count and measures b and b+1. Lock needs phase_err low as well as
       exact counts. A watchdog drops locked when ref stops.
     - Not covered yet: the logic and its cocotb bench are not built (pending).
   * - R6
     - Binary duty trim left a whole step, 1.8% of the 2% budget.
     - medium
     - A last step alternates c and c+1 and keeps the better one.
     - Not covered yet: the duty bench and the logic are not built (pending).
   * - R7
     - The ring noise budget ignored the flat part of the error transfer, giving 12.0 to 12.6
       ps.
     - medium
     - Ring budget of -93 dBc/Hz at 1 MHz, loop gain held by R1.
     - The jitter row of the model bench, which shapes every source by the model's transfers
       and prints the ring's free-running phase noise at 1 MHz (ring_phase_noise_dbc_1mhz).
   * - R8
     - An extracted ring runs at 0.45 to 0.8 of its schematic, so the top band at ss would
       reach only 704 MHz.
     - high
     - 25 fF on each ring node in the schematic, and the top band at ss reaches at least 960
       MHz.
     - coverage_high row at ss. The extracted ring is not built yet.
   * - R9
     - With a fixed swing the tail current drifts 0.3% per K, so a loop calibrated cold rails
       vctrl when warm.
     - medium
     - I0, the pump current and the swing come from one reference, so frequency at fixed codes
       tracks 1/(RC) while the ring settles (K3).
     - drift_ppm_per_k and the drift to each end of the range in the vco bench, and the
       temperature_ramp row of the model bench.
   * - R10
     - The closed-loop transistor run was estimated at 28 minutes a corner.
     - medium
     - The two-run form at every corner: a settling run on a fitted behavioural oscillator and
       divider, and ten reference cycles on transistors.
     - The loop bench, which holds lock at tt, ss and ff in the CI run of bf42b29, in 16.3 to
       22.3 minutes of ngspice CPU a corner with one transistor run each; in the CI run of 93f9a0b it found fb 2.9% off at ff,
       from an fb edge left pending in the PFD at the start (doc/failures/loop-start-pfd-edge.md,
       tests/test_loop_start.py). Its time is in doc/run_times.md. The whole-transistor closed
       loop is make lock.
   * - R11
     - Presetting only vctrl leaves a frequency step that C1 pulls back within 15 ns.
     - medium
     - C1 and C2 are preset together, and the model starts from each run's own measured state,
       frequency offset included.
     - The model_agreement row of the loop bench: 6.8% at tt, 7.2% at ss and 6.4% at ff (CI run
       of bf42b29, schematic and model).
   * - S1
     - phase_err samples up or dn 1 ns after ref, so an fb edge that leads ref by several ns is
       reset by ref before the sample and reads as no error.
     - high
     - The PFD also samples dn 1 ns after each fb edge, retimes that flag to ref and ORs it
       into phase_err.
     - The project row phase_err_both_signs (pfdflag bench) at tt, ss and ff.
   * - S2
     - The jitter figure left out the bias, reference and replica noise.
     - high
     - Every block's noise is in the estimate: ring, control path (ring_bias, bias_ref, the
       replica and its servo, read at vpl), pump, R1, divider and reference.
     - The jitter row of the model bench, printed by source (jitter_ring_ps, jitter_control_ps
       and so on) with the plot doc/plots/phase_noise_tt.png. The row fails, and the control
       path carries most of it (pending).
   * - S3
     - The replica servo lag lies between vctrl and frequency and was in no phase margin
       figure.
     - high
     - The lag is measured as a pole from a 20 mV vctrl step, and the model carries it.
     - The project row servo_lag (oscillator bench, every band, at least 60 MHz) and the model's
       servo pole. Band 7 misses 60 MHz at ss (pending).
   * - S4
     - A loop calibrated at -40 C and heated to 125 C without a restart runs out of fine range.
     - medium
     - See K3.
     - The temperature_ramp row of the model bench at tt, ss and ff.
   * - K1
     - With kit mismatch the vco deck gave 58.8 to 83.5 ps of adjacent spacing error, and the
       ten duty cycles spread over 45.4 to 56.9%.
     - high
     - Area in the ring's pair (50/0.375), loads (20/0.2) and tail, and in the converter's
       input pair (6/0.5) and its d2s stage, with the ring current raised within its 6 mW.
     - The spacing row (phases bench, 16 samples at each corner) and the duty spread it prints.
       It fails: 47.7, 62.9 and 40.7 ps at tt, ss and ff in the CI runs of 5f5ae03 and bf42b29 (schematic),
       with 2 samples at ff giving no figure; the ring stage reaches 2.17 ps sigma and the
       converter 9 to 18 ps against 1.0 and 0.9 ps (pending). Keeping gmin stepping in the
       deck gave every sample at tt a figure (doc/failures/phases-gmin-stepping.md).
   * - K2
     - Control-path noise at vbn gave about -65 dBc/Hz at 1 MHz, about 100 ps rms over the flat
       error transfer.
     - high
     - RC filters of about 7 kHz on the reference's output gates, bypassed while fast is high;
       a 1 mA V-to-I and band mirror with long devices; vmid from the reference.
     - The jitter row and the bias bench (path_noise_rel_1m). The bias path improved from
       6.9e-7 to 1.5e-7 per rtHz at 1 MHz, still five times over its share, and the jitter
       estimate is 42.8, 34.2 and 51.5 ps at tt, ss and ff in the CI run of bf42b29 (pending
       with three recorded attempts, the last in doc/failures/ring-replica-servo-noise.md).
   * - K3
     - At ff the frequency followed the tail current (+4,448 ppm/K), because the ring did not
       settle.
     - high
     - A ring that settles: higher stage gain and a node time constant under the stage delay at
       cold ff.
     - The vco bench's drift to each end of the range and the model's temperature_ramp row at
       every corner.
   * - K4
     - The converter cut the time step eightfold at cold ff, so a ff deck cost five times tt.
     - high
     - The converter's unloaded dummy inverter and its fast tap driver were the ringing nodes;
       the dummy is gate-only and the tap driver slower. The tap dummies of the divider and
       the detector had the same fault and now end in gate-only copies of the next stage.
       KLU in transients; gmin stepping skipped where it fails at ff, and brought back by the
       runner when the operating point falls back.
     - doc/converter.md (a 20 ns deck at ff went from 3.43 to 1.10 times the CPU time of tt),
       doc/failures/tap-dummy-ff-convergence.md (the oscillator deck at ff from 3.1 to 1.0
       times tt), tests/test_spice_variants.py and tests/test_vco_started.py, and the bench times
       at each corner in doc/run_times.md (CI run of bf42b29, 41 minutes: ff over tt 1.27 for
       the vco bench, 1.27 for the model bench, 0.83 for the loop bench).
   * - K5
     - Supply gain of -145 MHz/V at tt and -406 MHz/V at ff from several large terms.
     - medium
     - vmid from the reference, cascodes in bias_ref, the band mirror and the swing sink.
     - kvdd_mhz_per_v in the vco bench and the supply_jitter stretch row. The ring tails' own
       term is left, +88 MHz/V at tt and up to +180 MHz/V at ss (pending as supply-gain).
   * - K6
     - Lock was judged on a settling tail.
     - medium
     - lock_held needs the settling run's last 50 errors to span under 5 ps.
     - The loop bench at tt, ss and ff (ketzo.lock, with tests).
   * - K7
     - Band steps were 1.11 to 1.18, not 1.10, and the fit assumed 1.10.
     - medium
     - Segments sized from the measured relation; every bench and the model read the measured
       band frequencies.
     - band{b}_low_mhz, band{b}_mid_mhz and band{b}_high_mhz from the vco bench, and the model
       bench's table of every band at three voltages.
   * - K8
     - The converter bench drove a 15 V/ns edge, seven times the ring's.
     - medium
     - The converter is measured behind the real ring.
     - The cml2cmos bench (behind the ring) and the phases bench.
   * - K9
     - The loop deck's operating point fell back to a transient operating point that took up to
       25 minutes.
     - medium
     - The operating point is computed once a run, with the reference filters bypassed, with KLU
       and the default solver side by side and a 20 minute bound, beside the longer settling run, and every transient starts from it with
       an .ic on every node (doc/failures/loop-operating-point-klu.md). The PFD's edge stages start in the state that matches their input
       levels, because the operating point left an fb edge pending
       (doc/failures/loop-start-pfd-edge.md).
     - The loop bench's recorded time. The whole-deck operating point still falls back to the
       transient one, 1.0 to 3.4 minutes of CPU in the loop runs before the CI run, because the
       TSPC divider floats with its clock high (pending). In a hand run of the CI run's operating
       point deck at tt with tap 0 held low by a source, source stepping still failed and the
       deck fell back, so the divider's clock is not the only cause.
   * - P1
     - Counting between rising ref edges and comparing means misjudged the two-run test both
       ways.
     - high
     - Cycles counted between falling ref edges, settling judged by the span of the last 50
       errors, three cycles that measure the fb offset before a 0.75 ns step.
     - The loop bench at tt, ss and ff, and tests/test_loop.py (a 200 ps oscillation at 2.5 MHz
       and a cycle with two fb edges must fail).
   * - P2
     - The noise fix costs power and slows cold start.
     - medium
     - Bias and band at about 1.9 mW, a bypass across each filter while fast is high, and the
       measured settling for the model's cold start.
     - The bias_settle row (bias bench, under 1 us with fast high at tt, ss and ff) and the
       power row. The cold start itself waits for the logic (pending).
   * - P3
     - The spacing budget fell back below 4 sigma.
     - medium
     - Ring stage 1.0, converter 0.9 and buffer 0.5 ps sigma.
     - The spacing row with 16 samples at each corner. It fails (see K1).
   * - P4
     - A band change in lock cannot hold lock over temperature.
     - medium
     - A ring that settles (K3); no band change in lock.
     - The model's temperature_ramp row at every corner.
   * - P5
     - The CI budget did not fit the ff benches.
     - medium
     - The converter's cold-ff convergence is mended and the transistor run is ten cycles.
     - CI time and the time of each bench at each corner in doc/run_times.md.
   * - C1
     - The loop deck's operating point ran with the ring free and ten converter latches in no
       defined state, so it fell back to the transient one in every variant, and two changes
       that met their rows were withdrawn for it. Two phases samples at ff gave no figure.
     - high
     - Every transistor transient starts from a held ring (ketzo/held.py): the ten ring nodes at
       one switched state, each converter from its first stage to its tap loads, the divider's
       and PFD's state and C1 and C2, by .ic without uic, with .nodeset guesses only on the
       reference lines that have an off state. No node without a DC path was found; the
       converters and the references' second solutions were what stopped plain Newton
       (doc/failures/held-start-newton.md). The runner's deck variants are gone, and the wider
       servo amplifier is back.
     - The project rows op_fallbacks_BENCH (at most 0) on every transistor bench at tt, ss and
       ff, with op_stepped and op_stepped_s printed beside them, and tests/test_held.py and
       tests/test_spice_tally.py. In the CI run of 6606527 (schematic) every op_fallbacks row was
       0 at tt, ss and ff, every one of the 48 phases samples gave a figure, and the servo pole
       was 94.0, 78.8 and 91.0 MHz and the phase margin 67.0, 66.2 and 63.8 degrees.
   * - C2
     - The model took the supply's phase deviation in cycles where it is radians, 2 pi too
       large.
     - medium
     - Not mended yet: the supply-jitter correction comes with the matched converters.
     - Not covered: the supply_jitter stretch row still prints the old figure (pending).
   * - C3
     - The eighth-scale replica's tail carried two thirds of the control-path noise.
     - high
     - The replica is one ring cell's devices with the same split tail (static part on vbs, fine
       part on vbn). The level shifters went to 12 / 1 for their flicker and their headroom at
       ss. With a true replica the servo rang near 500 MHz, as it had unseen in the earlier
       ring, and the RF-CF ring swings only about 0.4 of the replica's swing, so vpl carries
       0.8 pF and the swing reference went to 0.68 V at tt (doc/failures/ring-servo-ringing.md).
     - The jitter row, printed by source (replica and servo as groups of their own), at tt, ss
       and ff: 11.9, 9.7 and 13.7 ps in the CI run of ae0da28, the replica 7.1, 4.7 and 8.6 ps
       of it. ff missed 12 ps then. In the CI run of cce2bb4, with the conversion of G1 and
       the replica at twice a cell, the jitter is 9.28, 9.74 and 10.29 ps, the replica 5.36,
       4.92 and 6.78 ps of it (model estimate on schematic measurements).
   * - C4
     - The whole tail current passes through vctrl, so every bias device reaches the tails.
     - high
     - Each tail is a static device (46 / 2) on vbs, about 70% of the current, and a fine device
       (6.4 / 1) on vbn. The static current is half of iref through a band mirror that copies the
       fine one's segment ratios, filtered by 4 MOhm and the static gates (near 8 kHz) and
       bypassed while fast is high. Rdeg is 1.2 kOhm for the fine part's tuning, and the fine
       mirror is at half width for the servo pole.
     - The servo_lag row at tt, ss and ff (81.4, 59.4 and 85.3 MHz in the CI run of ae0da28, ss
       pending), the jitter row by source (control path 10.1, 7.9 and 11.8 ps against 41.1, 32.4
       and 49.4 before), and the stage delay spread on the ring mismatch deck, 2.26 ps at tt
       (doc/ring_oscillator.md). The fine ratio misses the plan's 1.20 (pending under fine-ratio).
   * - C5
     - The converter turns current mismatch into delay on a slow single-ended node.
     - high
     - Not built yet: a converter with no slow single-ended node before its edge is steep.
     - The spacing row, pending.
   * - C6
     - CI had no room for the stages still to come, and its benches used about 260 minutes of
       ngspice CPU.
     - medium
     - Every bench prints its ngspice CPU (ngspice_cpu_s), and .ci/run prints the total
       (ketzo/cputime.py) beside the wall time. The fallbacks of C1 are gone.
     - The CI run's wall and CPU time, recorded for each bench and corner in doc/run_times.md.
       In the CI run of 6606527, CI took 69 minutes and 447.5 minutes of ngspice CPU. The vco,
       model and loop benches now run each common deck once through a deck store, the model bench
       makes the loop bench's settling run at the start of CI, and all runs share slots by memory
       (doc/failures/ci-time-held-start.md, doc/failures/ci-memory.md): the CI run of 41f817c
       took 28 minutes and 199.8 minutes of ngspice CPU, and that of 0487eea 33 minutes and 237.0,
       on a machine twice as fast as that of 6606527. The store is gone since (E2).
   * - D1
     - With fast already low, band search on a filtered static line reads the wrong counts.
     - high
     - ring_bias has the input fast, whose bypasses short the vbs, vlow and vmid filters. With
       fast high a band step settles on vbs and the tail current within 8 reference cycles. The
       logic that holds fast high through band search is not built yet.
     - The band_step_settle row of the bias bench (at most 160 ns): 58.3, 84.8 and 24.2 ns at
       tt, ss and ff in the CI run of ae0da28. The logic and its cold start are pending.
   * - D2
     - The jitter budget left out the swing and mid lines.
     - medium
     - vlow (MIM to vdd) and vmid (MIM to vss) are filtered by 4 MOhm each and bypassed while
       fast is high.
     - The jitter row, with vlow and vmid printed as sources of their own at every corner: 0.28
       and 0.45 ps at tt, at most 0.36 and 0.48 ps at any corner (CI run of ae0da28).
   * - D3
     - An AC-coupled converter has a slow state that a start holding only the regenerative
       nodes leaves out.
     - high
     - Not built yet: the AC-coupled converter comes with the matched converters, and its
       coupling nodes join the held start then. Today's converter has no coupling node, and its
       first stage is held with the latches.
     - Not covered until that converter exists.
   * - D4
     - .ic holds nothing in .op, .ac and .noise, so the noise deck solved the free ring.
     - medium
     - The noise and operating-point decks bias the ring cells in one switched state from the
       deck's own sources (benches/noise_bias.sp holds the ring by ten sources, and the bias decks
       load ring_bias with ring cells whose inputs sit on vdd and vlow). The pump noise deck
       holds vctrl through 1 kOhm (doc/failures/jitter-pump-noise-operating-point.md).
     - op_fallbacks_model and op_fallbacks_bias at tt, ss and ff, which count every operating
       point of those decks.
   * - E1
     - From power-on, with vctrl on nothing but the pump's preset switch and the filter, vmid
       stayed near 10 mV, the V-to-I carried no current and vlow sat at vdd at every corner,
       because vmid's cascode took its gate from vbn and the swing cascode's from vmid. Every
       deck hid it with guesses on the bias lines or a source on vctrl.
     - high
     - vmid is 5/9 of vdd from a res_high_po divider that en switches on, filtered as before,
       with a second divider at a quarter of the resistance while fast is high. The swing
       cascode takes its gate from a diode fed by the static mirror, so iref alone biases it.
       The pump's preset switch went from W = 2 to 32 um, and bias_ref's filtered line is held
       off through its bypass instead of a device that leaked at 125 C
       (doc/failures/bias-power-on-start.md, doc/failures/bias-ref-filter-off-leakage.md).
     - The startup bench at tt, ss and ff (rows startup_settle, fb_first_periods and
       op_fallbacks_startup, doc/startup.md), from power-on and from vctrl at 0 V with no guess
       on any bias line: the slowest line, vmid, within 1% in 1.11, 1.44 and 0.82 us in a run
       of .ci/run on a clean clone of 21d3c2a (schematic), with the first fb period after en
       equal to N at every corner. At ss devices, 1.71 V and -40 C it takes 2.62 us,
       which is pending as a crossing (doc/failures/startup-vmid-cold.md).
   * - E3
     - vmid rose about 1.2 mV/K while the model calibrated at a fixed 1.0 V, so the temperature
       ramp could not see a hot calibration with no room above the lock point.
     - medium
     - vmid is a resistor ratio of vdd and moves by 1.7, 0.6 and 12.1 mV from -40 to 125 C at
       tt, ss and ff (bias bench, schematic). It follows vdd at 0.56 V/V, 0.945 V at 1.71 V. The
       model calibrates as the logic does, at the vmid that its own bench measures at the
       corner and at both ends of the range, with whole counts over the 64-cycle window, and
       the shift that fast's fall leaves is measured on transistors (benches/window.sp).
     - The cal_room row of the model bench and temperature_ramp on the measured vmid
       (doc/loop_model.md). In a run of .ci/run on a clean clone of 21d3c2a (schematic and
       model) cal_room fails at every corner, -0.06, -1.27 and -0.74% at tt, ss and ff, least
       at ss, where the fine range is about 1.10 over the window
       (pending, doc/failures/model-calibration-room-ss.md). The ramp held at ss and ff and
       failed at tt: calibrated at 125 C, vctrl reaches 1.264 V at -40 C, because the ring
       drifts 7.1% at fixed codes over the range, nearly all below 27 C (pending, three
       attempts in doc/failures/model-temperature-ramp-tt.md). Those figures scaled the whole
       table by one drift figure. With the drift table by band and point and the wider tails
       (run of .ci/run on a clean clone of a9cf605 for ff, e57a8a4 for tt and ss), cal_room is
       -2.52 and -1.37% at tt and ss, the ramp is lost at tt and ss, and at ff band 7 no longer
       rises at 125 C, so neither gives a figure there (doc/failures/model-drift-one-figure.md).
       On the new bias and Rdeg of F1 the ramp holds at tt, ss and ff (N = 16) and cal_room is
       +1.23, +1.88 and -1.18% in the CI run of cce2bb4 (model on schematic measurements; ff pending,
       doc/failures/model-calibration-room-ff.md).
       vmid_temp_range_mv and swing_temp_range_mv are printed by the bias bench. The swing still
       spans 0.47 to 0.95 V at tt and is open at the hot, low-supply crossing.
   * - E4
     - The divider's reset needed a clock edge that en low had stopped, so the counter was not
       held at 000 and the first fb period after en could miss N.
     - minor
     - The counter clock is a NOR of q1 and the inverse of en, so en alone holds it low
       (doc/failures/divider-reset-stopped-clock.md).
     - The divider bench at tt, ss and ff (no count error), and the startup bench, whose first
       fb periods after en were all 16 at tt, ss and ff in runs on 557a93d (row
       fb_first_periods, schematic).
   * - E5
     - The replica's own devices gave 8.6 ps of the 13.7 ps jitter at ff, because the replica's
       relative current noise sets the load resistance, and so the frequency, of all five stages.
     - medium
     - The replica is twice a ring cell, every device at twice the width and the same length,
       which halves the relative power of its noise for about 0.8 mW at tt (loop bench, CI runs
       of 3dbf861 and cce2bb4, schematic; G1). A larger area at the same current is pending
       until the whole specification is built, then redrawn by the layout script. The jitter
       row is met at every corner, 10.29 ps at ff in the CI run of cce2bb4 (model estimate),
       and the replica is still the largest control-path source.
     - The jitter row by source at every corner; pending as replica-area.
   * - E7
     - Band 7 at 1.2 V reached 856.5 MHz at ss on the schematic (878.1 MHz in a run of .ci/run
       on a clean clone of 21d3c2a), 7 to 10% above 800 MHz against the 20% that the plan keeps
       for an extracted ring (R8).
     - high
     - Both ring tails at 1.25 times their first split sizes, the band mirror's base at 228 um
       (static copy 114 um) so that band 0 at 0.8 V stays near 525 MHz at ff, and the servo
       amplifier's bias at 12.4 um so that it keeps its share of the tail current
       (doc/failures/ring-range-top-ss.md). In the run of .ci/run on a clean clone of e57a8a4
       band 7 at 1.2 V reaches 984.6 MHz at ss, band 0 at 0.8 V is 525.3 MHz at ff, and the
       least overlap is 20.2% at ss (vco bench, schematic). The jitter estimate at ff rose to
       12.37 ps in the run of a9cf605, past 12 ps (pending). The same change moved the lock point
       at ss into band 5, where a calibration at -40 C keeps band 6, whose bottom at 125 C lies
       above 800 MHz, so the temperature ramp is lost at ss as well as at tt
       (doc/failures/model-drift-one-figure.md). On the new bias (F1) the ramp holds at every
       corner, and band 7 at 1.2 V reaches 974.0 MHz at ss in the CI run of cce2bb4 (vco
       bench, schematic; model bench, model).
     - coverage_high and band_overlap on the schematic now, and on the extracted ring in the
       layout stage.
   * - E2
     - Benches shared results through a deck store, so a lone run of the loop bench or a
       fault's rerun did not show that bench's own work.
     - high
     - ketzo/shared.py is gone. Each bench runs its own decks in its own folder, the loop bench
       measures the points its settling run needs and makes its own first 60 ns transistor run,
       and the model bench no longer makes the loop bench's runs. Every transient stops at a
       count of time points rather than a deadline, and every run prints its own CPU time.
     - CI's wall and CPU time by bench and deck, recorded in doc/run_times.md: 34 minutes and
       173.0 minutes of ngspice CPU in the run of .ci/run on a clean clone of 0b94841, with
       coverage, overlap and margin as in the earlier runs and the jitter within 2.9%.
       tests/test_spice_count.py gives a deck too few time points and sees it fail with its count.
   * - E6
     - signoff/ring_core.toml listed ring_core's ports without vbs.
     - minor
     - The ports are the subcircuit's, vbs included.
     - LVS in the ring_core configuration, once the ring is drawn; not run yet, since ring_core
       has no layout.

   * - F1
     - The swing reference was half of a constant-gm current through res_high_po, so it went as
       1 / (mu R): 0.42 V at ff, 1.89 V, -40 C with high passives and 1.17 V at ff, 1.71 V,
       125 C with low passives, against 0.68 V at tt. The ring stopped cold and tuned backwards
       hot at three of the four crossings (make crossings on 2fd846a).
     - high
     - The swing is 3/8 of vdd from eight res_high_po units behind an en switch, filtered with
       its capacitor to vdd. I0, the static current and the pump current come from vdd / 2
       forced across a res_high_po resistor by an amplifier, plus 0.42 of the sum from the
       constant-gm core, which cancels the resistor's drift (doc/bias.md). The amplifier was
       resized so that every device is saturated (doc/failures/bias-reference-amplifier-headroom.md).
       Rdeg went to 0.6 kOhm and band 7's segment to 1.131 times band 6 for the calibration
       room (doc/failures/model-calibration-room-ff.md).
     - make crossings on 5109ccb (doc/crossings.md): every bench gives its figures at every
       crossing, every band tunes forwards and the swing reference is 0.640 to 0.708 V. Band 0
       at 0.8 V is 630.0 and 649.8 MHz at 125 C with fast devices and with low passives, the
       servo pole 58.6 MHz at ss_passives_low, and the start at ss_cold 2.319 us, all pending.
       The crossbias bench in the CI run of cce2bb4 gives the ring's own swing at 0.82 to 1.30
       of tt (pending: crossing_swing_low, crossing_swing_high, crossing_coverage_low). In the
       same CI run the temperature ramp holds at tt, ss and ff (N = 16) and the calibration room
       is +1.23, +1.88 and -1.18% (model on schematic measurements; ff pending after three
       attempts). Every other
       figure in this row is from the schematic.
   * - F2
     - On the new swing the servo amplifier's tail and bias device left saturation in band 7
       at ss, and the servo rang near 240 MHz in band 0 at tt and ff.
     - high
     - Amplifier bias diode 24 / 0.5, tail 48 / 0.5, pair 24 / 0.5, and 0.5 kOhm in series
       with the vpl capacitor for a zero near 300 MHz, where the loop gain crosses unity in
       band 0 (doc/failures/ring-servo-swing-share.md).
     - servo_lag at tt, ss and ff: 81.5, 65.4 and 94.8 MHz in the CI run of cce2bb4. Every band
       stepped once at each corner with KETZO_SERVO_BANDS=all on 7df7edc: the least pole is in
       band 7 at every corner (vco bench, schematic, doc/ring_oscillator.md).
   * - F3
     - The band table was fitted on the old currents, so band 0 at 0.8 V could leave 600 MHz
       at ff and band 7 at 1.2 V could fall under 960 MHz at ss.
     - medium
     - The base (228 um) and the segments up to band 6 are kept, band 7's segment is narrower,
       and the wider fine tuning of Rdeg at 0.6 kOhm widens every band.
     - coverage_low, coverage_high and band_overlap at every corner in the CI run of cce2bb4:
       band 0 at 0.8 V is 534.7 MHz at ff, band 7 at 1.2 V 974.0 MHz at ss, and the least
       overlap 52.4% at ss (vco bench, schematic).
   * - F4
     - A swing filter with its capacitor to vss would hold vlow and put the supply ripple on
       the swing.
     - medium
     - The swing filter's capacitor goes to vdd, so vdd - vlow holds above its pole.
     - kvdd_mhz_per_v of the vco bench and the supply_jitter stretch row. In the CI run of
       cce2bb4 the supply gain near 800 MHz is -59.7, -1.3 and -115.8 MHz/V at tt, ss and ff,
       because vmid follows vdd into a V-to-I now twice as steep, and the stretch row is
       missed at every corner (1957.2, 101.9 and 3255.0 ps; vco bench on the schematic, supply
       jitter from the model; pending, supply-gain).
   * - F5
     - The RF-CF network did not raise the frequency: RF near 7 kOhm against a load near
       1.2 kOhm.
     - medium
     - Nine sizes were tried (doc/failures/ring-rfcf-swing.md). The network raises the
       frequency only by lowering the swing. Every stronger size, from 2.9% of gain at tt up,
       failed the ring's start check at ff on the earlier bias or cost jitter, so the small
       network is kept.
     - The rfcf_gain row at every corner (0.57, 0.69 and 0.37% in the CI run of cce2bb4,
       schematic, against 15%, pending), and the phase noise at 1 MHz with and without the network in
       doc/ring_oscillator.md.
   * - G1
     - vpl-alone noise was converted through vctrl; the ring follows it 1.8 times as steeply,
       12.77 ps at ff (2e264fd).
     - medium
     - The ring's own vpl gain; replica at twice a cell.
     - vpl_conversion and jitter rows (CI of cce2bb4).
