# Loop deck operating point

The first closed-loop run at tt (loop bench, schematic) never started: fb stayed low and vctrl sat at 0.21 V at time zero although `.ic` preset it to 1.097 V. The log showed that gmin stepping and source stepping both failed on the whole loop deck, and ngspice fell back to its transient operating point, which does not honour `.ic`. The divider's own bench already needed source stepping, because the TSPC nodes have no strong DC path while en settles, and the whole deck is beyond what source stepping can reach.

The loop bench now computes one operating point with vctrl held by a source, reads every node voltage from it, and starts each transient with `uic` from that state, with vctrl and C1 overwritten by the preset voltage and one ring stage kicked. The preset now holds from the first time step.
