# KETZO

KETZO is a ten-phase clock PLL for a wide stacked-memory PHY, designed at transistor level on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 12 to 16 and delivers ten CMOS phases, 36 degrees apart, at 600 to 800 MHz, each into 30 fF. The phases place data and strobe edges in the PHY's phase interpolators.

The oscillator is a five-stage differential current-mode ring. Each delay cell carries a series RF-CF network from each input to the output of the same polarity, which adds a left-half-plane zero and raises the oscillation frequency at a given tail current (after "A Low-Power Voltage-Controlled Oscillator Using a Bandwidth-Increase Technique", Section III). A replica servo sets the PMOS triode loads so that the swing holds, and eight geometric bands (1.10 apart) cover the corners. A tri-state PFD and a current-steering charge pump drive a passive second-order filter, and a TSPC divider closes the loop from tap 0. Ten CML-to-CMOS converters make the phases and share one four-bit duty trim, which an RC-average duty detector sets.

```
 ref ─►┌─────┐ up/dn ┌────┐      ┌────┐ vctrl ┌─────────┐ vbn ┌──────────────────────┐ 10 CML ┌──────────┐ ph[9:0]
       │ pfd ├──────►│ cp ├─────►│ lf ├──────►│ring_bias├────►│ ring_core: 5 cells   ├───────►│cml2cmos  ├──► 30 fF each
 fb ──►└──┬──┘       └─▲──┘      └────┘       └──▲──────┘     │ + replica servo (vpl)│        │ x10, taps│
  ▲       │ phase_err  │ lf_preset                │ band[2:0]  └──────────────────────┘        └──┬────┬──┘
  │   ┌─────────┐      │                          │                        dtrim[3:0] ──────────┘    │ tap 0
  └───┤ divider │◄─────┼──────────────────────────┼───────────────────────────────────────────────────┤
      └─────────┘ n[4:0]                          │                  ┌──────────┐                    │
                                                  │        duty_hi ◄─┤ duty_det │◄───────────────────┘
         bias_ref: one constant-gm reference for the ring's I0 and the pump current
```

## Results

Every figure below is from the schematic with the plan's estimated wire loads (nothing is extracted yet), measured by `signoff run signoff/ketzo.toml` in the CI run of the commit that added this table (`.ci/run` on a clean clone, 2026-12-21). The pump figure is the worst of 8 mismatch samples at each corner.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.8 V | at most 600 MHz | 491.1 | 508.5 | 506.8 | vco |
| Highest frequency, band 7 at 1.2 V | at least 800 MHz | 1601.7 | 1345.2 | 1998.2 | vco |
| Least band overlap | at least 10% | 68.1 | 58.8 | 75.4 | vco |
| Least fine ratio, f(1.2 V) / f(0.8 V) | plan: 1.20 | 1.352 | 1.236 | 1.498 | vco |
| Supply gain near 800 MHz (MHz/V) | no limit of its own | -144.6 | -44.1 | -406.1 | vco |
| Drift at fixed codes (ppm/K) | plan: 600 | 914 | 60 | 4456 | vco |
| Static phase error, worst of 8 samples | at most 100 ps | 20.4 | -23.2 | 24.2 | pfdcp |
| phase_err wrong for fb 2 ns early, 100 ps early, aligned, 100 ps late, 2 ns late | 0 cases | 0 | 0 | 0 | pfdflag |
| Lock held at 800 MHz (N = 16), whole transistor loop | 1 | 1 | 1 | not run | loop |
| Phase error over the last 50 cycles, mean | within 250 ps | 14.1 ps | -1.1 ps | not run | loop |
| Phase error wander about its mean | under 20 ps | 10.9 ps | 14.4 ps | not run | loop |
| Power at 800 MHz with 30 fF on every phase | at most 16 mW at tt | 7.05 mW | not set | not set | loop |

The closed loop at ff is not run: its deck runs about five times slower a simulated nanosecond than at tt, so the bench stops before the closed run (doc/loop_timing.md) and the row stays on the pending list. The rows of the model, the logic, the flow and the duty and phases benches are not built yet. `signoff/pending` lists every open row and part with its reason.

![Lock transient at tt](doc/plots/lock_tt.png)

The lock transient above comes from the loop bench at tt (`signoff sim signoff/ketzo.toml loop --corner tt`, schematic, before R1 moved to the width of Rdeg), with the reference started 1 ns late. The tuning curves below come from the vco bench at tt, at the two ends of the control window (`make tuning` adds three points inside it).

![Tuning curves at tt](doc/plots/tuning_tt.png)

## Getting started

You need a Debian machine with ngspice 45 on the path, the SKY130 PDK under `$PDK_ROOT` (sky130A) and Python 3.11 with NumPy, Matplotlib and pytest (`.ci/run` installs the Python packages). The project also needs `signoff`, the sign-off command that runs every bench at every corner and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list (`signoff/pending`), which `make test` prints.

Two commands do all the set-up work:

| Command | What it does |
|---|---|
| `make lock` | Runs the closed loop at the typical corner on the whole transistor deck and writes `doc/plots/lock_tt.png` |
| `make test` | Runs the measurement tests, then `signoff run signoff/ketzo.toml` over every bench and corner, then prints the pending list |

Other targets are `make tuning` (tuning curves at tt into `doc/plots/tuning_tt.png`) and `make behavioural` (the same loop on the stand-ins in `circuits/behavioural`).

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One block a file, as hand-written SPICE subcircuits, and the top level `ketzo_pll.sp` |
| `circuits/behavioural/` | Behavioural stand-ins with the same ports, used to close the loop first |
| `benches/` | ngspice deck templates of the benches |
| `ketzo/` | The bench commands, the ngspice runner and the measurement code |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code, and the planted circuit faults |
| `doc/` | Design review table, design-failure notes, run timing and plots |
