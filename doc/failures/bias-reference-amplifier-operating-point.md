# The reference amplifier's operating point needed the transient fallback

The first cut of the new bias_ref biased the amplifier that forces vref across rset from the constant-gm core's vnb. The bias bench at tt then counted one operating point that fell back to the transient one (supply_low, 1.75 V), and 15 that needed gmin or source stepping (`signoff sim signoff/ketzo.toml bias --corner tt`, schematic). bias_ref alone with no guesses, in scratch operating points at tt, failed dynamic and true gmin stepping at 1.70, 1.75 and 1.85 V, while the old reference converged by plain Newton at every supply. The amplifier's loop alone, with its tail on a fixed gate voltage, converged at every supply, so the coupling of the loop to the core's own second solution and kick was the cause.

The amplifier's tail now mirrors a diode that a res_high_po resistor feeds from vdd through an en switch. It has no state with no current and needs no start-up path, and bias_ref alone converges by dynamic gmin stepping at 1.70 to 1.90 V at tt and at ss and ff at both temperature ends. The tail current now follows vdd and process (20 to 37 uA over those corners), which moves only the amplifier's gain.
