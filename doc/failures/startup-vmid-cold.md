# vmid starts late at ss and -40 C

The startup bench found vmid within 1% of its final value only 2.62 us after en from power-on, and 2.62 us after lf_preset rose with vctrl at 0 V, at ss devices, 1.71 V and -40 C (`signoff sim sweeps/crossings.toml startup --corner ss_cold -j 1`, schematic). startup_settle allows 2 us. Every other line started within 1.73 us there, and tt, ss and ff met the row (1.11, 1.44 and 0.82 us, vmid again the slowest).

vmid holds the pump's preset, which charges the loop filter's 30 pF through R1 from 0 V, so vmid dips and recovers at the rate its source can drive that load. A scratch deck of the bias blocks from power-on showed where the dip sits at ss and -40 C. vmidraw, the divider's own node, was within 25 mV of its final value 0.1 us after en, while vmid, behind the bypass of the vmid filter, sat 110 mV low. Both bypass devices are near their threshold at mid-rail at 1.71 V and -40 C, and the NMOS carried about 0.2 V of body effect on top, so the bypass, not the divider, carried the preset's current badly.

The bypass NMOS now has its body on vmidraw, like its PMOS, which takes the body effect away at the same width (W = 24). It needs an isolated p-well in a deep n-well when the block is drawn. The bias decks of the startup bench, run as scratch decks at ss and -40 C with the new bias_ref, gave vmid within 1% after 1.47 us, against 2.62 us with the body on vss. Widening the bypass instead gave 1.70 us at W = 96 with the body on vss, and 1.30 and 1.21 us at W = 48 and 96 with the body on vmidraw, each with two to four times the charge that the switch puts on vmid when fast falls. With vmid held, vctrl's charge through R1 sets vbn's start there (1.91 us in the same decks), so a faster vmid buys nothing more.
