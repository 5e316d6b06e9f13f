# cml2cmos duty at the slow corner

The cml2cmos bench (`signoff sim signoff/ketzo.toml cml2cmos --corner ss`, schematic) gives a duty of 58.8 % between codes 7 and 8, and code 0 still gives 51.2 %, so the trim can't bring the output to 50 % at ss. At tt the middle is 49.9 % and at ff 47.9 %.

The cause is the second stage. Its output y is pulled down by the tail through the input device and pulled up by the mirror, and the two delays to the first inverter were balanced at tt by cutting the mirror output to 0.45 of the diode. That balance depends on the PMOS strength, the tail current and the inverter threshold, which all move with the corner, and the slow edges of y (about 300 ps) turn a small shift into several percent of duty.

This is not fixed yet. The second stage must give equal pull-up and pull-down currents by construction (for example an NMOS mirror for the pull-down as well) and faster edges on y, which will also bring the step closer to the same value at every corner.
