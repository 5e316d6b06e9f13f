# Loop operating point without KLU

The loop bench at ff (`signoff sim signoff/ketzo.toml loop --corner ff -j 1 --out build/dev/loop_ff`, schematic) did not finish. Its whole-deck operating point at vctrl 1.00943 V had used 13.7 minutes of CPU time and was still running when the run was stopped. In the CI run of 5f5ae03 the same deck at 1.00927 V had taken about a minute.

The deck always falls back to ngspice's transient operating point. The runner stopped the fallback of each variant with KLU and let only the last variant, without KLU, go through it, so the fallback always ran on the default solver. A hand run of the same deck with `.options klu` put back finished its transient operating point in 29 s, with vbn, vmid, iref_ring and iref_cp within 0.5 mV of the CI run's values and vlow 5 mV lower.

The runner now takes a fallback flag, and the loop bench runs this deck as written, with KLU, and accepts its transient operating point (tests/test_spice_variants.py).
