# Loop operating point without KLU

The loop bench at ff (`signoff sim signoff/ketzo.toml loop --corner ff -j 1 --out build/dev/loop_ff`, schematic) did not finish. Its whole-deck operating point at vctrl 1.00943 V had used 13.7 minutes of CPU time and was still running when the run was stopped. In the CI run of 5f5ae03 the same deck at 1.00927 V had taken about a minute.

The deck always falls back to ngspice's transient operating point. The runner stopped the fallback of each variant with KLU and let only the last variant, without KLU, go through it, so the fallback always ran on the default solver. A hand run of the same deck (schematic) with `.options klu` put back finished its transient operating point in 29 s, with vbn, vmid, iref_ring and iref_cp within 0.5 mV of the CI run's values and vlow 5 mV lower.

KLU is not faster everywhere. At tt the same hand run with KLU (the loop bench's deck for band 3 at 0.989 V, schematic) was still in its transient operating point after 6 minutes, while the default solver had taken about 2 minutes in the loop bench at tt, and at ss KLU took 117 s. A shorter transient operating point (`optran` with 300 ns) left the bias off at tt, and 2 us took longer than 4 minutes at tt and ff.

The bench now runs the deck twice side by side, with KLU and with the default solver, each allowed to end in the transient operating point, and takes the first to finish (`ketzo.spice.race`, tests/test_spice_race.py). The figures of the loop bench can therefore differ slightly with the machine's load.
