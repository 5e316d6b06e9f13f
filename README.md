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

RESULTS_TABLE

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
