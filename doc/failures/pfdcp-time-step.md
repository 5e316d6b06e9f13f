# pfdcp bench time step

With a 20 ps step, the pfdcp bench at ff (`signoff sim signoff/ketzo.toml pfdcp --corner ff --samples 0`, schematic) gave a static error of 2.6 ps at vctrl = 1.0 V, and 13.7 ps with a 10 ps step. A 5 ps step gave 14.2 ps. The figure rests on net charges below 1 fC out of about 6 fC a pulse, so the integration needs fine steps around the edges. The bench now uses a 10 ps step, which takes about 26 s for the three vctrl levels on one core.
