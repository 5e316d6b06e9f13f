# phases bench operating point

The first phases deck had the whole divider (N = 16) and the whole duty detector, clocked by a 50 MHz reference through benches/loop_driver.sp, on tap 0. At tt every operating point of it failed gmin and source stepping, and ngspice's fallback left the ring bias off, so the ring never started (`signoff sim build/dev/conv/ketzo.toml phases --corner tt --samples 2`, both samples stopped with "the ring made 0 cycles after 4e-09 s"). The dynamic TSPC nodes and the comparator latch have no defined DC state, which is the fault the loop deck shows too.

Tap 0 now carries divider_load and duty_det_load like taps 1 to 9. They hold the exact input stages of the two blocks, so every tap sees the same gate load and the tap node is unchanged. The operating point then converges by gmin stepping and the ring starts from the deck's kick.
