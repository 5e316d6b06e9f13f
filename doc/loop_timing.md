# Loop benches and their run time

Lock on transistors is shown in two runs, because the whole transistor loop takes about an hour at tt from a 1 ns start. Both runs work at N = 16 (800 MHz), and both are made by the same command as the model bench, `python3 -m ketzo.benches.model --loop`. Every block is measured again in each run, at the run's corner, before the loop is closed.

## Block measurements

| Quantity | How it is measured |
|---|---|
| Lock band and its tuning curve | The oscillator deck (`ketzo.benches.vco`) at vctrl = 1.0 V in bands 2, 3 and 4 side by side, then one band at a time up or down until 800 MHz is bracketed, then the chosen band at 0.8 and 1.2 V. The model bench runs 14 or 15 of the 24 table points and fits the rest (doc/loop_model.md, Band table). |
| Servo lag | The oscillator's response to a 20 mV vctrl step, fitted as one pole by `ketzo.oscillator.servo`, the run with the step and the run without it one after the other beside the other block decks |
| UP and DN currents | benches/pump.sp, the real pump, bias_ref and ring_bias with vctrl held at 1.0 V. The model bench holds vctrl at the vmid that its window deck measures at the corner's temperature, and runs the pump deck after that window deck. |
| R1, C1 and C2 | benches/filter.sp, the admittance of the loopfilter cell at 1 kHz, 300 kHz, 3 MHz and 100 MHz, fitted by `ketzo.lock.filter_values` |
| Supply gain and drift (model bench only) | The oscillator deck at the lock point with vdd 50 mV high and low, and at each end of -40 to 125 C that differs from the corner's temperature |

## Settling run

benches/settle.sp holds the transistor bias_ref, ring_bias (which loads vctrl and makes vmid), pfd, chargepump and loopfilter. The oscillator and divider are the fitted stand-ins `ring_fitted` and `divider_fitted` in circuits/behavioural. The oscillator integrates the lock band's quadratic through its three measured points, behind a first-order lag at the measured servo pole. The divider's fb edge passes through the same two-inverter driver as the reference.

C1, C2 and the lag start at the fitted lock voltage, fb rises at 5 ns, and ref starts 1 ns late. The run lasts 185 reference cycles. At ss 135 cycles left the slow mode still moving (doc/failures/loop-settle-length.md).

The PFD, the pump and the fitted divider's edge need steps of about 20 ps, but only near each ref edge. A dummy PWL source (vgrid, into 1 kOhm) has a corner, and so a breakpoint, every 50 ps from 1.5 ns before each ref edge to 1 ns after it, and between those spans the step may grow to 200 ps. The bench fails when an fb edge lies within 100 ps of the edge of its span. The run is bounded by the count that a 20 ps ceiling over the whole run would take.

The same deck at tt (the settling run of the model bench run base_model_tt, schematic) was run with these time steps. A uniformly coarser step moved the settled error, which is the pump's UP and DN mismatch times the PFD's reset overlap and so depends on how finely that overlap is integrated. The 50 ps grid around each ref edge moved it by 2 ps and the model's agreement by 0.01 percentage point, at 37% of the CPU, and is the one used. In the bench its span runs from 1.5 ns before to 1 ns after each ref edge, which places the breakpoints differently, and in the loop bench run grid_loop_tt the settled error came out at 10.09 ps (see Run time). A 25 ps grid moved both further, because the step is cut to one backward-Euler step at every breakpoint.

| Time step | Points | ngspice CPU (s) | Last 50 errors, mean and span (ps) | Model against the run (%) |
|---|---|---|---|---|
| 20 ps ceiling | 188,477 | 745.9 | 4.81, 0.10 | 3.93 |
| 35 ps ceiling | 109,407 | 584.4 | 13.34, 0.33 | 3.70 |
| 50 ps ceiling | 77,924 | 429.2 | 26.75, 0.01 | 6.06 |
| 100 ps ceiling | 42,599 | 180.5 | 10.66, 7.46 | 7.91 |
| 100 ps ceiling, trtol 1 | 56,563 | 410.1 | 6.53, 3.70 | 3.85 |
| 200 ps ceiling, a 3.5 GHz sine on a dummy capacitor within 1.2 ns of each ref edge | 30,476 | 229.7 | 27.65, 7.48 | 10.03 |
| the same with a 6 GHz sine | 35,734 | 269.7 | 7.31, 7.69 | 8.74 |
| 200 ps ceiling, a breakpoint every 50 ps within 1.25 ns of each ref edge | 64,891 | 279.4 | 2.80, 0.28 | 3.95 |
| the same every 25 ps | 105,270 | 426.2 | 8.31, 1.49 | 3.63 |

