# Divider TSPC output dip

In the first sizing of the TSPC cores the device on b in the output stack was 0.84 um wide. Probe runs of the divider bench deck (N = 16, clk at 1.6 GHz, schematic) showed the inner node x of the prescaler's second flip-flop falling through vdd/2 for about 20 ps on every rising edge of ck while its data was low, at ss and at ff. The first counter flip-flop did the same on 10 edges. The counts stayed right, because the gates that read those outputs were holding at that moment, but the same dip in the output flip-flop would reach the PFD.

The dip comes from the TSPC output stack, which starts to conduct on the rising edge of ck while b is still precharged high. The b device of the output stack is now minimum width (0.42 um). In the same probe runs the lowest level of any x node while high is now 1.19 V at ss and 1.24 V at ff, with no pulse through vdd/2, and fb stays below 0.02 V while low.
