# Bias reference and ring bias

Two blocks bias the oscillator. bias_ref (circuits/bias_ref.sp) is a constant-gm reference that sources iref_ring into ring_bias and iref_cp into the charge pump. ring_bias (circuits/ring_bias.sp) turns vctrl into the ring's tail current, selects the band and makes vmid and vlow. Every tail current is

I = M(band) x (I0 + (vctrl - vmid) / Rdeg)

so Kvco / f is 1 / (I0 Rdeg). I0 is a copy of iref_ring, so the loop gain depends only on the ratio of the pump current to I0 and of R1 to Rdeg, which come from one reference and one resistor width.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| bias_ref | en | input | high to run, low holds every output off |
| bias_ref | fast | input | high closes the bypass across the output gate filter |
| bias_ref | iref_ring | output | 100 uA sourced into ring_bias |
| bias_ref | iref_cp | output | 20 uA sourced into the charge pump |
| ring_bias | vctrl | input | control voltage, 0.8 to 1.2 V |
| ring_bias | band0 to band2 | input | band code, thermometer-decoded inside |
| ring_bias | en | input | low pulls vbn and iref to vss |
| ring_bias | iref | input | reference current from bias_ref |
| ring_bias | vbn | output | gate line of the ring tails |
| ring_bias | vlow | output | vdd less one swing, for the replica servo |
| ring_bias | vmid | output | centre of the control window and the pump's preset level |
| both | vdd, vss | supply | 1.8 V and ground |

## bias_ref

The core is a beta multiplier at 50 uA a branch, with a 4:1 NMOS pair over about 2 kOhm of res_high_po. The wide NMOS and the PMOS that feeds the diode-connected NMOS carry cascodes, so the branch current moves by 1.8%/V of supply at tt, 2.5%/V at ss and 1.7%/V at ff (a scratch operating-point deck of bias_ref alone at vdd +/- 50 mV, outside the benches, schematic). A start-up kick pulls the PMOS gate line down after en rises and lets go once the core carries most of its current.

The output mirrors take their gate from the core through an RC filter. A switch across the resistor is closed while fast is high, so the filter does not slow the start-up.

| Item | Value |
|---|---|
| Filter resistor | 2 x res_high_po, w = 0.35 um, l = 1000 um, about 2 MOhm |
| Filter capacitor | 4 x cap_mim_m3_1, 38 x 38 um, about 12 pF, to vdd |
| Filter pole | 6.8 kHz at tt, 5.2 kHz at ss, 9.0 kHz at ff (scratch AC analysis of the filter alone, schematic) |
| Area | about 5,800 um2 of MIM and 700 um2 of resistor body |
| Bypass | NMOS and PMOS, w = 2 um, l = 0.15 um, gates on fast and its inverse |
| Outputs | PMOS, l = 2 um, each with a cascode biased about 1.4 V below vdd |

The capacitor is tied to vdd so that supply ripple reaches the output gates and sources alike. It is MIM because a MOS gate capacitor draws enough gate current at 125 C to move the filtered line after the bypass opens (doc/failures/bias-filter-leakage.md).

## ring_bias

| Part | Devices | Current at tt, band 3, vmid |
|---|---|---|
| Reference diode | NMOS w = 160 um, l = 2 um | 98 uA |
| V-to-I pair | NMOS w = 300 um, l = 0.5 um, near weak inversion | 188 uA each side |
| I0 sinks | 4 x NMOS w = 80 um, l = 2 um on each side | 188 uA each side |
| Rdeg | res_high_po w = 0.69 um, l = 13.4 um, about 6.7 kOhm | |
| Mirror diode | PMOS w = 400 um, l = 0.5 um | 187 uA |
| Band mirror | PMOS base w = 490 um and seven segments, l = 0.5 um, one shared PMOS cascode | 282 uA |
| vbn diodes | xvbndiode and seven exact copies | 35 uA each |
| Swing | half of iref through 9.6 kOhm, NMOS sink with cascode, 0.45 V at tt | 47 uA |
| vmid | half of iref through 3.8 kOhm and an NMOS diode (w = 10 um, l = 2 um), 0.8 pF MIM | 47 uA |

I0 x Rdeg is about 1.26 V, the first cut's product, so the loop gain (Icp / I0)(R1 / Rdeg) is unchanged. Rdeg has the width of the loop filter's R1 (0.69 um). The measured tail gain is 0.65 per V at tt, 0.51 at ss and 0.80 at ff, below 1 / (I0 Rdeg) because the V-to-I pair's 2 / gm adds to Rdeg and the mirror compresses slightly.

