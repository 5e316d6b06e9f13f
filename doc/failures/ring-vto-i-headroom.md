# V-to-I leaves its range at the window ends

The first V-to-I did not follow vctrl over 0.8 to 1.2 V. Its tail current rose by 20% from vmid to 0.8 V instead of 15%, and flattened above 1.15 V. It was seen in a DC sweep of ring_bias alone at tt, ss and ff with 20 uA of iref (schematic).

Two causes. The 40 um pair at 20 uA left its sources at 0.14 to 0.17 V at 0.8 V, below what the L = 2 sinks needed. The PMOS diode (W = 8, L = 1) needed 1.27 V of gate drive, which put the drain of the vctrl device at 0.52 V, so it was in triode near 1.2 V.

The pair was widened to W = 100, L = 0.5 (weak inversion), the sinks and the reference diode became W = 40, L = 1, and the PMOS diode became W = 40, L = 0.5. The sweep is now linear over the window at every corner.
