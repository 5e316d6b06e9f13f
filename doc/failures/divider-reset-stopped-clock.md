# Divider reset with its clock stopped

The divider's counter was held in reset only through its clock. While en was low the prescaler's input was forced high, so the next clk edge brought q1 high and the counter clock jck low, and only then did the reset pull-ups in the counter flip-flops meet no contention. With en low the ring has no tail current and tap 0 stops, so no such edge comes. A scratch transient of the divider alone at ff (1.89 V, -40 C, schematic), clock stopped and q1 started low, left jck high, so in each counter flip-flop whose precharged node was high the reset PMOS fought two NMOS that were on, and the counter was not held at 000. The first fb period after en could then miss N by up to five prescaler cycles.

The counter clock is now a NOR of q1 and the inverse of en, so en alone forces it low. The same scratch transient, with the clock stopped low and stopped high, now ends with jck, j0, j1 and j2 all below 2 uV. The divider bench counted right at tt, ss and ff afterwards (fb_delay_ps 193.5, 260.4 and 149.6, power 175.1, 163.8 and 185.3 uW, `signoff sim signoff/ketzo.toml divider --corner C -j 1`, schematic). The power at 800 MHz rose by about 2% for the NOR's wider pull-up.

The prescaler and output flip-flops still float with the clock stopped. In the same scratch run x2 and xfb sat near 1.12 V, so their output inverters draw about 22 uA at ff and -40 C while en is low. That current is not gated.
