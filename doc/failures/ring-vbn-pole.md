# Long ring tails slow the control path

A resize that gave each ring tail W = 60 um at L = 2 um (120 um2, for current matching) made the oscillator answer a 20 mV vctrl step with a time constant well over 10 ns. The frequency at band 0 was still moving 18 ns after the step, far below the 60 MHz that the servo lag needs. It was seen in a scratch run of the vco deck at tt (`vco.servo` on band 0, schematic), with vbn and vpl probed.

The five tail gates put about 5 pF on vbn, and the vbn diode carries only about 37 uA in band 3, so the node's own pole fell near 10 MHz. The replica servo followed vbn, so vpl was slow too.

The tail went back to L = 0.5 um, at W = 15 um, with the vbn diode at W = 1 um and the same L. The gate load on vbn is now about a quarter of what it was. The tail's own mismatch rises, which is part of the stage delay spread given in doc/ring_oscillator.md.
