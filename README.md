# KETZO

KETZO is a ten-phase clock PLL for a wide stacked-memory PHY, designed at transistor level on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 12 to 16 and delivers ten CMOS phases, 36 degrees apart, at 600 to 800 MHz, each into 30 fF. The phases place data and strobe edges in the PHY's phase interpolators.

The oscillator is a five-stage differential current-mode ring. Each delay cell carries a series RF-CF network from each input to the output of the same polarity, which adds a left-half-plane zero and raises the oscillation frequency at a given tail current (after "A Low-Power Voltage-Controlled Oscillator Using a Bandwidth-Increase Technique", Section III). Each cell's tail is split into a static part on a filtered line and a fine part that carries the tuning, so that the bias path's noise reaches the tails at a third of its amplitude. A replica at twice a cell's scale, with a servo, sets the PMOS triode loads so that the swing, 3/8 of vdd from a resistor divider, holds at every corner and crossing. The tail currents are vdd / 2 over a res_high_po resistor with a share from a constant-gm reference that cancels the resistor's drift, so the frequency at fixed codes follows 1 / (R C), and eight geometric bands cover the corners. A tri-state PFD and a current-steering charge pump drive a passive second-order filter, and a TSPC divider closes the loop from tap 0. Ten CML-to-CMOS converters make the phases and share one four-bit duty trim, which an RC-average duty detector sets.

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
| ref | in | 50 MHz | reference clock, 40 to 60% duty, with edges as steep as those of the pfdcp bench's two-inverter driver (NMOS 0.84 / 0.15 um, PMOS 1.68 / 0.15 um); a slower edge adds to the static phase error, and 1 ns edges through 50 Ohm fail its row |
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

