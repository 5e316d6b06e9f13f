# Bias decks' operating points need gmin stepping

Every operating point of the bias bench needs gmin stepping: 14 at tt, 14 at ss and 15 at ff (`signoff sim signoff/ketzo.toml bias --corner C -j 1`, schematic), all dynamic gmin stepping except the ff deck at vctrl = 0.8 V, which failed dynamic and true gmin stepping and converged by source stepping. The bench took 10 to 11 s of ngspice CPU time at each corner, and none fell back to the transient operating point. The decks hold the ring load by construction, five ring_cell instances with their inputs on vdd and vlow, and the settling deck starts with en low, where the reference and ring_bias are pulled off.

On a copy of the ff deck at vctrl = 0.8 V, first guesses on the reference and ring_bias lines and on the load cells' outputs changed source stepping to true gmin stepping, not to plain Newton. A first guess on every node of the converged operating point converged without stepping, but a greedy search left eight nodes, among them the body nodes of two resistors, so no guess set is kept. The stepping costs about a second a deck.
