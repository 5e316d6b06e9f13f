# The reference amplifier had no headroom, and the oscillator decks at ff needed source stepping

Once the amplifier that forces vref across rset went in, the operating points of the oscillator decks at ff (ff devices, 1.89 V, -40 C) failed dynamic and true gmin stepping and fell to source stepping. The vco bench at ff took about 57 minutes of ngspice CPU and the model bench at ff about 63, against 13 and 16 before, past the CI budget. The amplifier's PMOS mirror loads (w = 4 um, l = 2 um) have |Vth| near 1.13 V at -40 C and ran at Vsg of about 1.5 V, so ampd sat at 0.24 V at ss and -40 C and 0.32 V at ff and -40 C. That left the NMOS pair (w = 8 um, l = 2 um) 0.15 to 0.26 V across it and the tail (w = 13.8 um, l = 4 um) in triode at every corner, with amps at 0.09 to 0.21 V against a vdsat of 0.19 to 0.35 V. The loop's gain then rested on a pair at the edge of saturation, and vrset sat 4.0 to 6.6 mV above vref.

A copy of a vco bench deck (band 3 at vctrl = 1.0 V at ff, the ring held as the bench holds it) took 240 s of ngspice CPU with source stepping. With both loads at w = 16 um, l = 2 um and nothing else changed, it converged by dynamic gmin stepping in 34 s, with ampd at 0.54 V and vrset 0.9 mV off vref. Both runs used the benches' ngspice settings (`.spiceinit` with num_threads=1, ngbehavior=hsa, ng_nomodcheck, numdgt=10, and OMP_NUM_THREADS=1).

The 16/2 loads alone saturated the pair but not the tail, whose vds stayed 34 to 145 mV under its vdsat (operating points of bias_ref alone at tt, ss and ff at -40 and 125 C, and at ff, 1.89 V, -40 C with high passives). amps is vref less the pair's Vgs, so the tail needs a pair near weak inversion and a tail of low current density. The amplifier is now:

| Device | Before | Now | Why |
|---|---|---|---|
| Loads xamploadd, xamploado | 4 / 2 | 8 / 1 | W/L 8 lifts ampd to 0.42 V at ss and -40 C. L = 1 has a quarter of the gate area of 16/2 on ampd, whose mirror pole cost 5 to 7 degrees of phase margin at 16/2 |
| Pair xampinr, xampinv | 8 / 2 | 32 / 2 | near weak inversion, so amps sits at 0.15 to 0.31 V |
| Tail diode xtaildiode | 4.6 / 4 | 18.4 / 2 | W/L 9.2 at about 13 uA, so the tail's vdsat is 0.08 to 0.15 V |
| Tail xamptail | 13.8 / 4 (3:1) | 36.8 / 2 (2:1) | 21 to 32 uA (26 uA at tt), saturated with 69 mV or more over its vdsat |
| Miller capacitor xcmiller | 28 x 28 um (1.6 pF) | 40 x 40 um (3.3 pF) | the wider pair raised the unity gain; 5 kOhm xrmiller unchanged |

Sizes are W / L in um. Operating points of bias_ref alone (scratch, schematic):

| Corner | ampd before / now (V) | amps before / now (V) | tail vds - vdsat before / now (mV) | vrset - vref before / now (mV) |
|---|---|---|---|---|
| tt, 1.8 V, -40 C | 0.277 / 0.501 | 0.121 / 0.191 | -84 / +106 | 5.2 / 0.4 |
| tt, 1.8 V, 125 C | 0.437 / 0.710 | 0.184 / 0.274 | -136 / +134 | 5.5 / 0.7 |
| ss, 1.71 V, -40 C, high passives | 0.236 / 0.416 | 0.089 / 0.149 | -101 / +69 | 4.0 / 0.4 |
| ss, 1.71 V, 125 C, high passives | 0.393 / 0.630 | 0.152 / 0.234 | -145 / +103 | 4.6 / 0.7 |
| ff, 1.89 V, -40 C, low passives | 0.319 / 0.582 | 0.154 / 0.233 | -70 / +140 | 6.4 / 0.4 |
| ff, 1.89 V, 125 C, low passives | 0.478 / 0.786 | 0.215 / 0.313 | -132 / +162 | 6.6 / 0.7 |
| ff, 1.89 V, -40 C, high passives | 0.358 / 0.609 | 0.166 / 0.244 | -34 / +161 | 4.1 / 0.3 |

The pair keeps 0.2 V or more over its vdsat and the loads 0.76 V or more, at every one of these corners.

