# Heavier converter inputs pull the ring below 800 MHz

After the converters' input pair grew to W = 6 um and L = 0.5 um, a ring that had reached about 790 MHz in band 3 at vctrl = 1.0 V (tt) ran at 668 MHz with the converters in place, at 5.86 mW for the ring, replica and amplifier. Reaching 800 MHz would have taken about 7.3 mW against the 6.5 mW that the ring and replica may draw. It was seen on a scratch deck of the ring with the ten real converters and their tap loads (`signoff sim`, tt, schematic).

Each ring node carries two converter inputs, so their gate and Miller capacitance adds to the node. The input pair went from 25 um2 to 19 um2 (W = 50 um, L = 0.375 um) and the loads from 9 um2 to 4 um2. The same deck then gave 809 MHz at 5.84 mW. The price is a larger stage delay spread (doc/ring_oscillator.md).
