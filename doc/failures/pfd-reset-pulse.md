# PFD reset pulse width over corners

With a NAND and three inverters of L = 0.3 um in the reset path, a hand-written deck (kit tt section, PFD, pump and filter) gave a reset pulse of 382 ps at tt, above the 150 to 300 ps range. With a single inverter after the NAND, the pfdcp bench (`signoff sim signoff/ketzo.toml pfdcp --corner ff --samples 0`, schematic) gave 145 ps at ff, below it. The pulse moves by a factor of about 1.65 from ff to ss, so the range leaves little room on either side.

The NAND pull-down is now narrower (W = 0.5 um), which slows the assertion of reset alone. The pfdcp bench (schematic, no mismatch, 10 ps step) then gives 204 ps at tt, 274 ps at ss and 160 ps at ff.
