# KETZO

KETZO is a ten-phase clock PLL for a wide stacked-memory PHY, designed at transistor level on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 12 to 16 and delivers ten CMOS phases, 36 degrees apart, at 600 to 800 MHz, each into 30 fF. The phases place data and strobe edges in the PHY's phase interpolators.

The oscillator is a five-stage differential current-mode ring. Each delay cell carries a series RF-CF network from each input to the output of the same polarity, which adds a left-half-plane zero and raises the oscillation frequency at a given tail current (after "A Low-Power Voltage-Controlled Oscillator Using a Bandwidth-Increase Technique", Section III). Each cell's tail is split into a static part on a filtered line and a fine part that carries the tuning, so that the bias path's noise reaches the tails at a third of its amplitude. A full-scale replica servo sets the PMOS triode loads so that the swing, 3/8 of vdd from a resistor divider, holds at every corner and crossing. The tail currents are vdd / 2 over a res_high_po resistor with a share from a constant-gm reference that cancels the resistor's drift, so the frequency at fixed codes follows 1 / (R C), and eight geometric bands cover the corners. A tri-state PFD and a current-steering charge pump drive a passive second-order filter, and a TSPC divider closes the loop from tap 0. Ten CML-to-CMOS converters make the phases and share one four-bit duty trim, which an RC-average duty detector sets.

```
 ref ─►┌─────┐ up/dn ┌────┐      ┌────┐ vctrl ┌─────────┐ vbn ┌──────────────────────┐ 10 CML ┌──────────┐ ph[9:0]
       │ pfd ├──────►│ cp ├─────►│ lf ├──────►│ring_bias├────►│ ring_core: 5 cells   ├───────►│cml2cmos  ├──► 30 fF each
 fb ──►└──┬──┘       └─▲──┘      └────┘       └──▲──────┘     │ + replica servo (vpl)│        │ x10, taps│
  ▲       │ phase_err  │ lf_preset                │ band[2:0]  └──────────────────────┘        └──┬────┬──┘
  │   ┌─────────┐      │                          │                        dtrim[3:0] ──────────┘    │ tap 0
  └───┤ divider │◄─────┼──────────────────────────┼───────────────────────────────────────────────────┤
      └─────────┘ n[4:0]                          │                  ┌──────────┐                    │
                                                  │        duty_hi ◄─┤ duty_det │◄───────────────────┘
         bias_ref: vdd / 2 over res_high_po plus a constant-gm share, for the ring's I0 and the pump current
```

