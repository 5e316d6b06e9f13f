# Loop benches and their run time

Lock on transistors is shown in two runs, because the whole transistor loop takes about an hour at tt from a 1 ns start. Both runs work at N = 16 (800 MHz), and both are made by the same command as the model bench, `python3 -m ketzo.benches.model --loop`. Every block is measured again in each run, at the run's corner, before the loop is closed.

## Block measurements

| Quantity | How it is measured |
|---|---|
| Lock band and its tuning curve | The oscillator deck (`ketzo.benches.vco`) at vctrl = 1.0 V in bands 2, 3 and 4 side by side, then one band at a time up or down until 800 MHz is bracketed, then the chosen band at 0.8 and 1.2 V. The model bench measures every band at all three voltages. |
| Servo lag | The oscillator's response to a 20 mV vctrl step, fitted as one pole by `ketzo.benches.vco.servo`, with the run that has the step and the run without it side by side |
| UP and DN currents | benches/pump.sp, the real pump, bias_ref and ring_bias with vctrl held at 1.0 V |
| R1, C1 and C2 | benches/filter.sp, the admittance of the loopfilter cell at 1 kHz, 300 kHz, 3 MHz and 100 MHz, fitted by `ketzo.lock.filter_values` |
| Supply gain and drift (model bench only) | The oscillator deck at the lock point with vdd 50 mV high and low, and at each end of -40 to 125 C that differs from the corner's temperature |

## Settling run

benches/settle.sp holds the transistor bias_ref, ring_bias (which loads vctrl and makes vmid), pfd, chargepump and loopfilter. The oscillator and divider are the fitted stand-ins `ring_fitted` and `divider_fitted` in circuits/behavioural. The oscillator integrates the lock band's quadratic through its three measured points, behind a first-order lag at the measured servo pole. The divider's fb edge passes through the same two-inverter driver as the reference.

C1, C2 and the lag start at the fitted lock voltage, fb rises at 5 ns, and ref starts 1 ns late. The run lasts 185 reference cycles with a 20 ps ceiling on the time step. At ss 135 cycles left the slow mode still moving (doc/failures/loop-settle-length.md).

## Transistor run

benches/loop.sp holds the whole ketzo_pll with 30 fF on every phase. C1 and C2 start at the settling run's last voltages. Every transient starts from the held state described below. A 60 ns run with ref held low and vctrl held at its preset finds the first fb edge and times the ring on ph0 from 30 ns on, after the held ring's bias lines and servo have settled (doc/failures/loop-first-edge-start-up.md). The first such run is made beside the settling run, with C1 and C2 at the model's lock voltage, and it stands for the settled state when both settled within 0.1 mV of that voltage (0.1 mV moves the first fb edge by about 0.5 ps at tt). Otherwise it is run again at the settled voltages. Until the first fb edge the pump is idle, so holding vctrl does not move that edge. When the ring misses 800 MHz by more than 0.01%, C1 and C2 are moved by the miss over the fitted gain and the 60 ns run is repeated. Otherwise ref is placed so that the first fb edge sits at the settled error (the mean of the settling run's last 10 errors), less the reference driver's delay measured in the settling run, whose ref also clocks the duty detector's comparator as in ketzo_pll, and the transistor run follows.

The transistor run lasts 10 reference cycles. Cycles 0 to 2 give the frequency offset of fb. If it is over 0.02%, C1 and C2 are moved by the offset over the fitted gain and both runs are repeated. There are at most three 60 ns runs in all, and the last is always followed by a transistor run. Cycles 3 to 9 see ref 0.75 ns late.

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

## Decks shared with the model bench

The model bench makes the same block measurements (its oscillator table holds every band's points at 0.8, 1.0 and 1.2 V), and from them the same settling run and the same first 60 ns run at the lock voltage, which check its fit. These decks go through the build's deck store (`ketzo/shared.py`), so the loop bench copies what the model and vco benches have made, and waits for what they are making; it prints each deck it copied and the count as shared_runs. In the run share1loop at tt (doc/failures/ci-time-held-start.md) the loop bench copied every block measurement, the settling run and the first 60 ns run, and made one first-edge run and one transistor run itself.

## Run time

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

The whole transistor closed loop (`python3 -m ketzo.benches.loop`) stays as a make target and is not a bench of the sign-off configuration. It took 54.5 minutes at tt on the first-cut blocks (`signoff sim signoff/ketzo.toml loop --corner tt`, schematic), 48 minutes of it in the closed run of 110 reference cycles, and it was not run at ff, where its first-edge run cost five times as much as at tt.
