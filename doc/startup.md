# Start-up from power-on

Every bias line of KETZO that has a second solution with no current (bias_ref's constant-gm core, ring_bias's V-to-I and the lines it feeds, the replica servo's vpl) must leave that state through a start-up path of its own circuit. bias_ref's kick starts the core and pulls the summing line vpsum down with it. The vref divider, the reference amplifier's tail resistor, the swing divider and the vmid divider start with en and have no such state, and the reference amplifier's loop has a single solution once its tail runs. The chip has no `.ic` and no `.nodeset`, so the startup bench starts the blocks the way the chip starts them and puts no guess on any bias line. It runs the blocks as they are instanced in circuits/ketzo_pll.sp, with the same port order.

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

The figures below come from the startup bench on the schematic with the estimated wire loads: at tt, ss and ff from the run of `.ci/run` on a clean clone of cce2bb4, and at the four crossings of doc/crossings.md from make crossings on 5109ccb, which has the same circuits. Times in microseconds are the larger of the two cases, and every line came from power-on in both cases at every corner (dead_lines 0).

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| vbn_start_us | 0.381 | 0.452 | 0.327 | 2.319 | 0.322 | 0.290 | 0.524 |
| vbs_start_us | 0.436 | 0.536 | 0.369 | 0.748 | 0.320 | 0.385 | 0.575 |
| vlow_start_us | 0.292 | 0.387 | 0.217 | 0.443 | 0.233 | 0.234 | 0.360 |
| vmid_start_us | 1.001 | 1.334 | 0.724 | 1.475 | 0.802 | 0.820 | 1.193 |
| vpl_start_us | 0.446 | 0.566 | 0.377 | 2.192 | 0.320 | 0.434 | 0.582 |
| bias_start_us (at most 2) | 1.001 | 1.334 | 0.724 | 2.319 | 0.802 | 0.820 | 1.193 |
| ring_first_edge_ns | 1003 | 1003 | 1002 | 1001 | 536.1 | 1002 | 1003 |
| fb_first_edge_ph0 | 5 | 1 | 5 | 1 | 5 | 6 | 5 |
| fb_period_error_cycles (at most 0) | 0 | 0 | 0 | 13 | 0 | 0 | 0 |
| ph0_period_ns | 1.213 | 1.408 | 1.069 | 1.416 | 1.091 | 1.094 | 1.368 |
| ring_steps_per_cycle_min | 28 | 23 | 32 | 30 | 24 | 18 | 39 |
| op_fallbacks (at most 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ngspice_cpu_s | 110.5 | 85.7 | 116.1 | 64.1 | 135.8 | 82.5 | 119.9 |

Every line comes up at every corner and crossing. startup_settle is met at tt, ss and ff and at three crossings. At ss_cold it is missed by vbn (2.319 us) and vpl (2.192 us), because vctrl charges the loop filter through R1 and the pump's preset switch with a time constant near 1 us there, and with Rdeg at 0.6 kOhm both lines move twice as much for the same vctrl as they did on a89b854, where they took 1.964 and 2.194 us (doc/failures/startup-vpl-cold.md). vmid takes 1.475 us there (doc/failures/startup-vmid-cold.md).

At ff_hot_low the ring started on its own before the kick, and the run then counted the fb edges from its own start. The first fb edge followed the ninth ph0 edge at ss and the eleventh at ss_passives_low, both at 125 C, where the counter sits released with its clock stopped between en and the kick, and the periods after it were exact. At ss_cold the first fb edge followed the first ph0 edge and the first period was 3 ph0 cycles, where it must be 16, and the second was 16 (fb_first_periods 13, pending under crossings-startup-ss-cold). On a89b854 the same crossing gave no error. The cause was not probed. Fewer than 50 solver points fell in some ph0 cycles at every corner.
