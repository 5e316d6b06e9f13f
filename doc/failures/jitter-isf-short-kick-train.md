# ISF from a short kick train

To cut the kicked ring's CPU time, shorter kick trains were run at tt on the schematic, with the loop that the model bench fitted in the CI run of e57a8a4 (band 4, vctrl 0.9433 V), each deck alone through `ketzo.jitter.ring_kicks`. The 30 kicks every three cycles after ten cycles of start-up gave Γ rms 4.28e12 rad/C and the ring 5.68 ps, at 632 s of ngspice CPU.

| Start (cycles) | Kicks | Cycles a kick | ISF CPU (s) | Ring jitter against 5.68 ps |
|---|---|---|---|---|
| 4 (RF-CF nodes held too) | 16 | 1.5 | 157 | -2.7% to +21% |
| 6 | 20 | 1.5 | 244 | +0.3% to +89% |
| 6 | 16 | 2 | 253 | -0.5% to +11% |
| 8 | 16 | 2 | 253 | -0.3% to +12.8% |
| 10 | 20 | 2 | 355 | -0.8% to +1.1% |

The ranges cover 0.75 to 1.25 cycles of settling and four or five harmonics, each fitted from 2.5 cycles before the first kick. Kicks 1.5 cycles apart leave under half a cycle of settled edges between kicks, and the fit fails. With 16 kicks the ring's figure moved by up to 13% with the settling and the harmonics, because the replica servo still rings from the held start: the fit's edge residual was about 1 ps at 5 ns, 0.4 ps at 10 ns and fell to 40 fs only after 25 ns, and the period of the first cycles moved by up to 4 ps. The first kicks fall into that ringing. Holding each cell's RF-CF node at the middle of the swing did not remove it (same period ringing) and raised the ISF fit residual from 16% to 65%, so it was dropped.

The estimate now uses 20 kicks two cycles apart after ten cycles, with one cycle of settling, five harmonics, and edges from 2.5 cycles before the first kick. The circuit was not changed.
