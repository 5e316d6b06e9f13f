# Loop deck operating point and the divider clock

The operating point of the whole loop deck fails gmin and source stepping and falls back to ngspice's transient operating point. At tt it took 65 s of analysis in one run (band 3, vctrl forced to 0.997 V, schematic) and over 8 minutes in another (band 4, vctrl 1.046 V, reference filters bypassed), where the run was stopped. The fallback also landed once with the bias reference off (vlow at vdd, vmid at 0.16 V), because it ramps the supply in nanoseconds and the reference's filtered lines stayed near zero.

Short operating-point decks at tt locate the failure in the divider. The divider alone converges at once with its clock held low and falls back with its clock held high, where its TSPC stages leave nodes floating. The whole loop deck converges at once when the divider's clock is driven low by a source instead of tap 0. An `.ic` on tap 0 or on the divider's clock does not help, because ngspice applies `.ic` to the transient's own operating point only. Neither do `rshunt = 1e12`, more gmin and source steps, or `.nodeset` on every node from an earlier operating point.

The bench now computes this operating point once a run, with vctrl forced, the reference filters bypassed (fast high) and a limit of 20 minutes. The deck runs the analysis once from its control section, where `.op` and `run` had run it twice. It also carries `.ic` lines with the divider's state from a short divider-alone deck and the ring kick. With both changes the next three runs at tt finished this operating point in under a minute (band 4), 4.2 minutes and 6.4 minutes of CPU time (band 3). Which of the two changes helped was not measured, and the fallback still costs minutes. Every transient then starts from it with an `.ic` on every node (see loop-uic-start.md) and converges at once. A divider whose nodes hold a defined level with its clock high would remove the fallback.
