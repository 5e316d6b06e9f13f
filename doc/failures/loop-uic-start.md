# Transistor run started with uic

The first transistor run of the two-run lock at tt (`signoff sim build/dev/loop/ketzo.toml twinlock --corner tt`, run first_edge0, schematic) never produced an fb edge in 40 ns. The run started with `uic` from the node voltages that an operating point had printed. The first sample showed 3 A drawn from the supply, vctrl at 1.068 V against a preset of 0.997 V, and the ring and the divider output stuck near mid-rail.

The kit's MOSFETs carry internal body nodes (`#body`, `#sbody`, `#dbody`) that ngspice prints but does not accept in `.ic`. With `uic` they start at zero, so every PMOS body is forward biased at the first step, and the preset and the ring kick are lost in the surge.

The transient now runs without `uic`, with an `.ic` on every printed node. Its own operating point then has only the internal nodes to solve. It converges with no gmin or source stepping, the first sample draws 2.1 mA, and vctrl starts within 10 uV of the preset (a 3 ns check of the same deck at tt).