## Signal interface

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| ref | in | 50 MHz | reference clock, 40 to 60% duty |
| en | in | static | enables the bias and the pump; low holds every block off |
| fast | in | static | high closes the bypasses across the reference filters and the ring bias's vbs, vlow and vmid filters, for a bias that settles within 1 us of en and 8 reference cycles of a band step; held high through band search |
| lf_preset | in | static | high presets the loop filter to vmid and holds the pump off |
| n0 to n4 | in | static | divide ratio N = 12 to 16 |
| band0 to band2 | in | static | coarse band, 0 to 7 |
| dtrim0 to dtrim3 | in | static | shared duty trim of the ten converters |
| ph0 to ph9 | out | 600 to 800 MHz | the ten phases, 36 degrees apart, 30 fF each |
| fb | out | 50 MHz | divided clock from tap 0 |
| phase_err | out | ref | up or dn still high 1 ns after a ref or fb edge |
| duty_hi | out | ref | duty detector decision on tap 0, sampled at ref |
| vctrl | analog | | control voltage, 0.8 to 1.2 V in lock |
| vdd, vss | supply | | 1.8 V +/- 5% |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 0b94841 (`signoff run signoff/ketzo.toml`, 2026-12-25), on the schematic with the estimated wire loads; nothing is extracted yet. "model" marks a figure of the fitted z-domain model, whose parameters the same bench measured on transistors at that corner, and "model, estimate" the jitter estimate from the ring's ISF and .noise, which is not a simulated random jitter. "no figure" marks a figure that the run did not give, with its reason below. Rows marked "project" or "plan" are the project's own rows or the plan's budgets, not the specification's. Every bench made its own runs; the figures agree with the earlier runs of e57a8a4 and a9cf605 within 0.1% for coverage, overlap and margin and within 2.9% for the jitter (doc/run_times.md).

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.8 V (MHz) | at most 600 | 537.4 | 515.3 | 525.3 | vco | schematic |
| Highest frequency, band 7 at 1.2 V (MHz) | at least 800 | 1124.3 | 984.6 | 1236.7 | vco | schematic |
| Least band overlap (%) | at least 10 | 39.4 | 20.2 | 52.2 | vco | schematic |
| Least fine ratio f(1.2 V) / f(0.8 V) | plan: 1.20 | 1.152 | 1.099 | 1.212 | vco | schematic |
| Supply gain near 800 MHz (MHz/V) | none of its own | -103.2 | -1.9 | -158.9 | vco | schematic |
| Drift at fixed codes near 800 MHz (ppm/K) | none of its own | 1156.9 | 452.0 | 365.2 | vco | schematic |
| Least servo pole, bands 0 and 7 (MHz) | project: at least 60 | 83.7 | 62.2 | 84.7 | vco | schematic |
| Every bias line within 1% after en, from power-on (us) | project: at most 2 | 1.113 | 1.443 | 0.815 | startup | schematic |
| First fb period after en, error (ph0 cycles) | project: 0 | 0 | 0 | 0 | startup | schematic |
| Tail gate lines settled after en, fast high (us) | project: at most 1 | 0.398 | 0.853 | 0.217 | bias | schematic |
| Band step settled on vbs and the tail, fast high (ns) | project: at most 160 | 71.9 | 105.0 | 33.5 | bias | schematic |
| vmid range from -40 to 125 C (mV) | plan: about 25 | 1.7 | 0.6 | 12.1 | bias | schematic |
| Swing reference range from -40 to 125 C (mV) | none of its own | 508.8 | 426.9 | 655.4 | bias | schematic |
| Relative tail noise from the bias path at 1 MHz (per rtHz) | plan: 3e-8 | 4.61e-08 | 4.31e-08 | 4.83e-08 | bias | schematic |
| phase_err wrong, fb 2 ns early to 2 ns late | project: 0 | 0 | 0 | 0 | pfdflag | schematic |
| Phase margin, least over bands and window ends (deg) | at least 55 | 61.2 | 61.1 | 59.0 | model | model |
| Temperature ramp holds lock (1 = yes) | project: 1 | 0 | 0 | no figure | model | model |
| Calibration room, least over bands and both temperature ends (%) | project: at least 0 | -2.52 | -1.37 | no figure | model | model |
| Integrated jitter, 10 kHz to 25 MHz (ps rms) | at most 12 (stretch 9) | 10.86 | 10.07 | 12.40 | model | model, estimate |
| of which the control path (ps) |  | 9.09 | 8.46 | 10.53 | model | model, estimate |
| of which the ring (ps) |  | 5.67 | 5.19 | 6.29 | model | model, estimate |
| control path: replica (ps) |  | 6.35 | 5.24 | 7.62 | model | model, estimate |
| control path: V-to-I and its reference diode (ps) |  | 4.20 | 4.07 | 4.31 | model | model, estimate |
| control path: servo amplifier and level shifters (ps) |  | 2.44 | 3.49 | 3.11 | model | model, estimate |
| control path: vbn diodes (ps) |  | 2.69 | 2.23 | 3.30 | model | model, estimate |
| control path: vbs, static line (ps) |  | 2.20 | 1.90 | 2.48 | model | model, estimate |
| control path: fine band mirror (ps) |  | 1.73 | 1.82 | 1.87 | model | model, estimate |
| control path: bias_ref (ps) |  | 1.78 | 1.76 | 1.85 | model | model, estimate |
| control path: vlow, swing line (ps) |  | 0.23 | 0.28 | 0.30 | model | model, estimate |
| control path: vmid (ps) |  | 0.42 | 0.37 | 0.47 | model | model, estimate |
| Free-running ring phase noise at 1 MHz (dBc/Hz) | plan: -93 | -95.7 | -97.3 | -94.5 | model | model, estimate |
| Supply jitter, 20 mV at 1 MHz (ps pp) | stretch: at most 25 | 4238.0 | 140.1 | 6412.5 | model | model |
| Lock held, two-run form at 800 MHz | 1 | 1 | 1 | 1 | loop | schematic and model |
| Model against transistors, phase step (%) | at most 20 | 5.0 | 8.6 | 4.1 | loop | schematic and model |
| Power at 800 MHz with 30 fF a phase (mW) | at most 16 at tt | 13.36 | 14.16 | 13.64 | loop | schematic |
| Static phase error, worst of 8 samples (ps) | at most 100 | 44.1 | 41.3 | 42.8 | pfdcp | schematic |
| Spacing error, worst of 16 samples (ps) | at most 8 | 40.0 | 53.7 | 30.6 | phases | schematic |
| Duty spread of the ten outputs, worst of 16 samples (%) | plan: 0.5 | 7.6 | 9.0 | 7.0 | phases | schematic |

