# Replica tail flicker sets the control-path noise

The jitter estimate gave 33.4 ps of control-path jitter at tt, against the specification's 12 ps for the whole loop, and the replica's tail (xring.xreptail) carried 64% of the noise power at vpl at 1 MHz (`signoff sim build/dev/quiet/ketzo.toml jitter --corner tt --out build/dev/quiet/runs/jit_base -j 1`, schematic, with the private jitter bench of build/dev/jitter).

The eighth-scale replica tail was one 1.875 / 0.5 device, under 1 um2 of gate, and its flicker noise is its own, not shared with the ring tails. The servo turns every change of the replica current into a change of vpl, so the noise moves the ring's swing and frequency.

A stacked tail was tried: two 3.725 / 0.5 units in series, four times the gate at the same W / L, with each side of the amplifier mirror as two 2 / 0.5 units in series. The control-path jitter fell to 25.45 ps and the total to 26.13 ps (same command, run jit_after), which still misses 12 ps. A stack of four 7.5 / 0.5 units cut the noise further but lowered the servo pole in band 0 from 93.2 to 83.4 MHz, and a stack of eight ring-tail units, tried together with stacked vbn diodes, lowered it to 52.7 MHz (scratch runs of `vco.simulate` and `vco.servo` at tt, build/dev/quiet/vcopoints.py, runs vp_base, vp_r and vp_dv). A stack does not carry quite the current of one device of the same W / L, so the band ends moved by a few percent.

The two-unit stack was withdrawn. With it, the oscillator deck's operating point at ff (band 0, vctrl 0.8 V, 1.89 V, -40 C) failed gmin and source stepping and was still in ngspice's transient fallback after 200 s, while the single tail converged by source stepping in 79 s on the same deck (hand runs of the vco bench's band0_800mv deck, schematic). The replica noise stays open with the jitter row.
