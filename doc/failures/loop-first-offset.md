# First transistor run off frequency

In the CI run of 5f5ae03 the loop bench's first transistor run found fb +501 ppm fast at tt and +655 ppm at ss, over the 0.02% that the run allows. Each corner then ran a second first-edge run and a second transistor run, about 4 minutes of CPU time, and the loop benches ended the CI run.

The settling run's oscillator is fitted to the oscillator deck, and the loop deck's ring runs about 0.05% faster at the same vctrl. The time step alone moves the ring by that order. Band 3 at 1.0 V and tt ran at 805.65 MHz with the oscillator deck's 23.8 ps ceiling, 805.55 MHz with 25 ps and 806.41 MHz with 12 ps (hand runs of the CI run's band3_1000mv.sp deck, schematic). The difference between the two decks was not traced further.

The 40 ns first-edge run now holds vctrl at its preset and times the ring on ph0. When the ring misses 800 MHz by more than 0.01%, C1 and C2 are moved before any transistor run. At tt (`signoff sim signoff/ketzo.toml loop --corner tt -j 1 --out build/dev/loop_tt`, schematic) the first 40 ns run found +579 ppm, the second +7 ppm, and the one transistor run measured -39 ppm, with lock_held 1 and step_error_pct 7.08%. That run took 18.1 minutes of ngspice CPU time.

At ss (`signoff sim signoff/ketzo.toml loop --corner ss -j 1 --out build/dev/loop_ss`, schematic) the 40 ns runs found +737 ppm and then -43 ppm, but the transistor run measured -231 ppm, so C1 and C2 were moved again. The next 40 ns run found +188 ppm and its transistor run +37 ppm. The first three errors of the two transistor runs were -7, 3, 2 ps and -7, -4, -9 ps. A few picoseconds on one of three errors moves the fitted offset by about 150 ppm, so the 40 ns run can save a transistor run but cannot always do so. The ss bench made two transistor runs, as in the CI run, and took 22.5 minutes of ngspice CPU time.
