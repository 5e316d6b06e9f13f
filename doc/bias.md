# Bias reference and ring bias

Two blocks bias the oscillator. bias_ref (circuits/bias_ref.sp) is a constant-gm reference that sources iref_ring into ring_bias and iref_cp into the charge pump. ring_bias (circuits/ring_bias.sp) turns vctrl into the ring's tail current, selects the band and makes vmid and vlow. Each ring tail is split into a static device on vbs and a fine device on vbn, so every tail current is

I = M(band) x (Is + If0 + (vctrl - vmid) / Rdeg')

where Is is about 0.7 of the tail current at vmid and comes from iref alone, If0 is the fine part's share at vmid, and Rdeg' is Rdeg seen through the fine mirror's ratio. Only the fine part carries the tuning and only it is on the loop's path. vbs, vlow and vmid are filtered outside the loop, so the reference, the static mirror, the swing resistor and the mid-rail source reach the tails only below a few kHz. The loop gain is still a ratio of the pump current to the V-to-I's I0 and of R1 to Rdeg, which come from one reference and one resistor width.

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
| ring_bias | fast | input | high closes the bypasses across the vbs, vlow and vmid filters |
| ring_bias | iref | input | reference current from bias_ref |
| ring_bias | vbn | output | gate line of the fine tails, which carry the tuning |
| ring_bias | vbs | output | filtered gate line of the static tails, about 70% of each tail's current |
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

The currents below are from an operating point of the bias bench's deck at tt, band 3, vctrl = 1.0 V (build/dev/b3tt, with device currents printed, schematic).

| Part | Devices | Current at tt, band 3, vctrl = 1.0 V |
|---|---|---|
| Reference diode | NMOS w = 160 um, l = 2 um | 98 uA |
| V-to-I pair | NMOS w = 300 um, l = 0.5 um, near weak inversion | 182 and 195 uA |
| I0 sinks | 4 x NMOS w = 80 um, l = 2 um on each side | about 188 uA each side |
| Rdeg | res_high_po w = 0.69 um, l = 2.4 um, about 1.2 kOhm | |
| Fine mirror diode | PMOS w = 200 um, l = 0.5 um | 182 uA |
| Fine band mirror | PMOS base w = 245 um and seven segments, l = 0.5 um, one shared PMOS cascode | 270 uA |
| vbn diodes | xvbndiode and seven exact copies, NMOS w = 2 um, l = 1 um | 34 uA each |
| Static sink and mirror diode | NMOS w = 80 um, l = 2 um, PMOS w = 100 um, l = 0.5 um | 49 uA |
| Static band mirror | half of every fine mirror width, its own cascode | 75 uA |
| vbs diodes | 2 x NMOS w = 6.6 um, l = 2 um | 37 uA each |
| Swing | half of iref through about 14.5 kOhm, NMOS sink with cascode, 0.68 V at tt | 47 uA |
| vmid | half of iref through 3.8 kOhm and an NMOS diode (w = 10 um, l = 2 um) | 46 uA |
| Ring tail | static 46 / 2 on vbs, fine 6.4 / 1 on vbn | 267 and 114 uA |

The fine tails take 30% of the tail current at vmid, so the V-to-I must swing most of its own I0 for the tuning that the whole tail needs. Rdeg is therefore 1.2 kOhm rather than the first cut's 6.7 kOhm, and the V-to-I pair's 2 / gm is about a third of it, which compresses the tuning at the window's ends. Rdeg keeps the width of the loop filter's R1 (0.69 um). At 1.8 kOhm the fine ratio fell further, and at 1 kOhm the servo pole at ss fell.

The fine mirror is at half its former width. Its diode's gate load on vtop held the oscillator's servo pole in band 7 at ss near 55 MHz at full width, and at half width it is 79 MHz (scratch servo runs, doc/failures/ring-servo-ringing.md). vtop sits at 0.73 V at tt, so at vctrl = 1.2 V the V-to-I device on the vctrl side runs close to the edge of saturation. The static mirror copies the fine mirror's segment ratios at half their widths, so both parts follow the same M(band).

The band mirror feeds eight vbn diodes, of which xvbndiode is sized with the ring and the other seven are exact copies. If you resize xvbndiode, resize every copy and the fine tails with it.

Frequency grows more slowly than the tail current, so the band currents step by 1.105 to 1.163 rather than by 1.10. The segments were fitted to the vco bench's tuning curves at tt for an earlier ring. The steps were not fitted again for the split tail, and the vco bench's overlap row shows what they give.

vmid is one NMOS gate voltage plus a copy of the reference current through a resistor, so it does not follow vdd. It follows temperature by about +1.2 mV/K with tt models (measured on the earlier ring_bias, whose mid-rail source is unchanged), which lowers the tail current's temperature coefficient but also moves the centre of the control window.

## Filters in ring_bias

The static current is half of iref, scaled with the band code by the static mirror, and two diodes (w = 6.6 um, l = 2 um, together 1/3.5 of a static tail) set the unfiltered line vbsd. vbs, vlow and vmid each reach their loads through an RC filter. vbn is not filtered, because it carries the tuning.

| Line | Filtered from | Resistor | Capacitor | Pole, as sized in circuits/ring_bias.sp |
|---|---|---|---|---|
| vbs | vbsd | 4 x res_high_po, w = 0.35 um, l = 1000 um, about 4 MOhm | the gates of the six static tails and three servo sinks, about 5 pF | near 8 kHz |
| vlow | vswing | the same | 1 x cap_mim_m3_1, 38 x 38 um, to vdd | near 13 kHz |
| vmid | vmidraw | the same | 1 x cap_mim_m3_1, 38 x 38 um, to vss, and the V-to-I gate | near 8 kHz |

Every filter has a bypass of an NMOS and a PMOS (w = 4 um, l = 0.15 um) across its resistor, with gates on fast and its inverse. The vlow capacitor goes to vdd so that vlow still follows vdd. A second MIM on vbs made a band step at ss take 180 ns, and a second one on vlow made vlow take 1.16 us to settle after en at ss, so both were taken out.

## Start-up

You raise en with fast high, wait for the bias, then run the band search and drop fast. While fast is high a band step reaches vbs through the bypass, and vbs, vlow, vmid and the tail current must settle to 1% within 8 reference cycles (160 ns at 50 MHz) of a band step. The two tail gate lines, vbn and vbs, must settle to 1% within 1 us of en (the bias_settle row), and a band step within 160 ns (the band_step_settle row). The logic's start step waits 100 reference cycles (2 us) for the bias. After fast falls the filters hold the output gates of bias_ref and the vbs, vlow and vmid lines of ring_bias, and the lines move only by the charge that the bypass switches inject and by steady currents through the filter resistors.

## Running the bench

You run the bias bench at one corner with:

```
signoff sim signoff/ketzo.toml bias --corner tt
```

The bench (ketzo/benches/bias.py with benches/bias_noise.sp, benches/bias_op.sp and benches/bias_settle.sp) drives bias_ref and ring_bias at band 3. Five ring cells held in one state load vbn and vbs like the ring's five stages and do not oscillate, so the operating point holds for .noise and for a 300 us transient. The tail current of one of them is the probed output.

In the transient en rises at 0.1 us with fast high. From 2.5 us the band code steps every 0.7 us from 3 to 4, 5, 4, 7 and back to 3, with 100 ps edges on the band sources. fast falls at 6 us. A step's size is the change between the means over the 100 ns before it and the 100 ns before the next event, and the bench refuses a step whose levels move by more than 1% of the step over those spans. Out of band 4, the step to 5 is the slowest at ss and the step to 7 at tt, which is why both are in the sequence. A line's final value is its mean over the last 5 us at band 3 with fast low, and the bench refuses a line that still moves by more than 0.01% there. The transient uses gear integration at 5 ns steps or less, because trap integration rings on the probed tail current at such steps.

| Figure | Meaning |
|---|---|
| tail_noise_rel_100k, _1m, _10m | noise of the probed tail current over its value, per rtHz, at vctrl = 1.0 V |
| path_noise_rel_100k, _1m, _10m | the same, from the bias blocks and the vbn diodes alone |
| vctrl_noise_GROUP_nv_F | each source group referred to vctrl, in nV/rtHz |
| bias_pole_mhz | -3 dB frequency of the tail current's response to vctrl |
| bias_settle_fast_us | en rising to the later of the two tail gate lines, vbn and vbs, within 1% of its final value, fast high |
| bias_settle_slow_us | fast falling to the last of vbn, vbs, vlow and vmid within 0.1% of its final value |
| vbn_, vbs_, vlow_, vmid_settle_fast_us | en rising to the line within 1% of its final value, fast high |
| vbn_, vbs_, vlow_, vmid_settle_slow_us | fast falling to the line within 0.1% of its final value |
| vbs_, vbn_, tail_step_settle_ns | a band step to vbs, vbn or the probed tail current within 1% of the step's size, the longest over the five steps |
| band_step_settle_ns | the larger of vbs_step_settle_ns and tail_step_settle_ns |
| vlow_, vmid_step_move_pct | largest distance of the line from its level before the first band step, until fast falls, in % of that level |
| tail_gain_per_v | relative tail current change per volt of vctrl at vmid |
| tail_window_ratio | tail current at 1.2 V over that at 0.8 V |
| bias_supply_pct_per_v | tail current change per volt with the bias blocks' supply moved alone |
| tail_supply_pct_per_v | the same with the ring cells' supply moved too |
| bias_power_mw | supply power of bias_ref and ring_bias, including the 20 uA sent to the pump |

The source groups are rdeg, vtoi (the V-to-I pair, the I0 sinks and the reference diode), mirror (the PMOS diode, the band mirror and its cascode), vbn (the vbn diodes), vbs (the static mirror, the vbs diodes and the vbs filter), reference (all of bias_ref), vmid and swing (each with its filter) and control (decode, enable and bypass drive).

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

## Settling

The figures below are from the schematic, one run of `signoff sim signoff/ketzo.toml bias --corner C -j 1 --out build/dev/h1/C` for each corner (C is tt, ss or ff), on ring_bias with the split tail and its three filters. Each run takes about 56 s of ngspice CPU time, most of it in the 300 us transient.

| Figure | tt | ss | ff |
|---|---|---|---|
| vbn_settle_fast_us | 0.44 | 0.66 | 0.33 |
| vbs_settle_fast_us | 0.42 | 0.85 | 0.30 |
| vlow_settle_fast_us | 0.71 | 1.16 | 0.49 |
| vmid_settle_fast_us | 0.54 | 0.93 | 0.35 |
| bias_settle_fast_us | 0.71 | 1.16 | 0.49 |
| vbn_settle_slow_us | 0 | 0 | 0 |
| vbs_settle_slow_us | 0 | 36.5 | 0 |
| vlow_settle_slow_us | 0 | 99.9 | 0 |
| vmid_settle_slow_us | 0 | 52.6 | 0 |
| bias_settle_slow_us | 0 | 99.9 | 0 |
| vbs_step_settle_ns | 121.9 | 180.4 | 54.5 |
| vbn_step_settle_ns | 27.6 | 30.9 | 13.0 |
| tail_step_settle_ns | 112.6 | 166.9 | 48.0 |
| band_step_settle_ns | 121.9 | 180.4 | 54.5 |
| vlow_step_move_pct | 0.22 | 0.33 | 0.16 |
| vmid_step_move_pct | 0.36 | 0.27 | 0.44 |

The bench prints each band step's time. For vbs and the probed tail current, in ns:

| Step | vbs, tt | tail, tt | vbs, ss | tail, ss | vbs, ff | tail, ff |
|---|---|---|---|---|---|---|
| 3 to 4 | 92.7 | 83.9 | 174.8 | 161.4 | 52.3 | 47.6 |
| 4 to 5 | 98.6 | 89.6 | 180.4 | 166.9 | 51.0 | 46.4 |
| 5 to 4 | 95.3 | 85.9 | 178.1 | 163.1 | 52.8 | 47.5 |
| 4 to 7 | 121.9 | 112.6 | 168.1 | 157.2 | 49.8 | 46.0 |
| 7 to 3 | 95.5 | 84.7 | 173.2 | 156.1 | 54.5 | 48.0 |

Against the limits under Start-up, every line meets both at tt and ff. At ss (1.71 V, 125 C) vlow misses the limit after en, vbs misses the one after every band step, and the tail current misses it after three of the five steps. bias_settle_fast_us is the bias_settle row's figure. vlow and vmid stay within 0.44% of their level across all band steps at every corner, so they never leave their 1% band. vmid moves with the band because the gate of its sink's cascode is on vbn.

From en, every line approaches its final value with one shared time constant, about 110 ns at tt, 160 ns at ss and 70 to 90 ns at ff (fitted from 0.8 to 1.1 us in the settle.txt waves of the same runs).

With fast high the lines at ss sit away from the values that the filters settle to: vlow 0.42% below, vmid 0.24% and vbs 0.15% above, and the probed tail current 0.51% above (at 5.95 us against the last 5 us of the same run). The final values match the operating point of the noise deck, which holds fast low, so the shift is steady. For vlow it is 4.3 mV, which 4 MOhm carries at about 1 nA. After fast falls the lines move to those values with time constants of 35 to 45 us (fitted from 100 to 200 us in the same waves), and vlow takes 100 us to come within 0.1%. At tt and ff the shift is 0.014% or less.

## Known limits

The bias path does not meet the jitter budget's 3e-8 per rtHz from 0.3 to 25 MHz. It reaches 1.5e-7 at 1 MHz and 1.1e-7 at 10 MHz at tt. The filter in bias_ref removes the core's noise, but bias_ref's output mirror, the reference diode in ring_bias and the I0 sinks pass theirs unfiltered. A filter on the sink gate line inside ring_bias cannot take them out, because the control-side sinks couple srcctrl onto the isolated line and raise the tuning gain by 46% above the filter's pole, while the noise at vpl falls only 6% at 1 MHz (doc/failures/bias-sink-filter-gain.md).

Above 1 MHz the floor is thermal. The I0 sinks must stay near weak inversion to keep 0.1 V of headroom at vctrl = 0.8 V, and the vbn diodes and the band mirror carry a few tens of microamps a device, so each device gives a few times 1e-8. Meeting the budget needs several times the current in the V-to-I and the vbn diodes, beyond the 2.0 mW share.

At ss, vlow settles too slowly after en, and vbs and the tail current too slowly after a band step (see Settling). tt and ff meet both limits. At ss the band search also runs on a tail current 0.5% above the one that the filters settle to after fast falls.

The bench loads vbs with the five ring cells alone. The ring core also puts its replica's static tail and three sinks of its servo (xshiftrepsink, xshiftlowsink and xampbiasn) on vbs, so vbs carries more gate in the oscillator than in the bench, and a band step can settle more slowly there.

tail_supply_pct_per_v includes the ring tail's own output conductance. The bias blocks alone give 0.8 to 2.0%/V, but the oscillator's supply gain at ss rose from 81 to 180 MHz/V, because nothing now offsets the ring's own term.
