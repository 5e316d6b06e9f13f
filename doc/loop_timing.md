# Closed-loop run time

The loop bench runs the whole transistor deck (756 MOSFETs after flattening) at 800 MHz with N = 16. It first measures the oscillator at the run's corner, then finds the first fb edge with the reference held low, and then closes the loop with the reference 1 ns late for 110 reference cycles (2.2 us of simulated time) with a 25 ps ceiling on the time step.

| Corner | Oscillator fit | Operating points and first edge | Closed loop | Whole bench | Run |
|---|---|---|---|---|---|
| tt | 5 min (4 runs of 45 ns) | 2 min | 48 min | 54.5 min | `signoff sim signoff/ketzo.toml loop --corner tt`, schematic |
| tt | | | 520,238 iterations | 54.4 min | CI run of `.ci/run`, schematic |
| ss | | | 461,476 iterations | 51.2 min | CI run of `.ci/run`, schematic |
| ff | 22 min (4 runs of 45 ns) | 6.5 min | not run (estimated 2.53 million iterations) | 28.5 min | CI run of `.ci/run`, schematic |

The whole bench at tt takes 54.5 minutes, which is over the 20 minutes that the plan allows before the two-run form (a settling run on a behavioural oscillator and divider fitted at the corner, and ten reference cycles on transistors alone) replaces it, and over the 30 minutes a corner that the specification names. The closed run costs about 1.2 s of CPU time for each nanosecond simulated, on one core. The three corners run side by side in CI, so the bench adds about one hour to a CI run on a machine with three or more free cores.

At ff the same deck runs about five times slower for each simulated nanosecond. In the CI run the oscillator fit at ff took 8 minutes for band 4 at 1.0 V and 3.5 to 5.2 minutes for each band 0 point, against about 1 minute at tt, and the first-edge run needed 68,225 Newton iterations for 60 ns against 13,493 at tt, so the closed run at ff would take about four hours. The cause has not been found yet. The bench therefore counts the Newton iterations of the first-edge run, scales them to the closed run, and does not start a closed run estimated at more than 0.8 million iterations. Such a corner fails the lock_every_corner row with that reason, and the row stays on the pending list until the two-run form is built.
