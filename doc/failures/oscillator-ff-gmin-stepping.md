# Oscillator decks need gmin stepping at ff

With the ring, the converters' latches, the tap loads and the bias guesses held as the plan gives them, 36 of the 37 operating points of the vco bench at ff needed gmin stepping, 985 s of the bench's 1424 s of ngspice CPU time (`signoff sim signoff/ketzo.toml vco --corner ff -j 1 --out build/dev/vco/ff` on commit 90a2e32, schematic). At tt one deck stepped (the -40 C drift run, 47 s of 602 s), and at ss six (92 s of 708 s).

Copies of the ff deck for band 0 at 0.8 V and band 7 at 1.2 V were run with `ngspice -b` up to the first time step, with groups of nodes held at the values of the stepped solution. Holding every node gave plain Newton, so no node lacks a solution. Holding the converters alone made it worse (161 s), and so did raising itl1, skipping to spice3 gmin stepping, or a 1 TOhm shunt on every node. Three groups were needed together:

- y and yb of each converter, the high-gain outputs of its first stage, driven to a rail by the held xn and xp
- the nodes inside the band decoder's off stacks in ring_bias, which at -40 C only leakage sets
- first guesses for the replica servo's amplifier (repn, repcs, the level shifters, ampbias, amptail, ampdiode), the reference behind vpl

Each group alone still stepped. The bench now holds y and yb at 0.2 V or vdd, and the decoder nodes at the levels the band code gives, and guesses the servo's amplifier from vdd (ketzo/benches/vco.py, held_state). The deck copies then converged by plain Newton in bands 0, 3, 4, 5 and 7 at ff, in about 5 s a deck with the model load. KLU stays on, because it still speeds the transient. A settled state from an earlier run was not needed.

| Run (schematic) | op_stepped | op_stepped_s | ngspice_cpu_s |
|---|---|---|---|
| tt, commit 90a2e32 | 1 | 47.1 | 602.2 |
| ss, commit 90a2e32 | 6 | 91.8 | 708.0 |
| ff, commit 90a2e32 | 36 | 985.2 | 1423.6 |
| ss, y, yb and servo guesses (2791d3d) | 0 | 0.0 | 584.4 |
| ff, y, yb and servo guesses (2791d3d) | 23 | 649.8 | 1239.0 |

Every run had op_fallbacks 0. The ss and ff runs used `--out build/dev/vco/ss_held` and `build/dev/vco/ff_held`. With y, yb and the servo guesses alone, bands 0, 1 and 4 converged plainly at ff and every other band stepped, which pointed to the decoder.
