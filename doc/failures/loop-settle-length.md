# Settling run too short at ss

With 135 reference cycles the settling run at ss (run twinreal_ss1 repeated with `minbreak`, schematic) ended on a smooth tail. Its error fell from 51.9 ps at cycle 47 to 0.2 ps at cycle 135, so the last 50 errors spanned 11.3 ps, against the 5 ps of the lock judgement. At tt the same run spans 1.6 ps.

At ss R1 C1 is 676 ns against 509 ns at tt, and the fitted gain of the lock band is 346 MHz/V against 558 MHz/V, so the slow mode takes longer to die away. The settling run now lasts 185 cycles at every corner.