Both ring tails are now 1.25 times their first split sizes, so that band 7 at 1.2 V reaches 984.6 MHz at ss, 23% above 800 MHz, the room that the plan keeps for an extracted ring, while band 0 at 0.8 V stays at 525.3 MHz at ff (doc/failures/ring-range-top-ss.md). The same current at 800 MHz now sits in a lower band, and the jitter estimate is 10.86 ps at tt and 10.07 ps at ss but 12.40 ps at ff, past the specification's 12 ps (pending, with the replica's own noise as the largest share). The model now builds the oscillator at -40 and 125 C from a drift table measured at each point of the lock band and of band 7, because the ring drifts several times more at 0.8 V than at 1.2 V (doc/failures/model-drift-one-figure.md). On that table the temperature ramp is lost at tt and ss, the calibration room is short, and at ff band 7 no longer rises over the window at 125 C, so the model gives neither figure there; all three stay pending with their figures. Every bias line comes up from power-on by a start-up path of its own (doc/startup.md). The crossings sweep on this ring and bias (doc/crossings.md) finds the swing reference, iref from the constant-gm reference through a resistor, too small at -40 C and too large at 125 C with low passives, and the blocks that stop there are listed in `signoff/pending`, which gives every open row and part with its reason and figure, and the recorded attempts behind each.

![Two-run lock at tt](doc/plots/lock_two_run_tt.png)

The plot above is the two-run lock of the loop bench at tt, from the run of 0b94841: the settling run on the fitted oscillator and divider with every other block as transistors, then ten reference cycles on transistors alone with a 0.75 ns step on ref, each with the model's prediction from the run's own state (doc/loop_timing.md). The phase noise below comes from the model bench at tt in the same run, an estimate from the ISF and .noise shaped by the fitted loop.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The tuning curves come from the vco bench at tt in the same run, with two points a band (0.8 and 1.2 V); `make tuning` gives five points a band and was not run for this plot.

![Tuning curves at tt](doc/plots/tuning_tt.png)

The run of 0b94841 took 34 minutes on 8 cores, with 173.0 minutes of ngspice CPU over its 123 bench runs, within CI's 45 minutes and 200 CPU minutes (doc/run_times.md, with each bench's and deck's share).

## Getting started

You need a Debian machine with ngspice 45 on the path, the SKY130 PDK under `$PDK_ROOT` (sky130A) and Python 3.11 with NumPy, Matplotlib and pytest (`.ci/run` installs the Python packages). The project also needs `signoff`, the sign-off command that runs every bench at every corner and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list (`signoff/pending`), which `make test` prints.

Two commands do all the set-up work:

| Command | What it does |
|---|---|
| `make test` | Runs the measurement and model tests, then `signoff run` on every configuration in `signoff/` (ketzo and ring_core), then prints the pending list |
| `make lock` | Runs the whole-transistor closed loop at tt for 185 reference cycles (about 110 minutes on one core beside other runs) and writes `doc/plots/lock_tt.png` |

