# Settling deck's operating point without the PFD held

The settling deck of the loop bench (benches/settle.sp) preset C1, C2 and the fitted oscillator's state, but left the transistor PFD to its operating point. A 30 ns copy of the deck at tt, filled with a fitted curve near the tt model bench's (band 3, C1 and C2 at 0.9776 V, build/dev/model/settlecheck/settle_old.sp, schematic, run alone in ngspice), failed dynamic gmin, true gmin and source stepping and fell back to the transient operating point. That run ended with vctrl at 4 mV.

The deck now also holds the PFD between edges with ref and fb low, both edge stages precharged, the reset and the error flags cleared and UP and DN off (ketzo.jitter.pfd_waiting). The same copy with those lines (settle.sp in the same folder) converged by dynamic gmin stepping and kept vctrl at 0.966 V after 30 ns. The loop bench itself was not run on this deck.