A shorter run does not hold either. In the same 20 ps run the last 50 errors span 3.97 ps after 135 cycles, 0.45 ps after 150 and 0.10 ps after 185, and at ss 135 cycles left 11 ps.

## Transistor run

benches/loop.sp holds the whole ketzo_pll with 30 fF on every phase. C1 and C2 start at the settling run's last voltages. Every transient starts from the held state described below. A 60 ns run with ref held low and vctrl held at its preset finds the first fb edge and times the ring on ph0 from 30 ns on, after the held ring's bias lines and servo have settled (doc/failures/loop-first-edge-start-up.md). Until the first fb edge the pump is idle, so holding vctrl does not move that edge.

This run is made once, beside the settling run, with C1 and C2 at the model's lock voltage. Its ring offset and first fb edge are carried to the preset of each transistor run by the fitted gain: the offset moves by the gain times the change of vctrl over 800 MHz, and the first fb edge moves with the inverse of the ring's frequency, because the ring takes the same count of cycles from its held start to that edge (`carried_edge`). When the ring would miss 800 MHz by more than 0.01% at the settled voltages, C1 and C2 are moved by the miss over the fitted gain. The 60 ns run is repeated only for a preset more than 10 mV from the one it was run at. At ss (run grid_loop_ss) the ring ran +1652 ppm fast at the lock voltage, and the preset carried 5.5 mV lower gave -28 ppm in the transistor run. Ref is then placed so that the first fb edge sits at the settled error (the mean of the settling run's last 10 errors), less the reference driver's delay measured in the settling run, whose ref also clocks the duty detector's comparator as in ketzo_pll, and the transistor run follows.

In the loop bench run of r22_loop_tt (schematic) the run at the lock voltage of 0.94328 V found the ring +338 ppm fast with its first fb edge at 19.420 ns, and a second 60 ns run 0.76 mV lower found +14 ppm and 19.426 ns. Carried over, the first gives 0 ppm and 19.4266 ns there, so the second run (1.9 minutes of CPU) is no longer made.

The transistor run lasts 10 reference cycles and stops a quarter period after the falling edge of ref that closes the tenth. Cycles 0 to 2 give the frequency offset of fb. If it is over 0.02%, C1 and C2 are moved by the offset over the fitted gain and the transistor run is repeated, with the measured offset in place of the first-edge run's. There are at most three transistor runs. Cycles 3 to 9 see ref 0.75 ns late.

The ring's frequency in the first-edge run was added because the settling run's fitted oscillator comes from the oscillator deck, whose time steps differ from the loop deck's. In the CI run of 5f5ae03 the first transistor run found fb +501 ppm fast at tt and +655 ppm at ss, and each corner spent a second first-edge run and a second transistor run on it.

## Judgement

Cycles are counted between falling edges of ref (`ketzo.lock.cycle_errors`). lock_held is 1 when every cycle of both runs holds exactly one fb edge, the settling run's last 50 errors lie within 250 ps and span less than 5 ps, and the transistor run takes back at least a tenth of the step, measured against the trend of its first three cycles.

step_error_pct is the larger of two comparisons with `ketzo.model.step_response`, each started from the run's own measured state (error, vctrl, the C1 voltage and the frequency offset). The settling run is compared over cycles 2 to 100 against its 1 ns start. The transistor run is compared over cycles 3 to 9 against its 0.75 ns step. power_mw is the mean supply power of the transistor run from its first ref edge to its end.

## Held start of the transistor deck

No transient of the loop deck starts from an operating point of the free ring. Each one starts with `.ic` lines, without `uic`, which hold these nodes while the transient's own operating point is solved and release them at the first step.

| Part | Held state |
|---|---|
| Ring | The ten ring nodes at one switched state of the running ring (`ketzo.held.ring`, prefix `xpll.`) |
| Converters | Each converter's first stage, latch pairs, phase and tap at the levels that state gives (`ketzo.held.converters`), with the first inverter of each tap load at the opposite level. Tap 0 loads are the divider's clock input and the duty detector, taps 1 to 9 their dummies. |
| Divider | Every node of the divider, taken from a short run of the divider alone (benches/divider_start.sp) |
| PFD | Cleared between edges for ref low and fb high: edge stages, reset path, output drivers, input buffers and the error-flag flip-flops with their flags low |
| Reference driver | Both stages with ref low |
| Duty detector | Comparator precharged, output latch low, both averages at half the supply |
| Loop filter | C1 at its preset, and C2 too unless vctrl is forced by a source |

The reference lines of bias_ref, ring_bias and the replica servo get `.nodeset` guesses only (`ketzo.held.bias_guess`), because each also has a state with no current. The pump's nodes follow the PFD's outputs and are left free. Nodes that only a source drives carry no `.ic`, because KLU can't take one there. The deck builder refuses a deck whose `.ic` lines leave out any of these nodes or whose transient uses `uic` (`ketzo.held.require`).

The divider-alone run clocks the divider at 800 MHz from state 000 and stops in the sixth clock cycle, halfway through its high phase. Tap 0 is high in the held ring, so the divider's clock is high, and its TSPC stages keep their state on precharged nodes that float then. The run ends one cycle after fb rises, so the loop deck's first fb edge comes about 19 ns after its start, when the ring has settled. The divider-alone run holds its six TSPC output nodes in state 000 at its own start, because they float while the clock is low.

The settled C1 and C2 come from the settling run of the same command, and the held state is the same for every transient of a run.

## Runs of the loop bench alone

The loop bench shares no run with the model bench. It measures the lock band, the servo, the pump and the filter itself, then makes the settling run and the 60 ns run side by side, then the transistor run. The model bench makes neither the settling run nor any transistor run.

## Run time

The loop bench now makes its own block measurements, settling run and transistor runs, and the model bench makes neither run. Each bench was run alone at tt with `KETZO_WORKERS=3 signoff sim signoff/ketzo.toml BENCH --corner tt -j 1` on the schematic. The loop bench's first run (new_loop_tt) carried the first-edge timing but still had the 20 ps settling run; the second (grid_loop_tt) has the step grid as well. The before column of the loop bench is the run r22_loop_tt of the bench before the deck store was removed, which made its own settling run. ngspice CPU of one deck moves by 10 to 30% with the machine's load, so small differences are not cuts.

| Loop bench at tt | r22_loop_tt | new_loop_tt | grid_loop_tt |
|---|---|---|---|
| Oscillator, servo, pump and filter (min) | 2.60 | 3.50 | 4.20 |
| Settling run (min) | about 10.2 | 13.61 | 4.08 |
| First 60 ns runs (min) | about 4.5, two runs | 3.38, one run | 3.10, one run |
| Transistor runs (min) | 6.90, one run | 6.69, one run | 6.59, one run |
| Whole bench, ngspice CPU (min) | 24.31 | 27.21 | 18.01 |
| Last 50 settling errors, mean and span (ps) | 4.81, 0.10 | 4.81, 0.10 | 10.09, 0.14 |
| settle_model_error_pct | 3.94 | 3.94 | 3.44 |
| transistor_offset_ppm | +32 | +25 | +70 |
| transistor_model_error_pct, step_error_pct | 4.77 | 5.11 | 4.97 |
| power_mw | 13.3572 | 13.3572 | 13.3581 |
| lock_held | 1 | 1 | 1 |

| Model bench at tt | base_model_tt (before) | new_model_tt |
|---|---|---|
| Oscillator table (min) | 10.36, 24 points | 7.16, 14 points |
| Settling run and first 60 ns run (min) | 16.22 | not made |
| Supply and drift (min) | 9.85 | 9.79 |
| Servo, pump, filter and window (min) | 1.91 | 1.92 |
| Whole bench without the jitter estimate's decks (min) | 38.36 | 18.88 |
| Jitter estimate's decks (min), changed beside this work | 11.96 | 5.34 |
| pm_min_deg | 61.2302 | 61.2302 |
| cal_room_pct | -2.5168 | -2.5164 |
| temp_ramp_held, vctrl_min, vctrl_max (V) | 0, 0.6512, 1.0899 | 0, 0.6509, 1.0899 |
| kvdd_mhz_per_v, dj_pp_ps | -104.34, 4238.0 | -104.34, 4238.0 |

At ss the loop bench (run grid_loop_ss) took 15.87 minutes of ngspice CPU: 4.99 for the oscillator, servo, pump and filter, 3.41 for the settling run, 1.81 for one 60 ns run and 5.63 for one transistor run. It gave lock_held 1, step_error_pct 8.61, power_mw 14.1645, settled errors of 1.12 ps (mean) and 0.74 ps (span), and settle_model_error_pct 3.73, against 1, 8.6 and 14.16 in README.md.

At ff the model bench (run new_model_ff) ran 15 table points and took 22.63 minutes of ngspice CPU, 16.65 without the jitter estimate's decks, against 74 minutes for the whole bench in the last CI run. Its pm_min_deg (59.0009) and dj_pp_ps (6412.5) are those of README.md, and the temperature ramp and the calibration room still give no figure there, because band 7 no longer rises over the window at 125 C.

The cold drift decks each take about twice the CPU of one at 27 C, because their operating point steps gmin.

In the CI run of 41f817c the loop bench started 18.5 to 19.0 minutes in, copied 12 decks at each corner, made one first-edge run and one transistor run, and took 4.9, 4.2 and 6.2 minutes of wall time and 4.8, 4.1 and 6.1 minutes of ngspice CPU at tt, ss and ff (schematic, doc/run_times.md). In the CI run of 6606527 the loop bench took 24.0, 23.2 and 26.7 minutes of wall time at tt, ss and ff and 27.3, 26.1 and 32.0 minutes of ngspice CPU, with one transistor run at each corner, sharing the machine with the benches that started before it (doc/run_times.md). In the CI run of bf42b29 it took 11.6, 11.3 and 14.1 minutes of wall time. The tables below are older runs, kept for the parts of the bench they time.

The figures below come from one loop bench run at tt on the schematic, `signoff sim build/dev/loop/ketzo.toml twinreal --corner tt` (run twinreal_tt2). That configuration runs `python3 -m ketzo.benches.model --loop` through a wrapper that lengthens the servo record of `ketzo.benches.vco.servo` to 30 ns, because the 10 ns record of the oscillator bench ended before four fitted time constants and the bench stopped there (run twin_tt4). The settling run of twinreal_tt2 had 135 cycles, before the change to 185.

| Figure | tt | Run |
|---|---|---|
| Lock band, vctrl for 800 MHz, gain | band 3, 0.954 V, 560 MHz/V | block measurement |
| Servo pole | 110 MHz | block measurement |
| UP and DN at 1.0 V | 19.19 and 19.69 uA | block measurement |
| R1, C1, C2 | 16.96 kOhm, 30.01 pF, 0.770 pF | block measurement |
| Last 50 errors, mean and span | 8.78 ps and 1.61 ps | settling run |
| Model against the settling run, cycles 2 to 100 | 4.33% of the step | settling run |
| fb offset before the step (second attempt) | +107 ppm (first attempt +1892 ppm) | transistor run |
| Step seen and left after 6 cycles | -752 ps and -126 ps | transistor run |
| Model against the transistor run, cycles 3 to 9 | 7.87% of the step | transistor run |
| step_error_pct | 7.87% | both runs |
| power_mw | 13.25 mW | transistor run |
| lock_held | 1 | both runs |

The second transistor attempt measured +107 ppm, inside the 0.02% limit, so one re-preset was enough. The plot of both runs with the model's prediction is lock.png in the run folder.

| Part of the run | CPU time at tt |
|---|---|
| Oscillator points (five) | 3.08 min |
| Servo step | 1.96 min |
| Pump and filter decks | 0.02 min |
| Settling run, 135 cycles | 4.99 min |
| Operating point of the whole deck | 6.35 min |
| First-edge runs (two) | 2.07 min |
| Transistor runs (two) | 11.08 min |
| Whole bench | 29.55 min of ngspice, 30.8 min wall |

The whole bench at tt is over the 20 minutes that the plan allows a bench at one corner. The operating point fallback and the second transistor attempt take most of the excess. Scaled from that run, 185 settling cycles would cost about 6.8 minutes at tt.

The same loop bench at ss with 185 settling cycles (`signoff sim build/dev/loop/ketzo.toml twinreal --corner ss`, run twinreal_ss2, schematic, 30 ns servo record) gave these figures.

| Figure | ss |
|---|---|
| Lock band, vctrl for 800 MHz, gain | band 4, 1.029 V, 319 MHz/V |
| Servo pole | 97 MHz |
| UP and DN at 1.0 V | 20.22 and 20.71 uA |
| R1, C1, C2 | 20.14 kOhm, 33.57 pF, 0.865 pF |
| Last 50 errors, mean and span | -0.71 ps and 0.98 ps |
| Model against the settling run | 3.97% of the step |
| fb offset before the step | -56 ppm after one re-preset (first attempt +702 ppm) |
| Step seen and left after 6 cycles | -753 ps and -277 ps |
| Model against the transistor run | 8.01% of the step |
| step_error_pct | 8.01% |
| power_mw | 13.77 mW |
| lock_held | 1 |

| Part of the run | CPU time at ss |
|---|---|
| Oscillator points (four) | 2.03 min |
| Servo step | 1.82 min |
| Settling run, 185 cycles | 5.95 min |
| Operating point | 2.38 min |
| First-edge runs (two) | 1.55 min |
| Transistor runs (two) | 8.44 min |
| Whole bench | 22.18 min of ngspice, 22.2 min wall |

The ff corner was not run, so there is no ff to tt ratio yet.

The model bench (`python3 -m ketzo.benches.model`, through the same wrapper) at tt measured all 24 oscillator points, the servo, pump and filter, but its supply-gain point at vdd + 50 mV (band 3 at 0.959 V) had not finished after 12 minutes and was stopped (run modelreal_tt1), so it printed no model figures. No other corner of the model bench was run.

## Whole transistor loop

The whole transistor closed loop (`python3 -m ketzo.benches.loop`, run by `make lock` at tt) stays as a make target and is not a bench of the sign-off configuration. It fits the lock band and vctrl on the loop deck itself, finds the first fb edge with ref held low, and closes the loop with ref 1 ns late for 185 reference cycles, as many as the settling run. Its transient is bounded, like every other, by a count of time points (`ketzo.spice.bounded`). The run is not made at a corner whose first-edge run puts the closed run over 7,300 Newton iterations a reference cycle, against about 4,500 at tt and ss.

The closed run is judged as the settling run is (Judgement above). Cycles are counted between falling edges of ref, and lock_held is 1 when every cycle holds exactly one fb edge and the last 50 errors lie within 250 ps and span less than 5 ps. The bench prints the span as phase_span_ps and the cycles without exactly one fb edge as slipped_cycles, and lock.png plots the error of every cycle with vctrl below it.

With 110 cycles, make lock on a clean clone printed lock_held = 0, because the last 50 errors still spanned 30.5 ps (final error 3.3 ps). The slow mode's time constant is about 21 reference cycles, so the span after n cycles falls as exp(-n / 21), and the settling run needed about 150 cycles at tt to come within 5 ps (Settling run). With 185 cycles, make lock in a clean checkout of 7df7edc (the circuits of the CI run of 3dbf861) printed lock_held = 1 at tt: the error went from -1069.9 ps to -5.8 ps, the last 50 errors span 0.12 ps, no cycle slipped, vctrl settled at 0.9495 V in band 4 against 0.95 V fitted, and the loop drew 13.74 mW (schematic). The run took 102.1 minutes and 5905 s of ngspice CPU on one core, beside the CI run and the crossings sweep on the 8-core machine, within the 120 minutes that sweeps/closed.toml allows. An earlier run in a checkout of dc82797, before band 7's segment, the reference amplifier's resize and the operating-point guesses, also held lock (final error -6.05 ps, span 0.10 ps, 107.3 minutes). It was not run at ff, where its first-edge run cost five times as much as at tt.
