# Divider operating point with its TSPC outputs floating

The divider bench at ff (`signoff sim signoff/ketzo.toml divider --corner ff -j 1`, schematic) had two operating points that fell back to the transient one and four that needed gmin stepping, out of six decks. Each deck starts with the clock and en low. Every TSPC output x then sits between two devices that are off (the output stack's clock device and the p-device on b), so it is set only by leakage, and the operating point without a held start put x1, x2 and xfb near 1.12 V with q1 low, a state that no clocked divider passes through.

The decks now hold the state that the reset gives with the clock low (`.ic` without `uic`): the counter at 000, d1 and q1 high, every x at the inverse of its output, jck, mode and fb low. With those nodes held, a deck at ff still needed dynamic gmin stepping. Holding the divider's internal clock ck low as well let plain Newton converge in a copy of the N = 12, 800 MHz deck, which a greedy search over every node of the converged state found to be the one node missing. ck is now held too.
