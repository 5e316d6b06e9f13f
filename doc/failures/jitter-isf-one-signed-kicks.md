# ISF from kicks of one sign

With 30 kicks of +1 fC and a quadratic drift term in the fit, the jitter estimate at tt on the resized ring (`signoff sim build/dev/jitter/ketzo.toml jitter --corner tt --out build/dev/jitter/runs/tt3`, schematic) gave an ISF with rms 6.03e12 rad/C and dc 4.47e12 rad/C. Refitting the same edges with 0.5 to 2.5 cycles of settling moved every kick's shift by up to 0.8 ps together. The shifts of one-signed kicks add up to a staircase that the fit can partly trade for a small change of the period, and the filtered bias lines still moved the ring's phase by a few ps over the 126 ns run. Both errors land on the dc of Γ, which carries the ring's flicker noise.

The kicks now alternate in sign at 2 fC, so their shifts no longer add up, and the drift is fitted with Legendre polynomials up to the seventh order. On the next tt run (`signoff sim build/dev/jitter/ketzo.toml jitter --corner tt --out build/dev/jitter/runs/tt4`, schematic, refitted from its saved edges) the fit residual fell from 26% to 2.7% of the rms between a third-order and a seventh-order drift, and rms (3.60e12 rad/C) and dc (7.6e11 to 7.8e11 rad/C) moved by under 1% for any order from 5 to 20 and for 1.5 or 2 cycles of settling. A shift common to both signs is fitted apart and came to 0.01 ps a kick, so the response is linear.
