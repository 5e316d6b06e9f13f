# phases bench operating point at tt

At tt the phases bench gave no figure for 9 of its 16 samples. Every deck variant of the runner fell back to ngspice's transient operating point, which leaves the 25 us reference filter uncharged, so the ring did not start. The deck without mismatch failed in the same way (`signoff sim build/dev/phases/nominal.toml nominal --corner tt`, band 3 at 0.95 V, schematic).

The cause was `.option gminsteps=0` in benches/phases.sp, which had been added to save time at ff. With gmin stepping skipped, ngspice goes from the direct Newton iteration straight to source stepping, and source stepping fails on this deck at tt. The runner's variants drop the `.nodeset` and KLU, but none of them brings gmin stepping back, so all four fell back. A copy of the same tt deck with gmin stepping converged by dynamic gmin stepping in 4.4 s of analysis time.

The deck now keeps gmin stepping. Its cost at ff was measured on a copy of the nominal ff deck (band 2 at 1.008 V), where both gmin methods fail and source stepping then converges:

| Deck at ff | Operating point |
|---|---|
| gmin stepping skipped | source stepping, 12.9 s |
| gmin stepping kept | gmin stepping fails, then source stepping, 26.4 s |

With mismatch at tt, dynamic gmin stepping fails on some samples and true gmin stepping then converges, still without the transient fallback.

With gmin stepping kept, a phases run at tt (`signoff sim signoff/ketzo.toml phases --corner tt`, schematic) gave a figure for all 16 samples, spacing errors of 16.9 to 47.7 ps, with no operating point falling back, in 0.5 to 1.3 minutes a sample.
