# Settling run stopped at a reference breakpoint

The settling run at ss (`signoff sim build/dev/loop/ketzo.toml twinreal --corner ss`, run twinreal_ss1, schematic with the fitted oscillator and divider) stopped at 975.975 ns with "Timestep too small", 2.5e-23 s, naming the vband2 source. The same time was reached with and without KLU, and it is the start of a falling edge of the reference pulse. The error up to then was settling normally.

The pulse's breakpoint and a time point had come within rounding distance of each other. With `minbreak=1e-13` in the settling deck the same run finished all 135 cycles in 262 s of analysis time.
