# Operating point at ff falls back to the transient one

In the first attempt at running the new benches in CI (`.ci/run` on a clean clone, schematic), the oscillator deck at ff (1.89 V, -40 C) for band 1 at vctrl = 1.2 V failed gmin and source stepping and was still in ngspice's transient operating point after 20 minutes, in the vco and the model bench alike. The phases bench at ff with mismatch failed in the same way, and there the fallback ended with the 25 us reference filter uncharged, iref_ring at 0.12 V and vlow at vdd, so the ring never started ("the ring made 0 cycles after 4e-09 s").

The larger bias devices and the ten converters leave the deck's operating point on a knife edge at cold ff. The same deck converged by source stepping in 18 s without the `.nodeset` on the bias ports, and in 30 s without KLU, while with both it fell back. A deck of the phases bench behaved the other way round: it needed the `.nodeset` to converge.

The runner (`ketzo.spice.run`) now watches ngspice's output. When the operating point falls back to the transient one, it stops the run and tries the deck again without the `.nodeset`, then without KLU, then without both, and only the last attempt may use the fallback. The oscillator decks also skip gmin stepping, which failed on every ff deck tried and cost about a minute before source stepping. Hand runs of both failing decks through the runner converged in 31 and 32 s.
