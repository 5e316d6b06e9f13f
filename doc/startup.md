# Start-up from power-on

Every bias line of KETZO that has a second solution with no current (bias_ref's core, ring_bias's V-to-I, vmid and the swing line, the replica servo's vpl) must leave that state through a start-up path of its own circuit. The chip has no `.ic` and no `.nodeset`, so the startup bench starts the blocks the way the chip starts them and puts no guess on any bias line. It runs the blocks as they are instanced in circuits/ketzo_pll.sp, with the same port order.

The bench is a command, `python3 -m ketzo.benches.startup`, which fills in two deck templates and runs them side by side. You run it at one corner with

    signoff sim signoff/ketzo.toml startup --corner tt -j 1

## Bias decks

benches/startup_bias.sp holds bias_ref, ring_bias, ring_core, the charge pump and the loop filter. vctrl is connected to nothing but the pump (its preset switch and its steering switches, whose sources are off while lf_preset is high) and the filter. The band code is 4, the band search's first probe. Every control comes through 1 kOhm with 100 ps edges, and the pump's up and dn inputs come from sources that stand in for the PFD's outputs. Stage 0 of the ring is held through 100 Ohm, one output at vdd and the other a swing below, so that the ring stays still and the run stays short. The replica servo that sets vpl reads none of the ring's nodes, so it runs as in the chip, and every load of the bias lines is in place.

The deck is run in two cases:

| Case | Start | Sequence | Figures timed from |
|---|---|---|---|
| power_on | every node at 0 V | supply ramped from 0 to the corner's vdd over 1 us with en low, then en, fast and lf_preset rising together at 1.2 us | en |
| relock | operating point with en high, fast and lf_preset low, dn high, vctrl and the filter's C1 node at 0 V | fast and lf_preset rise at 0.1 us | lf_preset |

The relock case is the state that a lost reference leaves, because DN stays set and pumps vctrl to 0 V. Its `.ic` holds only vctrl and the filter's C1 node, which are not bias lines. The deck builder refuses a deck with any `.nodeset`, with an `.ic` on any other node, with an instance `ic=` or with a transient under `uic` (ketzo.benches.startup.refuse_guesses).

Each run lasts 8 us after its start. The final value of a line is its mean over the last microsecond, which must hold within 0.1% of it. The figure of a line is the time from the start until the line stays within 1% of its final value. A line that still moves at the end, or whose final value is outside its range, never started, and its figure is the run's length after the start (8 us), so the row fails with that figure. The ranges are these:

| Line | Counts as started when |
|---|---|
| vbn, vbs | at least 0.5 V |
| vmid | 0.6 to 1.4 V |
| vlow | at least 0.2 V below vdd |
| vpl | at least 0.1 V |

## Ring deck

benches/startup_ring.sp adds the ten converters with dtrim at its middle code (8), 30 fF on every phase, a divider_load and a duty_det_load on every tap, the real divider on tap 0 with N = 16 and its en on the same en, and the PFD with ref held low. It starts from power-on in the same sequence as the power_on case.

The simulated ring is symmetric, so it rests at its balanced point where a chip starts from its own noise. One charge kick of 100 uA for about 50 ps into o0p stands in for that noise. It comes 1 us after en, when the bias that fast speeds up should have risen, so the ring starts from rest on the risen bias. `ring_first_edge_ns` is therefore the kick's delay plus the ring's own start, and `ring_kick_to_edge_ns` is the ring's own start.

The ring can also start on its own before the kick, once the bias has risen, because the simulator's own asymmetry grows on its unstable balanced point. A detector in the deck reads |v(o0p) - v(o0n)| after en while fb is low, and when it passes 0.2 V the run stops waiting for the kick and starts counting fb edges at once, so that it does not carry a running ring to the kick. The run stops at the fb rising edge that ends the second period, by ngspice's `stop when` conditions in the deck's control block. Its stop time, 90 periods of a low guess of band 4 after the kick, is reached only by a ring or divider that does not run. Edges are counted after en only, because ph0 and fb follow the supply during the ramp. Each fb rising edge is assigned the last ph0 rising edge at or before it, and a period is the difference of those edge numbers. A ring that never runs gets the run's length as its first-edge time and N as its period error. A ring that runs while fb gives fewer than three edges fails the bench.

Every transient is bounded by `stop after` a count of time points, and the bench fails with the count if a run ends short of its stop time. ngspice chooses the time step of the ring run by its own error control, because a maximum step of a fiftieth of a period would hold for the whole run, supply ramp included, and cost several times the bench's budget. `ring_steps_per_cycle_min` gives the fewest points the solver took in one ph0 cycle.

## Figures

| Figure | Meaning |
|---|---|
| LINE_start_us_CASE | time to within 1% of the final value, for vbn, vbs, vlow, vmid and vpl in each case |
| LINE_start_us | the larger of the two cases |
| bias_start_us | the largest over every line and both cases, held to at most 2 us (row startup_settle) |
| dead_lines | lines that never started, over both cases |
| ring_first_edge_ns | en to the first ph0 rising edge |
| ring_kick_to_edge_ns | kick to the first ph0 rising edge |
| fb_first_edge_ph0 | number of the ph0 edge (the first after en is 1) that the first fb edge follows |
| fb_period1_cycles, fb_period2_cycles | the first two fb periods in ph0 cycles |
| fb_period_error_cycles | the larger \|period - 16\| of the two, held to 0 (row fb_first_periods) |
| ph0_period_ns | median ph0 period of the ring run |
| ring_steps_per_cycle_min | fewest solver points in one ph0 cycle |
| op_fallbacks | operating points that fell back to the transient one, held to 0 (row op_fallbacks_startup) |
| ngspice_cpu_s | ngspice CPU time of the bench's three runs |

## Results

The figures for tt, ss and ff below come from the startup bench in a run of `.ci/run` on a clean clone of 21d3c2a, which counts two fb periods; the ss_cold column comes from an earlier run of the bench with three periods, `signoff sim sweeps/crossings.toml startup --corner ss_cold -j 1`, for ss devices at 1.71 V and -40 C. Both are on the schematic with the estimated wire loads. Times in microseconds are the larger of the two cases, and every line came from power-on in both cases at every corner (dead_lines 0).

| Figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| vbn_start_us | 0.474 | 0.911 | 0.184 | 1.723 |
| vbs_start_us | 0.398 | 0.857 | 0.209 | 0.443 |
| vlow_start_us | 0.582 | 1.145 | 0.243 | 0.527 |
| vmid_start_us | 1.113 | 1.443 | 0.815 | 2.622 |
| vpl_start_us | 0.463 | 0.904 | 0.213 | 0.653 |
| bias_start_us (at most 2) | 1.113 | 1.443 | 0.815 | 2.622 |
| ring_first_edge_ns | 1003 | 1003 | 1002 | 1001.8 |
| ring_kick_to_edge_ns | 2.70 | 3.17 | 2.40 | 1.75 |
| fb_first_edge_ph0 | 5 | 8 | 5 | 4 |
| fb periods (ph0 cycles) | 16, 16 | 16, 16 | 16, 16 | 16, 16, 16 |
| fb_period_error_cycles (at most 0) | 0 | 0 | 0 | 0 |
| ph0_period_ns | 1.394 | 1.544 | 1.302 | 1.736 |
| ring_steps_per_cycle_min | 31 | 25 | 40 | 16 |
| op_fallbacks (at most 0) | 0 | 0 | 0 | 0 |
| ngspice_cpu_s | 133.2 | 123.5 | 161.4 | 138.8 (three periods) |

vmid is the slowest line everywhere, and at ss_cold it misses the 2 us of startup_settle (doc/failures/startup-vmid-cold.md). The first fb edge followed the fifth ph0 edge at tt and ff, as doc/divider.md gives for the reset state, but the eighth at ss. There the counter sits released with its clock stopped for the 1 us between en and the kick at 125 C, which is the likely cause, and it was not probed further. The periods after it were exact at every corner. With three periods the ff run took 214.7 s of ngspice CPU, over the 180 s that the bench aims at, almost all of it in the ring deck; with two it took 161.4 s. Fewer than 50 solver points fell in some ph0 cycles at every corner.
