# Replica servo peaking in the bottom band

The replica servo that drives vpl peaked by 6.4 dB at tt and 9.6 dB at ss (125 C) in band 0 at vctrl = 0.8 V. It was seen in an AC analysis of the closed servo, with a small signal on vlow and the response at the replica output, on ring_core and ring_bias at their DC operating point with 20 uA of iref (schematic).

At low tail current the replica output pole (load resistance times node capacitance) falls toward the amplifier's output pole at vpl, since both scale with the band current, and the phase margin drops to about 20 degrees.

A 7 x 7 um MIM capacitor (about 100 fF) on vpl makes that node the dominant pole. With the final band currents the peaking is at most 1.1 dB (ss, band 0) and the closed-loop bandwidth is 209 MHz or more in bands 0 and 7 at every corner.

The resized ring no longer carries this capacitor. Its loads put about 0.35 pF of gate on vpl, which makes vpl the dominant pole by itself, and the capacitor only slowed the oscillator's response to vctrl (doc/ring_oscillator.md).

The split-tail ring carries about 1 pF on vpl again, because with a full-scale replica and no capacitor the servo rang near 500 MHz (doc/failures/ring-servo-ringing.md).
