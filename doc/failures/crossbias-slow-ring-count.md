# Longer run of a slow ring met its count

The first scratch run of the crossbias bench (`signoff sim signoff/ketzo.toml crossbias --corner tt`, schematic) stopped at ff_hot_low. Band 7 at 0.8 V ran at about 290 MHz, made two rising edges after start-up in a record sized for 720 MHz, and was run again for a frequency guess of 60 MHz, which the bench then took from the record length alone. That run was stepped at the guess (285 ps) and bounded by the count of time points that this step gives, 1804. The ring swings rail to rail there (3.2 V across the pair), its edges need far finer steps than 285 ps, and the run met its count at 89 ns of its 114 ns.

The longer run now takes its guess from the two edges it has (0.9 times 290 MHz), and every run of a band is bounded by the count that its stop time would take at the step of the band's own guess, so the coarse step no longer sets the bound. Both slow points of a band are run again in one process. The same points then gave 295.5 and 298.0 MHz, and the ss_passives_low points with one edge (about 100 MHz) finished as well.