The band mirror feeds eight vbn diodes, of which xvbndiode is sized with the ring and the other seven are exact copies. With one diode, and the ring's tails then at l = 2 um, vbn's pole sat near 8 MHz and the diode's noise set the tail's (doc/failures/bias-vbn-pole.md). If you resize xvbndiode, resize every copy with it.

Frequency grows more slowly than the tail current, so the band currents step by 1.105 to 1.163 rather than by 1.10. The segments were fitted to the vco bench's tuning curves at tt, as the geometric mean of the 0.8 V and 1.2 V curves against ln M, for frequency steps of 1.10. The fit used an earlier ring, and with the present one the steps at vmid are 1.103 to 1.108 at tt. A change in the ring's sizes calls for the same fit again.

vmid is one NMOS gate voltage plus a copy of the reference current through a resistor, so it does not follow vdd. It follows temperature by about +1.2 mV/K with tt models (0.94 V at -40 C and 1.13 V at 125 C, the bench's operating-point deck run alone at those temperatures, schematic). That lowers the tail current's temperature coefficient at fixed vctrl = 1.0 V to +0.29%/K (492 uA at -40 C, 787 uA at 125 C), against +0.35%/K for iref, but it also moves the centre of the control window.

## Start-up

You raise en with fast high, wait for the bias, then drop fast. The filter then holds the output gates, and the lines move only by the charge that the bypass switches inject and by gate current through the filter resistor.

## Running the bench

You run the bias bench at one corner with:

```
signoff sim signoff/ketzo.toml bias --corner tt
```

The bench (ketzo/benches/bias.py with benches/bias_noise.sp, benches/bias_op.sp and benches/bias_settle.sp) drives bias_ref and ring_bias at band 3. Five ring cells held in one state load vbn like the running ring and do not oscillate, so the operating point holds for .noise and for a 120 us transient. The tail current of one of them is the probed output.

| Figure | Meaning |
|---|---|
| tail_noise_rel_100k, _1m, _10m | noise of the probed tail current over its value, per rtHz, at vctrl = 1.0 V |
| path_noise_rel_100k, _1m, _10m | the same, from the bias blocks and the vbn diodes alone |
| vctrl_noise_GROUP_nv_F | each source group referred to vctrl, in nV/rtHz |
| bias_pole_mhz | -3 dB frequency of the tail current's response to vctrl |
| bias_settle_fast_us | en rising to vbn within 1% of its final value, fast high |
| bias_settle_slow_us | fast falling to vbn within 0.1% of its final value |
| tail_gain_per_v | relative tail current change per volt of vctrl at vmid |
| tail_window_ratio | tail current at 1.2 V over that at 0.8 V |
| bias_supply_pct_per_v | tail current change per volt with the bias blocks' supply moved alone |
| tail_supply_pct_per_v | the same with the ring cells' supply moved too |
| bias_power_mw | supply power of bias_ref and ring_bias, including the 20 uA sent to the pump |

The source groups are rdeg, vtoi (the V-to-I pair, the I0 sinks and the reference diode), mirror (the PMOS diode, the band mirror and its cascode), vbn (the vbn diodes), reference (all of bias_ref), vmid, swing and control (decode and enable devices).

## Results

The figures below are from the schematic, one run of `signoff sim build/dev/bias/ketzo.toml bias --corner C` for each corner (C is tt, ss or ff), with build/dev/bias/ketzo.toml a copy of signoff/ketzo.toml that adds the bias bench. The first-cut column is the same bench on the first-cut bias_ref and ring_bias, with the present ring and its vbn diode, at tt. The bench takes 13 s of CPU time at tt, 12 s at ss and 16 s at ff.

| Figure | First cut, tt | tt | ss | ff |
|---|---|---|---|---|
| path_noise_rel_100k | 1.24e-6 | 3.37e-7 | 2.87e-7 | 3.81e-7 |
| path_noise_rel_1m | 6.88e-7 | 1.53e-7 | 1.40e-7 | 1.64e-7 |
| path_noise_rel_10m | 3.60e-7 | 1.09e-7 | 1.10e-7 | 1.07e-7 |
| bias_pole_mhz | 242 | 267 | 250 | 267 |
| bias_settle_fast_us | 0.10 | 0.38 | 0.81 | 0.25 |
| bias_settle_slow_us | 0 | 0 | 12.3 | 0 |
| tail_gain_per_v | 0.70 | 0.65 | 0.51 | 0.80 |
| tail_window_ratio | 1.33 | 1.32 | 1.25 | 1.39 |
| bias_supply_pct_per_v | -13.6 | 1.6 | 0.8 | 2.0 |
| tail_supply_pct_per_v | -6.3 | 8.8 | 9.8 | 8.8 |
| vmid_v | 1.000 | 1.011 | 1.077 | 0.968 |
| Swing, vdd - vlow (V) | 0.443 | 0.447 | 0.572 | 0.362 |
| bias_power_mw | 0.35 | 1.90 | 1.93 | 1.93 |

Noise at 1 MHz by source group, referred to vctrl, at tt (nV/rtHz):

| Group | First cut | Now |
|---|---|---|
| rdeg | 32 | 11 |
| vtoi | 409 | 135 |
| mirror | 177 | 64 |
| vbn | 438 | 168 |
| reference | 753 | 49 |
| vmid | 11 | 42 |

The largest single devices at 1 MHz are the reference diode in ring_bias (6.8e-8 of the tail current), each of the eight vbn diodes (3.9e-8), the PMOS mirror diode (3.2e-8) and bias_ref's iref_ring output (3.0e-8).

## Oscillator figures

The vco bench ran with these blocks and the present ring (`signoff sim build/dev/bias/ketzo.toml vco --corner C -j 1`, schematic, C is tt or ss). The tt run finished. The ss run stopped in the bench's servo-step stage at band 6, so its supply gain comes from two copies of its band 4 deck at vctrl = 1.05 V and vdd +/- 50 mV. An earlier ff run had not finished its first point after 6 minutes and gives no figure.

| Figure | tt | ss |
|---|---|---|
| fmin_mhz, band 0 at 0.8 V | 491.4 | 499.7 |
| fmax_mhz, band 7 at 1.2 V | 1302.1 | 1009.6 |
| overlap_min_pct | 52.1 | 49.6 |
| Band steps at vmid (1.0 V) | 1.103 to 1.108 | 1.083 to 1.088 (bands 0 to 5) |
| Band steps at 0.8 V | 1.113 to 1.122 | 1.087 to 1.096 |
| Band steps at 1.2 V | 1.095 to 1.098 | 1.039 to 1.082 |
| fine_ratio_min | 1.224 | 1.089 (band 7) |
| Servo pole, least (MHz) | 62.3 (band 7) | 56.0 (band 5, bands 0 to 5) |
| Supply gain (MHz/V) | 87.9 (kvdd_mhz_per_v, band 3, 0.99 V) | 179.5 (band 4, 1.05 V, see below) |

The fine ratio of band 7 at ss falls to 1.09 because its 1.2 V point compresses. The cause was not isolated.

For comparison, the same pairs of decks (band 3 at 0.99 V at tt, band 4 at 1.05 V at ss) were run with the first-cut bias_ref and ring_bias on the same ring. They give -84.6 MHz/V at tt and 81.4 MHz/V at ss. The bias blocks alone now move the tail current by 1.6%/V at tt, against -13.6%/V before, so what remains is the ring's own positive term, which the first cut's vmid divider partly offset. At ss the supply gain is now more than twice the first cut's.

## Known limits

The bias path does not meet the jitter budget's 3e-8 per rtHz from 0.3 to 25 MHz. It reaches 1.5e-7 at 1 MHz and 1.1e-7 at 10 MHz at tt. The filter in bias_ref removes the core's noise, but bias_ref's output mirror, the reference diode in ring_bias and the I0 sinks pass theirs unfiltered. A filter on the sink gate line inside ring_bias cannot take them out, because the control-side sinks couple srcctrl onto the isolated line and raise the tuning gain by 46% above the filter's pole, while the noise at vpl falls only 6% at 1 MHz (doc/failures/bias-sink-filter-gain.md). ring_bias therefore has no fast input.

Above 1 MHz the floor is thermal. The I0 sinks must stay near weak inversion to keep 0.1 V of headroom at vctrl = 0.8 V, and the vbn diodes and the band mirror carry a few tens of microamps a device, so each device gives a few times 1e-8. Meeting the budget needs several times the current in the V-to-I and the vbn diodes, beyond the 2.0 mW share.

At ss, vbn settles to 0.1% only 12 us after fast falls, because gate current in the output mirrors flows through the filter resistor once the bypass opens. tt and ff settle at once.

tail_supply_pct_per_v includes the ring tail's own output conductance. The bias blocks alone give 0.8 to 2.0%/V, but the oscillator's supply gain at ss rose from 81 to 180 MHz/V, because nothing now offsets the ring's own term.
