# PFD overlap timed on the output step

The first version of the jitter estimate timed the overlap of UP and DN from a logic signal (both above half supply), with crossings interpolated between the saved points of the edges transient. At tt (`python3 build/dev/jitter/step.py edges`, a scratch driver of `ketzo.jitter.edge_figures` on the tt header, schematic) it returned 190.0 ps, an exact multiple of the 5 ps step, because a logic signal has no slope to interpolate on. The overlap sets the share of each reference cycle in which the pump's noise reaches vctrl, so the error went straight into the pump's jitter.

The overlap is now timed on the lower of the two analog waveforms, min(v(up), v(dn)), at half supply. The same run then gave 188.2 ps.
