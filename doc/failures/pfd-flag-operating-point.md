# PFD decks' operating points need gmin stepping

At ff the pfdflag bench (`signoff sim signoff/ketzo.toml pfdflag --corner ff -j 1`, schematic) needed true gmin stepping for every one of its five operating points, after dynamic gmin stepping had failed, and ngspice spent 53.4 s of CPU time on the bench. The flag flip-flops of the PFD are TSPC stages, whose outputs float while their clock is low, and the edge stages' outputs are held only by their keepers.

The pfdcp and pfdflag decks now start the PFD cleared, with both inputs low (`.ic` without `uic`): both edge stages precharged with the reset released, up and dn low, every flag flip-flop holding a low and phase_err low. The bias reference and ring_bias lines get first guesses (`.nodeset`). With that start the pfdflag bench at ff still took dynamic gmin stepping for its five operating points, and the pfdcp bench at ff (8 samples) true gmin stepping for some of its own, while tt and ss converged without stepping.

A greedy search over every node of the converged start state, on a copy of one pfdflag deck at ff, found the nodes still missing: ref and fb at their start level, and the pump's nodes nd and bt under its en switches. The pump's PMOS bias line vbp gets a first guess of vdd - 1.36 V. With those, plain Newton converged on copies of pfdcp decks of samples 1, 3, 4 and 6 at all three corners, at vctrl 0.8, 1.0 and 1.2 V, and on the pfdflag decks. Note that the set is narrow: in one trial, adding a guess on iref_cp and a hold on nb to it brought the gmin stepping back.