Other targets are `make twinlock` (the two-run lock at tt and its plot), `make tuning` (tuning curves at tt with five points a band), `make crossings` (each block's shortest bench at the crossings of the ranges, recorded in `doc/crossings.md`) and `make behavioural` (the loop on the stand-ins in `circuits/behavioural`).

## Blocks

| Block | Circuit | Bench | Note |
|---|---|---|---|
| Ring cell and core with replica servo | circuits/ring_cell.sp, circuits/ring_core.sp | vco, phases | doc/ring_oscillator.md |
| Ring bias (V-to-I, bands, vmid, vlow) | circuits/ring_bias.sp | bias, vco | doc/bias.md |
| Bias reference with filters | circuits/bias_ref.sp | bias | doc/bias.md |
| Start from power-on (every bias line, ring and divider) | circuits/bias_ref.sp, circuits/ring_bias.sp, circuits/chargepump.sp | startup | doc/startup.md |
| PFD | circuits/pfd.sp | pfdcp, pfdflag | |
| Charge pump | circuits/chargepump.sp | pfdcp, model | |
| Loop filter | circuits/loopfilter.sp | pfdcp, model | |
| Divider | circuits/divider.sp | divider | doc/divider.md |
| CML-to-CMOS converter | circuits/cml2cmos.sp | cml2cmos, phases | doc/converter.md |
| Duty detector | circuits/duty_det.sp | duty_det | |
| Loop model | ketzo/model.py | model, loop | doc/loop_model.md |
| Jitter estimate | ketzo/jitter.py | model | doc/jitter.md |
| Two-run lock | ketzo/benches/model.py, ketzo/lock.py | loop | doc/loop_timing.md |

## How the decks start

No deck takes an operating point of a free ring, which has no single solution. Every transistor transient starts with `.ic` lines, without `uic`, on its regenerative nodes: the ten ring nodes at one switched state of the running ring, each converter from its first stage to its tap loads at the levels that state gives, and the state of the divider, the PFD, the duty detector and the loop filter (`ketzo/held.py` and each bench's `held_state`). The reference lines that also have a state with no current get `.nodeset` guesses only. These guesses only speed the simulator, because the chip has none: the startup bench (doc/startup.md) raises the supply from 0 with en low, then en, fast and lf_preset, with vctrl on nothing but the pump's preset switch and the filter and no guess on any bias line, and times every line to 1% of its final value, then starts the ring, its converters and the divider from rest. Decks of `.op`, `.ac` and `.noise` hold the ring by construction, with its cells biased in one switched state by the deck's own sources. The deck builders refuse a deck that leaves out any of these nodes. Each bench prints op_fallbacks, the operating points that fell back to ngspice's transient one (a project row of at most 0 on every transistor bench), op_stepped and op_stepped_s, the ones that needed gmin or source stepping and their seconds, and ngspice_cpu_s; `.ci/run` prints the sum of the last (`ketzo/cputime.py`).

## How the runs are bounded

Each bench runs its own decks in its own folder and reads no file that another bench wrote, so a row's figure stands on its bench's own runs, alone or in a sign-off. Every transient stops after a count of accepted time points, twice what its stop time over its largest step gives and a thousand more (`ketzo.spice.bounded`, ngspice's `stop after`), and a run that meets its count fails with that count, the same on an idle machine and a loaded one; signoff's minutes per bench are the outer guard. Every ngspice run with the kit's models holds about 1 GB, and the kicked-ring deck 1.6 GB, so the runs of all benches of a checkout share one slot for each core, and no more than one for each 1.7 GB of the machine's memory (file locks under `build/slots`, `ketzo.spice.slot`; doc/failures/ci-memory.md). Each run prints its own ngspice CPU time (`deck NAME: ngspice CPU S s`), and `python3 -m ketzo.cputime build/signoff --decks` sums them by bench, corner and deck.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One block a file, as hand-written SPICE subcircuits, and the top level `ketzo_pll.sp` |
| `circuits/behavioural/` | Behavioural stand-ins with the same ports, and the fitted oscillator and divider of the settling run |
| `benches/` | ngspice deck templates of the benches |
| `ketzo/` | The bench commands, the ngspice runner, the measurement code, the loop model and the jitter estimate |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `sweeps/` | Configurations of the longer runs that are make targets (crossings, closed loop) |
| `tests/` | Tests of the measurement code and the model, their cases, and the planted circuit faults |
| `doc/` | Design review table, block notes, design-failure notes, run times and plots |