Every figure below comes from one run of `.ci/run` on a clean clone of commit cce2bb4 (`signoff run signoff/ketzo.toml`, 2026-12-25), on the schematic with the estimated wire loads; nothing is extracted yet. "model" marks a figure of the fitted z-domain model, whose parameters the same bench measured on transistors at that corner, and "model, estimate" the jitter estimate from the ring's ISF and .noise, which is not a simulated random jitter. Rows marked "project" or "plan" are the project's own rows or the plan's budgets, not the specification's. Every bench made its own runs.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.8 V (MHz) | at most 600 | 525.8 | 484.9 | 534.7 | vco | schematic |
| Highest frequency, band 7 at 1.2 V (MHz) | at least 800 | 1131.3 | 974.0 | 1293.0 | vco | schematic |
| Least band overlap (%) | at least 10 | 59.4 | 52.4 | 63.7 | vco | schematic |
| Least fine ratio f(1.2 V) / f(0.8 V) | plan: 1.20 | 1.205 | 1.163 | 1.254 | vco | schematic |
| Frequency gain of the RF-CF network, band 4 at vmid (%) | project: at least 15 | 0.57 | 0.69 | 0.37 | vco | schematic |
| Supply gain near 800 MHz (MHz/V) | none of its own | -59.7 | -1.3 | -115.8 | vco | schematic |
| Drift at fixed codes near 800 MHz (ppm/K) | none of its own | 181.3 | -268.6 | 317.9 | vco | schematic |
| Least servo pole, bands 0 and 7 (MHz) | project: at least 60 | 81.5 | 65.4 | 94.8 | vco | schematic |
| Every bias line within 1% after en, from power-on (us) | project: at most 2 | 1.001 | 1.334 | 0.724 | startup | schematic |
| First fb period after en, error (ph0 cycles) | project: 0 | 0 | 0 | 0 | startup | schematic |
| Tail gate lines settled after en, fast high (us) | project: at most 1 | 0.426 | 0.508 | 0.360 | bias | schematic |
| Band step settled on vbs and the tail, fast high (ns) | project: at most 160 | 70.8 | 104.4 | 32.1 | bias | schematic |
| vmid range from -40 to 125 C (mV) | plan: about 25 | 2.7 | 0.6 | 13.0 | bias | schematic |
| Swing reference range from -40 to 125 C (mV) | none of its own | 0.19 | 0.16 | 0.39 | bias | schematic |
| Relative tail noise from the bias path at 1 MHz (per rtHz) | plan: 3e-8 | 6.49e-08 | 6.29e-08 | 6.59e-08 | bias | schematic |
| phase_err wrong, fb 2 ns early to 2 ns late | project: 0 | 0 | 0 | 0 | pfdflag | schematic |
| Phase margin, least over bands and window ends (deg) | at least 55 | 62.8 | 63.9 | 62.9 | model | model |
| Temperature ramp holds lock (1 = yes) | project: 1 | 1 | 1 | 1 | model | model |
| Calibration room, least over bands and both temperature ends (%) | project: at least 0 | 1.23 | 1.88 | -1.18 | model | model |
| Integrated jitter, 10 kHz to 25 MHz (ps rms) | at most 12 (stretch 9) | 9.28 | 9.74 | 10.29 | model | model, estimate |
| of which the control path (ps) |  | 7.61 | 8.05 | 8.72 | model | model, estimate |
| of which the ring (ps) |  | 4.92 | 5.10 | 5.10 | model | model, estimate |
| control path: replica (ps) |  | 5.36 | 4.92 | 6.78 | model | model, estimate |
| control path: V-to-I and its reference diode (ps) |  | 3.46 | 3.91 | 3.20 | model | model, estimate |
| control path: servo amplifier and level shifters (ps) |  | 2.52 | 3.33 | 3.11 | model | model, estimate |
| control path: vbn diodes (ps) |  | 2.07 | 2.16 | 2.08 | model | model, estimate |
| control path: vbs, static line (ps) |  | 1.40 | 1.48 | 1.39 | model | model, estimate |
| control path: fine band mirror (ps) |  | 1.41 | 1.94 | 1.27 | model | model, estimate |
| control path: bias_ref (ps) |  | 1.45 | 1.74 | 1.35 | model | model, estimate |
| control path: vlow, swing line (ps) |  | 0.23 | 0.32 | 0.27 | model | model, estimate |
| control path: vmid (ps) |  | 0.42 | 0.44 | 0.40 | model | model, estimate |
| Ring's response to a vlow step at the replica over the estimate's vpl gain | project: 0.9 to 1.1 | 1.013 | 0.995 | 1.011 | model | schematic and model |
| Free-running ring phase noise at 1 MHz (dBc/Hz) | plan: -93 | -95.7 | -96.8 | -94.4 | model | model, estimate |
| Supply jitter, 20 mV at 1 MHz (ps pp) | stretch: at most 25 | 1957.2 | 101.9 | 3255.0 | model | model |
| Lock held, two-run form at 800 MHz | 1 | 1 | 1 | 1 | loop | schematic and model |
| Model against transistors, phase step (%) | at most 20 | 5.8 | 7.9 | 5.1 | loop | schematic and model |
| Power at 800 MHz with 30 fF a phase (mW) | at most 16 at tt | 14.50 | 14.61 | 15.56 | loop | schematic |
| Static phase error, worst of 8 samples, ref through the pfdcp bench's two-inverter driver (ps) | at most 100 | 46.1 | 40.7 | 44.0 | pfdcp | schematic |
| Spacing error, worst of 16 samples (ps) | at most 8 | 49.2 | 56.0 | 40.2 | phases | schematic |
| Duty spread of the ten outputs, worst of 16 samples (%) | plan: 0.5 | 7.4 | 9.6 | 5.7 | phases | schematic |

