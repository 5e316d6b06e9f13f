# Ring oscillator

The oscillator is a five-stage differential current-mode ring on SKY130 at 1.8 V. Each delay cell carries a series RF-CF network from each input to the output of the same polarity. The network adds a left-half-plane zero and raises the frequency at a given tail current ("A Low-Power Voltage-Controlled Oscillator Using a Bandwidth-Increase Technique", Section III). In a scratch deck at tt with 200 uA tails, the ring ran at 1029 MHz with the network and 941 MHz without it (schematic).

A quarter-scale replica cell and an amplifier set the gate voltage of the PMOS triode loads (vpl) so that the low output level equals vlow. The bias block sets every tail current to I = M(band) x (I0 + (vctrl - vmid) / Rdeg), where I0 is the reference current and M(band) = 1.10^band comes from thermometer-decoded mirror segments. The swing is the reference current through a res_high_po resistor, so the frequency at fixed codes follows 1 / (R C) to first order.

## Blocks

| File | Subcircuit | Ports |
|---|---|---|
| circuits/ring_cell.sp | ring_cell | inp inn outp outn vbn vpl vdd vss |
| circuits/ring_core.sp | ring_core | o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vlow vdd vss |
| circuits/ring_bias.sp | ring_bias | vctrl band0 band1 band2 en iref vbn vlow vmid vdd vss |

The input device whose gate is inp drains into outn, so outp follows inp. Stage k drives stage k+1, and stage 4 is crossed into stage 0. Every ring node carries a 25 fF wire-load estimate, vpl carries 10 fF, and vbn, vlow, vmid and iref carry 10 fF each.

| Signal | Nominal | Notes |
|---|---|---|
| iref | 20 uA sourced into ring_bias | sunk in an NMOS diode, W/L = 40 |
| I0 | 20 uA | one-to-one from iref |
| Rdeg | 62 kOhm, w = 0.69 um | I0 x Rdeg is about 1.24 V |
| vmid | 5/9 of vdd (1.0 V at 1.8 V) | res_high_po divider with 0.8 pF |
| vlow | vdd - 0.45 V at tt | iref through 21 kOhm |
| tail | 4 x the vbn diode | about 110 uA in band 0 at vmid |
| en | low turns the tails off | pulls vbn and iref to vss and vtop to vdd |

vmid is a divider of vdd because a ratio of like resistors stays centred in the control window at every corner. Note that this makes the tail current depend on vdd through vmid, which is part of the supply gain below.

## Running the bench

You run the oscillator bench at one corner with:

```
signoff sim signoff/ketzo.toml vco --corner tt --out build/dev/NAME -j 1
```

The bench (ketzo/benches/vco.py with the deck template benches/vco.sp) takes iref from bias_ref, loads the ring with ten cml2cmos converters, 30 fF on each phase and the divider and detector input stages on every tap. It runs every band at vctrl = 0.8 and 1.2 V and times phase 0 over 19 or more cycles after 3 ns of start-up. When a converter cannot follow the ring (far above 800 MHz at ss), the point is timed on the ring nodes instead and counted in converter_missed_points. The supply gain is taken at vdd +/- 50 mV and the drift 30 K toward the middle of the temperature range, both at the point nearest 800 MHz.

## Results

The figures below are from the schematic with estimated wire loads, one signoff sim run a corner. At ss, band 6 and band 7 at 1.2 V were timed on the ring nodes because the converter output stopped toggling above about 1.2 GHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_mhz (band 0, 0.8 V) | 490.8 | 508.0 | 505.0 |
| fmax_mhz (band 7, 1.2 V) | 1601.2 | 1345.2 | 1997.2 |
| overlap_min_pct | 68.1 | 58.8 | 75.3 |
| fine_ratio_min | 1.352 | 1.236 | 1.499 |
| kvdd_mhz_per_v | -146.8 | -46.3 | -426.4 |
| drift_ppm_per_k | 911 | 62 | 4374 |

| Band | tt 0.8 V | tt 1.2 V | ss 0.8 V | ss 1.2 V | ff 0.8 V | ff 1.2 V |
|---|---|---|---|---|---|---|
| 0 | 490.8 | 763.1 | 508.0 | 691.6 | 505.0 | 900.1 |
| 1 | 577.6 | 870.6 | 583.8 | 777.8 | 602.6 | 1038.3 |
| 2 | 668.2 | 981.5 | 661.2 | 865.8 | 706.4 | 1181.7 |
| 3 | 761.6 | 1096.1 | 740.6 | 955.8 | 817.3 | 1333.1 |
| 4 | 859.5 | 1214.9 | 822.7 | 1048.3 | 934.2 | 1490.0 |
| 5 | 962.5 | 1338.5 | 908.0 | 1144.1 | 1059.4 | 1653.1 |
| 6 | 1070.6 | 1467.2 | 996.6 | 1242.8 | 1191.7 | 1822.2 |
| 7 | 1183.9 | 1601.2 | 1088.7 | 1345.2 | 1332.4 | 1997.2 |

The replica servo was checked by an AC analysis of the closed servo (signal on vlow, response at the replica output) at the DC operating point, with ring_core, ring_bias and an ideal 20 uA reference in a scratch deck.

| Corner | Band 0, 0.8 V | Band 7, 1.2 V | Largest peaking |
|---|---|---|---|
| tt | 364 MHz | 246 MHz | 0.4 dB |
| ss | 335 MHz | 219 MHz | 1.1 dB |
| ff | 285 MHz | 209 MHz | 0.2 dB |

## Known limits

The drift at fixed codes is above the 0.06% per K budget of the plan at tt (0.091% per K) and far above it at ff (0.44% per K between -40 and -10 C), and the supply gain at ff is -426 MHz/V. Both are open. The fine ratio falls from band 0 to band 7 because the frequency is not proportional to the tail current (it extrapolates to zero at about 30 uA), so Kvco / f is about 40% higher in band 0 than in band 7. The bench took 7.8 minutes at tt, 6.0 at ss and 22.9 at ff on one core, so ff is over the 10 minute aim. Power, phase noise and stage mismatch were not measured here.
