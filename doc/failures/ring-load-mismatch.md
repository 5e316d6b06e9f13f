# Short load devices dominate the stage delay spread

With the triode loads at W = 15 um and L = 0.15 um (2.25 um2) the ring's stage delay spread was 2.06 ps sigma over 8 mismatch samples at tt, against 1.56 ps with loads of W = 30 um and L = 0.3 um and the same input pair. Both were measured on a scratch ring deck with 10 fF on each node in place of the converters (`signoff sim` with `--samples 8`, tt, schematic).

A load's resistance sets its node's time constant, so its threshold mismatch (about 3.9 mV sigma at 2.25 um2) turns straight into delay. The loads now have L = 0.2 um and W = 20 um (4 um2), which is as much gate as the ring's current budget allows at 800 MHz.
