# A count bound that stopped the startup bench

The first form of the count bound in `ketzo.spice.run` put `stop after N` before every transient and failed any run whose log said "simulation interrupted". A run of the startup bench at tt (`signoff sim signoff/ketzo.toml startup --corner tt`, schematic) then failed at its ring deck with "the transient met its count of 1944 time points", although the deck had run as designed.

The ring deck of the startup bench stops on purpose: it sets its own `stop after` and `stop when` on each fb edge and resumes, so ngspice prints the interruption on every edge, and the bench checks the count it reached itself (`reached` in ketzo/benches/startup.py).

A deck that sets its own `stop after` is now left as it is, and its interruptions are left to its bench. tests/test_spice_count.py runs a deck that stops at 20 ns and resumes and sees it end, and gives a deck without its own bound too few points and sees it fail. The same run of the startup bench then gave the figures of the earlier runs (vmid within 1% after 1.113 us).
