Design review findings
======================

The plan was reviewed before design work by reading and hand arithmetic, with no
simulation. A second reading of the plan and the specification added cases S1 to S4.
The table gives each failing case, its severity, the fix that the design carries and
the test or run that covers it. Where nothing covers a case yet, the table says so,
and the open part is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss and 125 C the loop gain rose by 1.4 to 1.7 while the filter zero and
       third pole fell by 0.74, leaving 52 to 55 degrees of phase margin.
     - high
     - The pump current and I0 are mirrored from one reference (bias_ref), and R1 and
       Rdeg are res_high_po of one width, so the loop gain is a ratio of currents and
       of resistors. C1/C2 = 40.
     - The loop bench locks with the real blocks at tt and ss in CI (schematic). At ff
       the closed run is over the bench's iteration budget and is not run. The phase
       margin row needs the model, which is not built yet.
   * - R2
     - Linear band steps gave a first step of 1.186 and only 5.5% overlap when
       Kvco/f was 20% low.
     - high
     - Eight geometric bands, M(b) = 1.10^b, from thermometer-decoded mirror segments.
     - band_overlap row of the vco bench at tt, ss and ff.
   * - R3
     - A 0.5 to 1.2 V control window left the pump buffer and the V-to-I out of
       saturation at the ends, about 100 ps of static phase error.
     - high
     - Window 0.8 to 1.2 V, vmid 1.0 V. The pump buffer and V-to-I follow vctrl over
       all of it.
     - static_phase_error row at 0.8, 1.0 and 1.2 V over 8 mismatch samples at each
       corner, and the vco bench at 0.8 and 1.2 V.
   * - R4
     - Spacing budget of 3.3 sigma, and ph0 alone carried the detector load.
     - high
     - Every converter has a tap with the same load. Tap 0 drives the divider and the
       detector, taps 1 to 9 drive divider_load and duty_det_load.
     - The top level and every bench use the real tap loads. The spacing row needs the
       phases bench, which is not built yet.
   * - R5
     - Band search skipped a neighbour, and a count-only lock detector passed a railed
       loop. A stopped reference froze locked high.
     - high
     - Search keeps every count and measures b and b+1. Lock needs phase_err low as
       well as exact counts. A watchdog drops locked when ref stops.
     - Not covered yet: the logic and its cocotb bench are not built.
   * - R6
     - Binary duty trim left a whole step, 1.8% of the 2% budget.
     - medium
     - A last step alternates c and c+1 and keeps the better one.
     - Not covered yet: the duty bench and the logic are not built.
   * - R7
     - The ring noise budget ignored the flat part of the error transfer, giving 12.0
       to 12.6 ps.
     - medium
     - Ring budget of -93 dBc/Hz at 1 MHz, loop gain held by R1.
     - Not covered yet: the jitter estimate belongs to the model.
   * - R8
     - An extracted ring runs at 0.45 to 0.8 of its schematic, so the top band at ss
       would reach only 704 MHz.
     - high
     - 25 fF on each ring node in the schematic, and the top band at ss is sized to
       reach 960 MHz.
     - coverage_high row at ss. The extracted ring is not built yet.
   * - R9
     - With a fixed swing the tail current drifts 0.3% per K, so a loop calibrated cold
       rails vctrl when warm.
     - medium
     - I0, the pump current and the swing come from one reference, so frequency at fixed
       codes tracks 1/(RC).
     - Not covered yet: the drift figure and the model's temperature ramp are not built.
   * - R10
     - The closed-loop transistor run was estimated at 28 minutes a corner.
     - medium
     - The tt run is timed and recorded. Over 20 minutes, the two-run form is used.
     - The loop bench prints run_minutes and its iteration count. The tt run took 54.5
       minutes, over the 20 minute mark, and ff would take about four hours, so the bench
       refuses a closed run over 0.8 million iterations (doc/loop_timing.md). The two-run
       form is not built yet.
   * - R11
     - Presetting only vctrl leaves a frequency step that C1 pulls back within 15 ns.
     - medium
     - C1 and C2 are preset together to the fitted lock voltage.
     - The loop bench presets both. The model comparison is not built yet.
   * - S1
     - phase_err samples up or dn 1 ns after ref, so an fb edge that leads ref by
       several ns is reset by ref before the sample and reads as no error.
     - high
     - The PFD also samples dn 1 ns after each fb edge, retimes that flag to ref and ORs
       it into phase_err.
     - The project row phase_err_both_signs (pfdflag bench) at tt, ss and ff: fb 2 ns
       early and 2 ns late must raise the flag, 0 and 100 ps either way must not.
   * - S2
     - The jitter figure left out the bias, reference and replica noise, which can add
       about 12 ps through the gain from bias current to frequency.
     - high
     - The jitter estimate must include ring_bias, bias_ref and the replica through
       their gain to frequency, with a 5 ps budget for them.
     - Not covered yet: the jitter estimate belongs to the model.
   * - S3
     - The replica servo lag lies between vctrl and frequency and was in no phase
       margin figure. An 8 MHz servo costs 14 degrees at 2 MHz.
     - high
     - The servo must reach at least 60 MHz at every corner, and the model must carry
       the fitted lag. A 100 fF capacitor on vpl makes it the dominant pole.
     - An AC analysis of the closed servo in a scratch deck gave 209 to 364 MHz over
       tt, ss, ff and bands 0 and 7 (doc/ring_oscillator.md). No bench row holds it yet,
       and the model's lag is not built.
   * - S4
     - A loop calibrated at -40 C and heated to 125 C without a restart drifts 9.9% at
       0.06% per K, beyond the 9% fine range.
     - medium
     - Size the fine range for the search error plus 165 K of drift, or cut the drift.
     - Still open. The vco bench measures a least fine ratio of 1.24 at ss (about 11%
       each way) and a drift of 914 ppm/K at tt and 4456 ppm/K at ff, so the case holds
       against the schematic. It is on the pending list.
