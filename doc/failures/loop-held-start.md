# Loop deck started from a held state

The loop bench used to take an operating point of the whole loop deck with the ring free, and every transistor transient started from it. That operating point fell back to ngspice's transient one in every run: 1.0 to 3.4 minutes of CPU in the CI run of 5f5ae03, and over 15 minutes at tt and ff once the wider servo amplifier was put back in circuits/ring_core.sp. With the ring free, the ten converters' latches have no defined state, and the divider's TSPC nodes float whenever its clock stands high.

The bench now takes no such operating point. Each transient starts from a held state (doc/loop_timing.md), and its own operating point solves the rest. The race of two solvers (`ketzo.spice.race`) is kept only for the behavioural stand-ins of `make behavioural`. Hand runs of the first-edge deck on the schematic (band 3, vctrl forced to 1.0 V, 50 ps transient) gave these operating points:

| Held state | tt | ss | ff |
|---|---|---|---|
| Ring, converters, divider, PFD, detector, C1, with gmin stepping skipped | plain Newton, 9 s | source stepping, 38 s | source stepping, 83 s |
| The same with gmin stepping allowed | plain Newton | gmin stepping, 27 s | gmin stepping, 43 s |
| The same with the reference driver held too | plain Newton | plain Newton, 11 s | gmin stepping, 46 s |

The deck no longer skips gmin stepping, and the reference driver's two stages are held with ref low. At ff plain Newton still failed with `itl1=500`. It converged when every node had a guess from the stepped solution (57 iterations), but not with the guesses of any one group left out (converters, bias lines, or pump, PFD and detector together), so no single node was found that blocks it.

The first divider-alone run, three clock cycles with `tran` given a start time, stopped with "Timestep too small" at 1.25 ns at tt. A `tran` with a start time and no step ceiling takes a fiftieth of the saved window as its ceiling, here 0.4 ps. The deck now gives the ceiling. The divider-alone operating point then needed gmin stepping at tt until its six TSPC output nodes were held in state 000, because they float while the clock is low.

In the first loop run with the held start (`signoff sim signoff/ketzo.toml loop --corner tt -j 1 --out build/dev/loop/tt`, schematic), the divider stopped three cycles into its count and the first fb edge came 3.1 ns after the start, during the ring's start-up. The first transistor run's first three errors were 2, -12 and -17 ps, an offset of +481 ppm, while the 40 ns run before it had timed the ring at +37 ppm. After a re-preset the next 40 ns run timed the ring at -430 ppm and the transistor run measured +65 ppm. The lock held (step_error_pct 5.83%), but the bench spent a second transistor run on the start-up. The divider-alone run now stops one cycle after fb rises, so the first fb edge comes about 19 ns after the start.
