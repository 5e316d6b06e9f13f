# cml2cmos trim step behind the ring

Measured behind the ring, the first trim reached only 4.7 % each way at tt (`signoff sim build/dev/conv/ketzo.toml cml2cmos --corner tt`, schematic, one sink a bit scaled by width from a 0.42 um unit). With the unit widened to 0.48 um the mean step at ss was 0.91 %, but the step from code 7 to code 8 was 1.42 %, so the binary weights were not binary. The reach at ff was 4.95 % down against the 5 % required.

Each bit is now built from repeated unit cells (1, 2, 4 and 8 copies, and three for the fixed centring current), so every bit carries the same current per unit. The 7 to 8 step at ss fell to 0.91 % and matched the mean. The repeated units carry more current in all than the scaled sinks did, and the mean step at ff rose to 0.96 %, so the unit was narrowed to 0.44 um and then to 0.42 um. The mean step at ff is still 0.913 %, just over the 0.9 % limit. The figures of the present design at each corner are in doc/converter.md.
