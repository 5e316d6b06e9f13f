# Settling run time step

The first settling runs at tt used a 50 ps ceiling on the time step (`signoff sim build/dev/loop/ketzo.toml settleonly --corner tt`, band 3, schematic pump, PFD, filter and bias with the fitted oscillator and divider). The last 50 phase errors spanned 10.3 ps, against the 5 ps that the lock judgement allows, and moved in jumps of 1 to 3 ps from one cycle to the next.

The fitted divider's fb edge comes from a smooth source, so ngspice places no breakpoint on it, and the time points around each edge fell 11 to 36 ps apart. Both the pump's charge and the measured edge then depend on where the steps happen to fall.

With a 20 ps ceiling the same run settles smoothly, and its last 50 errors span 1.05 ps. It costs 242 s of CPU time at tt against 116 s.
