# phase_err delay line sampled the wrong edge

The first 1 ns delay line in the PFD had five inverters, so it inverted. In a hand-written transient deck (schematic, kit tt section, PFD, pump and filter, 50 MHz clocks through kit inverters), the delayed reference rose 14.1 ns after the buffered reference instead of about 1 ns, so the error flag sampled after the falling edge of ref. The line now has four long-channel inverters and two minimum inverters, and the same deck gives 1.04 ns at tt, 1.43 ns at ss and 0.76 ns at ff.
