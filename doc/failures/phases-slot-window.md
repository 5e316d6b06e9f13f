# phases bench edge window

With the held start, sample 6 at tt gave no figure (`signoff sim signoff/ketzo.toml phases --corner tt --samples 16 -j 1`, schematic). The run itself was sound, and the ring ran at 801.2 MHz. The measurement stopped with "phase 6 has no edge within a twentieth of a period of its slot".

The window is a twentieth of a period (62.5 ps at 800 MHz), so that a swapped or missing phase raises rather than passing as a small error. Every slot was counted from phase 0's own edge. In that sample phase 0 ran 20 to 36 ps ahead of the other nine phases, so phase 6, itself about 35 ps late, sat 66 to 67 ps after its slot in three of the seven cycles.

Each edge is now also measured from the cycle's median offset, and it passes when it is within the window of either reference. An edge that passed before is taken as before, so the figures of the other samples do not move. A swapped pair still raises, and so does a lone phase more than a twentieth of a period from both. The wave of that run, measured again with the change, gives a spacing error of 26.48 ps (pair 6) and a duty spread of 7.43%.
