# Reference cascodes left in triode

The first cascoded beta multiplier still moved its branch current by 4.3%/V of supply at tt, and by 11.5%/V once NMOS cascodes were added. It was seen in an operating-point deck of bias_ref alone, with its outputs in NMOS diodes, at vdd = 1.75 and 1.85 V (schematic).

The NMOS cascode gate came from an undersized diode and sat so high that the cascode drained into a node below its own saturation voltage, so the wide NMOS still saw the supply. Cascodes on all four core devices also left no room at tt, where the PMOS pair needs about 1.2 V of gate drive.

Only the two non-diode devices are cascoded now. The NMOS cascode gate sits near 1.07 V and the PMOS pair is wide enough to hold its gate line near 0.55 V. The same deck gives 1.8%/V at tt, 2.5%/V at ss and 1.7%/V at ff with the final sizes.