Scratch AC runs of bias_ref alone with the loop broken at the amplifier's vrset input (1 GH to vrset for the bias, 1 F from an AC source) gave these phase margins, in degrees, with the unity gain in MHz:

| Corner | Before (1.6 pF) | 16/2 loads only (1.6 pF) | New sizes, 1.6 pF | New sizes, 3.3 pF |
|---|---|---|---|---|
| tt, -40 C | 81.9 (14.4) | 75.8 (17.0) | 66.3 (19.8) | 88.4 (13.6) |
| tt, 125 C | 75.9 (9.4) | 71.4 (10.3) | 59.3 (13.4) | 80.3 (8.2) |
| ss, -40 C | 84.9 (10.9) | 80.1 (12.6) | 70.5 (15.8) | 92.1 (10.5) |
| ss, 125 C | 78.1 (7.4) | 74.3 (8.0) | 62.8 (10.7) | 82.8 (6.4) |
| ff, -40 C | 78.5 (17.9) | 70.9 (21.8) | 61.5 (24.7) | 83.9 (17.3) |
| ff, 125 C | 73.6 (11.6) | 68.1 (13.0) | 55.2 (16.9) | 76.8 (10.6) |
| ff, 1.89 V, -40 C, high passives | 86.1 (17.1) | 81.0 (18.6) | 73.3 (18.8) | 94.9 (13.8) |

The loop's gain at low frequency is 61 to 65 dB, and the gain margin 14 to 18 dB. A power-on transient of bias_ref alone (vdd ramped in 100 ns, en at 210 ns) brings vg within 1 mV of its final value 0.37 us after en at ss and -40 C with high passives and 0.35 us at ff, -40 C with high passives, against 0.32 and 0.22 us before. vg dips 36 to 48 mV below its final value once while vrset slews the larger capacitor (28 to 45 mV before), then settles without another turn, at those two corners, at ff, -40 C with low passives and at tt.

Copies of the vco deck with the new bias_ref, band 3 at vctrl = 0.8, 1.0 and 1.2 V at ff, all converged by dynamic gmin stepping, in 54 to 72 s of ngspice CPU for the whole run.

The benches at ff and ss (`signoff sim signoff/ketzo.toml BENCH --corner CORNER -j 1`, KETZO_WORKERS=2, schematic) against the same runs of dc82797:

| Bench | Rows, dc82797 | Rows, now | op_stepped | ngspice_cpu_s |
|---|---|---|---|---|
| bias, ff | bias_settle 0.3503 us, band_step_settle 32.31 ns, op_fallbacks 0 | 0.3596 us, 32.33 ns, 0 | 18 and 18 | 42.0 and 24.6 |
| startup, ff | startup_settle 0.7245 us, fb_first_periods 0, op_fallbacks 0 | 0.7244 us, 0, 0 | 1 and 1 | 117.9 and 136.0 |
| startup, ss | startup_settle 1.334 us, fb_first_periods 0, op_fallbacks 0 | 1.334 us, 0, 0 | 1 and 2 | 86.1 and 82.9 |
| vco, ff | coverage_low 525.65 MHz, coverage_high 1311.79, overlap 59.59 %, servo_lag 94.9 MHz | 523.33 MHz, 1308.61, 59.74 %, 94.5 MHz | 29 and 29 | 3440.9 and 2177.3 |

The output currents at ff fell by 0.4% (the bias bench's tail current, 482.8 to 480.8 uA), because vrset no longer sits 6.4 mV above vref, and the ring's frequencies at ff follow. rfcf_gain misses (0.41 and 0.40 %) on both.

In the vco bench at ff, band 2, band 3, band 3_mid, band 6, band 7 and lock had needed source stepping on dc82797, and every band and lock deck now converges by dynamic gmin stepping, but the vddlow and vddhigh decks (1.84 and 1.94 V), which converged by gmin stepping on dc82797, now fall to source stepping (268 and 296 s). Copies of those two decks (the ring held as the bench holds it, stopped after 20 time points) converged by dynamic gmin stepping with 16/2 loads and the old pair, tail and capacitor, and with 16/2 loads, a 16/2 pair and the new tail, but failed it at 1.84 V with the 32/2 pair and 16/2 loads and with a 16/2 pair and 8/1 loads. The 1.84 V deck passes or fails on small changes, so the bench's time is not yet back to the 13 minutes it took before this reference, and the band decks' dynamic gmin stepping (107 to 291 s a deck) is most of what remains.

The remaining stepping came from two nodes with no guess, the amplifier's source node and the swing divider's foot, and guesses on both let the band decks at ff converge by plain Newton (doc/failures/oscillator-ff-cold-newton.md).
