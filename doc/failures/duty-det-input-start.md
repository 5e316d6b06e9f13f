# Duty detector decks step at ff

With the averages, the comparator and the output latch held, every one of the eight decks of the duty_det bench at ff (`signoff sim signoff/ketzo.toml duty_det --corner ff -j 1`, schematic) still needed dynamic gmin stepping for its operating point, while tt and ss converged without it. A greedy search over the nodes of the converged start state of the first deck found that ph and ref, both low at the start, were the only nodes missing. With those two held as well, plain Newton converged on copies of five of the eight decks at each of tt, ss and ff, so both are now held.
