# Loop bench timed the held ring during its start-up

The loop bench on the held start made two transistor runs at ss and at ff (`signoff sim signoff/ketzo.toml loop --corner C -j 1 --out build/dev/loop/C` on 6795b0e, schematic, KETZO_WORKERS=2). Each transistor run costs 5 to 7 minutes of ngspice CPU, and the ff bench took 29.3 minutes of wall time, which the CI run can't afford after the benches that start before it.

At ff the first-edge run timed the ring at -7 ppm from 800 MHz, but the transistor run found fb +274 ppm fast over its first three cycles, so C1 and C2 were preset again. The second first-edge run then read -268 ppm, the third -18 ppm, and the second transistor run again found +255 ppm. At ss the first-edge runs read +1379 and +73 ppm and the transistor run +740 ppm.

The cause is the first-edge run's timing window. The ring starts from its held state at full swing, but its bias lines, which carry only first guesses, and the replica servo take about 10 ns to settle. In the ff first-edge run the ring ran 1220 ppm slow over its first 10 ns and then 190 to 330 ppm fast, read from ph0 in blocks of eight cycles. The run timed ph0 from 5 ns on, so the slow start pulled the mean to -7 ppm. The transistor run, whose first fb edge comes at 19 ns, saw the settled ring.

The first attempt timed ph0 from 15 ns on, 20 cycles before the run's 40 ns stop. Runs at tt and ff with it (same command, schematic) read the ring at +36 and +44 ppm before the transistor run, which then found +204 and +46 ppm. ff made one transistor run (21.7 minutes of wall time), and tt still made two.

What was left at tt is the placement of the first ref edge. The first error was 2.3 ps where the settled error was 8.3 ps, and in the ss and ff runs 6 and 9.5 ps short too, so the pump corrected the start and the offset grew. The bench places ref by the reference driver's delay measured in the settling run, 41 ps there, but 45.8 ps in the transistor deck. In ketzo_pll ref also clocks the duty detector's comparator, which the settling deck left out. benches/settle.sp now carries that comparator on ref, with its averages held near mid-supply, and a 30 ns copy of the tt settling deck then measured 45.7 ps. The remaining 1.7 ps at tt is numerical: the first-edge run found fb 1.7 ps later than the transistor run, and 0.4 ps later when given the transistor run's ref breakpoints on an unconnected source.

With the comparator on ref the tt run placed the first error at 4 ps against a settled 5.5 ps, and still found +219 ppm. Read in blocks of eight cycles, the ring at tt ran 1318 ppm slow over 0 to 10 ns, 408 ppm slow over 10 to 20 ns, and then 235 to 296 ppm fast up to 60 ns, with vctrl within 0.1 mV of its preset. At tt the held ring takes about 25 ns to settle, so the 15 to 40 ns window still read it slow.

The first-edge run now lasts 60 ns and times ph0 from 30 ns on, 24 settled cycles (`FIRST_EDGE_STOP` and `RING_SETTLE` in ketzo/benches/model.py). Each first-edge run costs about half as much again, about a minute of CPU, against 5 to 7 minutes for a transistor run. tests/test_loop_preset.py gives it a ring 1200 ppm slow for 10 ns and then 300 ppm fast, which the 5 ns window read as +78 ppm.

With both changes (`signoff sim signoff/ketzo.toml loop --corner C -j 1 --out build/dev/loop/C`, schematic and model) each corner made one transistor run:

| Figure | tt | ss |
|---|---|---|
| First-edge run before the transistor run (ppm) | +29 | +97 |
| First three errors against the settled error (ps) | 5, 4, 2 against 5.45 | -1, 2, -4 against -0.59 |
| transistor_offset_ppm | +65 | +69 |
| step_error_pct | 6.27 | 8.79 |
| power_mw | 13.20 | 13.38 |
| ngspice CPU (s) | 1354.8 | 1272.4 |
| Wall time (min) | 18.4 | 17.3 |

ff was not run again after the window went to 30 ns; with the 15 ns window it had already made one transistor run.
