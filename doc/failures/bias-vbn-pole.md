# vbn too slow and too noisy with one diode

With one vbn diode (w = 4, l = 2) feeding ring tails of w = 60, l = 2, the tail current followed vctrl with a pole at 7.75 MHz at tt, and the vbn diode alone gave 1.3e-7 of relative tail noise per rtHz at 1 MHz (`signoff sim build/dev/bias/ketzo.toml bias --corner tt`, figures bias_pole_mhz and vctrl_noise_vbn_nv_1m, schematic). The loop crosses over at 2 MHz, so a pole that low costs about 15 degrees of phase margin.

The diode carried only the 37 uA of one tail's share in band 3, so its transconductance was small against the gate capacitance of five tails, and its relative noise was large.

Seven exact copies of the vbn diode now share eight times the mirror current. The pole moved to 84 MHz at tt, 77 MHz at ss and 89 MHz at ff, and the path noise at 1 MHz fell from 1.84e-7 to 1.22e-7 at tt (same command). The ring tails have since moved to l = 0.5, and the copies follow the diode's size. Every copy must keep the size of xvbndiode, or the tail current moves by the ratio.