The swing (vdd - vlow) is now 3/8 of vdd from a res_high_po divider, and the ring's, static and pump currents come from vdd / 2 forced across a res_high_po resistor with 0.42 of the sum from the constant-gm core, so the swing reference holds within 0.4 mV from -40 to 125 C and within 5.1% of tt at every crossing (doc/bias.md). Rdeg is 0.6 kOhm and band 7's mirror segment 1.131 times band 6, so at 800 MHz (N = 16) the loop calibrated at either end of -40 to 125 C holds lock across the range at every corner, and the calibration room is met at tt and ss and short by 1.18% at ff, after three recorded attempts (doc/failures/model-calibration-room-ff.md). The ramp is run at N = 16 only. At N = 12 a band kept at ff and -40 C cannot hold at 125 C, because no band reaches 600 MHz with fast devices at 125 C. The jitter estimate converts the noise of the replica, its servo and vlow, which moves vpl alone, with the ring's own sensitivity to vpl, and the replica is twice a ring cell, which halves the relative power of its noise. Without it the corrected estimate read 12.77 ps at ff (model bench at ff on 2e264fd, model estimate on schematic measurements, doc/failures/jitter-vpl-conversion.md). The RF-CF network raises the frequency by under 1% and the stronger sizes tried cost swing and jitter (doc/failures/ring-rfcf-swing.md). `make crossings` on the same circuits (doc/crossings.md) gives every figure at every crossing, with one servo pole short where the passives are low and a slow start at ss and -40 C. Band 0 misses 600 MHz at 125 C with fast devices at either end of the supply range, as well as with slow devices and low passives, so N = 12 cannot lock there. Every open row and part is on `signoff/pending` with its reason, its figure and the attempts behind it.

![Whole-transistor lock at tt](doc/plots/lock_tt.png)

The plot above is the whole-transistor closed loop at tt, written by `make lock` in a clean checkout of 7df7edc (schematic), whose replica was one ring cell. `make lock` was not run on the replica at twice a cell. Every block runs as transistors for 185 reference cycles from ref 1 ns late: the error settles from -1069.9 ps to -5.8 ps, the last 50 errors span 0.12 ps, no cycle slips, vctrl ends at 0.9495 V in band 4 against 0.95 V fitted, and the loop draws 13.74 mW (lock_held = 1). The run took 102.1 minutes and 5905 s of ngspice CPU on one core, beside the CI run and the crossings sweep (doc/loop_timing.md).

![Two-run lock at tt](doc/plots/lock_two_run_tt.png)

The plot below is the two-run lock of the loop bench at tt, from the CI run of cce2bb4: the settling run on the fitted oscillator and divider with every other block as transistors, then ten reference cycles on transistors alone with a 0.75 ns step on ref, each with the model's prediction from the run's own state (doc/loop_timing.md). The phase noise below comes from the model bench at tt in the same run, an estimate from the ISF and .noise shaped by the fitted loop.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The tuning curves come from the vco bench at tt in the same run, with two points a band (0.8 and 1.2 V); `make tuning` gives five points a band and was not run for this plot. The three plots are written by the benches (ketzo/benches/model.py for the loop bench, ketzo/jitter.py and ketzo/benches/vco.py) and copied from the run's folder.

![Tuning curves at tt](doc/plots/tuning_tt.png)

The run of cce2bb4 took 31 minutes on 8 cores, with 206.0 minutes of ngspice CPU over its 124 bench runs: within CI's 45 minutes, and 6 minutes over the 200 CPU minutes that CI aims at (doc/run_times.md, with each bench's and deck's share). Nothing else ran beside it.

## Getting started

You need a Debian machine with ngspice 45 on the path, the SKY130 PDK under `$PDK_ROOT` (sky130A) and Python 3.11 with NumPy, Matplotlib and pytest (`.ci/run` installs the Python packages). The project also needs `signoff`, the sign-off command that runs every bench at every corner and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list (`signoff/pending`), which `make test` prints.

Two commands do all the set-up work:

| Command | What it does |
|---|---|
| `make test` | Runs the measurement and model tests, then `signoff run` on every configuration in `signoff/` (ketzo and ring_core), then prints the pending list |
| `make lock` | Runs the whole-transistor closed loop at tt for 185 reference cycles (about 100 minutes on one core beside other runs) and writes `doc/plots/lock_tt.png` |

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
