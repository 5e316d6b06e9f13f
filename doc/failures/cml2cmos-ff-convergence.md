# cml2cmos convergence at ff and -40 C

A 20 ns oscillator deck (benches/vco.sp filled for one point near 810 MHz, ring_core with ring_bias, bias_ref and ten converters, trap, default solver, 19 ps step) took 21,006 Newton iterations with 127 rejected time points at ff, against 5,448 and none at tt. Its transient analysis took 49.7 s at ff and 14.5 s at tt, with both runs sharing the machine (schematic, ngspice `rusage` of the same deck). The time step collapsed at every converter output edge.

Decks with parts of the converter removed showed where. The first stage and the mirror stages alone converged as at tt (4,251 iterations at ff), and so did the restoring inverters and the cross-coupled pairs (5,614). Two outputs brought the fault back, each on its own: the dummy inverter on z2b, whose output had no load but its own junctions (22,785 iterations with only the dummy added), and the tap driver (W 1, L 0.15), whose edge into about 9 fF drove the minimum-size input gates of divider_load and duty_det_load. Both nodes switched several times faster than any other, overshot the rails, and rang under trap integration at the cold fast corner, so Newton failed at those points and the step was cut eightfold.

The dummy is now two gate-only devices for each polarity (drains on the rails) with the gate area of the out and tap drivers, and the tap driver is W 0.84 / 0.42 at L 0.3, which keeps its edge near the phase output's rate. With the same deck and cells, ff now takes 6,532 iterations with no rejected point (34.4 s) against 5,207 at tt (31.4 s), a ratio of 1.25 in iterations and 1.10 in CPU time. doc/converter.md has the table.
