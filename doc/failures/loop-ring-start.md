# Ring start-up in the transistor run

The first transistor run at tt that reached the reference (loop bench with a 30 ns servo record, run twinreal_tt1, transistor0, schematic) measured errors of 1, 863 and 1033 ps over its first three cycles, a frequency offset of -2.5%. The settling run before it had settled within 1.6 ps, and the oscillator bench had fitted band 3 at 800 MHz at 0.959 V. The bench preset C1 and C2 again by 36 mV from that offset, which would have driven the next run far off frequency.

The ring was kicked at stage 0 alone from its balanced operating point, and the divider's first fb edge came after only about four oscillator cycles, before the ring had reached its full swing. The first counted fb period was therefore 860 ps long, and the offset measured the start-up, not the fit.

Every stage now starts at full swing (each okp at vdd and okn one swing below), which is a state of the running ring with stage 0 about to switch.

The next run at tt (twinreal_tt2) measured 2, -41 and -74 ps over the first three cycles, a steady offset of +1892 ppm, and +107 ppm after one re-preset of C1 and C2.
