# Bias reference and ring bias

Two blocks bias the oscillator. bias_ref (circuits/bias_ref.sp) sources iref_ring into ring_bias and iref_cp into the charge pump. Its current is half of vdd forced across a res_high_po resistor by an amplifier, plus a share from a constant-gm core that cancels the ring's own drift with temperature. ring_bias (circuits/ring_bias.sp) turns vctrl into the ring's tail current, selects the band and makes vmid and vlow. Each ring tail is split into a static device on vbs and a fine device on vbn, so every tail current is

I = M(band) x (Is + If0 + (vctrl - vmid) / Rdeg')

where Is is about 0.7 of the tail current at vmid and comes from iref alone, If0 is the fine part's share at vmid, and Rdeg' is Rdeg seen through the fine mirror's ratio. Only the fine part carries the tuning and only it is on the loop's path. vbs, vlow and vmid are filtered outside the loop, so the reference, the static mirror, the swing divider and the mid-rail divider reach the tails only below a few kHz. The loop gain is still a ratio of the pump current to the V-to-I's I0 and of R1 to Rdeg, which come from one mirror line and one resistor width.

The swing (vdd - vlow) is 3/8 of vdd and the reference current is mostly vdd / 2 over a resistor, so the replica sets each ring load to nearly a fixed ratio of res_high_po and the frequency at fixed codes tracks 1 / (R C). The constant-gm share of the current does not scale with vdd, but the frequency near 800 MHz moves by only +9.3 MHz/V of supply at tt (Known limits).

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
| ring_bias | vlow | output | vdd less one swing (3/8 of vdd), for the replica servo |
| ring_bias | vmid | output | centre of the control window and the pump's preset level, 5/9 of vdd |
| both | vdd, vss | supply | 1.8 V and ground |

## bias_ref

The reference current is set by xmaster, a PMOS whose amplifier holds its drain (vrset) at vref, half of vdd from eight equal res_high_po units. xmaster therefore carries vref / rset, 58% of the total. A copy of xmaster and a share of the constant-gm core's current are summed in an NMOS diode, mirrored once more onto the PMOS diode xsum, and every output mirrors xsum's gate (vpsum) through the RC filter. The constant-gm core is the former reference, a beta multiplier at 50 uA a branch with a 4:1 NMOS pair over about 2 kOhm of res_high_po, cascoded so that its current moves by about 2%/V of supply. Its current rises with temperature where vref / rset falls slightly, and its share (0.42 of the total at tt, xshare at W = 38.99 um) was sized for the least drift of the ring's frequency at fixed codes (see Drift at fixed codes).

| Part | Devices | Current at tt |
|---|---|---|
| vref divider | 8 x res_high_po, w = 0.69 um, l = 40 um, PMOS switch on en | 12 uA |
| Amplifier | NMOS pair w = 32 um, l = 2 um, PMOS mirror load w = 8 um, l = 1 um, tail w = 36.8 um, l = 2 um, Miller capacitor of 40 x 40 um of MIM (about 3.3 pF) with 5 kOhm of res_high_po from vg to vrset | 26 uA tail |
| Amplifier tail bias | res_high_po w = 0.35 um, l = 80 um into an NMOS diode w = 18.4 um, l = 2 um, PMOS switch on en | 14 uA |
| xmaster and xcopy | PMOS w = 92 um, l = 2 um each | 30 uA each |
| rset | res_high_po w = 1.41 um, l = 128.3 um, about 31 kOhm | |
| xshare | PMOS w = 38.99 um, l = 2 um with a cascode, from the core's vpb | 21 uA |
| Summing mirror | NMOS diode and sink w = 23 um, l = 4 um, PMOS diode xsum w = 92 um, l = 2 um | 51 uA |
| Outputs | PMOS w = 184 and 36.8 um, l = 2 um, cascodes at l = 0.5 um on the core's vpc | 99 and 20 uA |

Half of vdd keeps the amplifier's NMOS pair and its tail in saturation with xmaster's gate as low as 0.46 V (ss, 1.71 V, -40 C). The PMOS loads have |Vth| near 1.13 V at -40 C, so they run at W/L 8 to hold ampd at 0.42 V or more, and the pair at W/L 16 runs near weak inversion so that amps, vref less the pair's Vgs, stays 0.15 V or more above vss, where the tail, at twice its diode's size and current density, keeps 69 mV or more over its vdsat. Every device of the amplifier is saturated at tt, ss and ff at -40 and 125 C, and vrset sits within 0.8 mV of vref. With 4/2 loads and an 8/2 pair, ampd sat near 0.3 V, the tail was in triode, vrset sat 4 to 6.6 mV off vref, and the oscillator decks' operating points at ff needed source stepping (doc/failures/bias-reference-amplifier-headroom.md). The amplifier's tail takes its bias from a resistor of its own rather than from the core, because with the core's vnb the loop's operating point needed the transient fallback (doc/failures/bias-reference-amplifier-operating-point.md). The loop's gain is highest at ff and -40 C, and its compensation is sized there. A Miller capacitor across xmaster with a series resistor that cancels its zero gives 77 to 95 degrees of phase margin (unity gain 6 to 17 MHz) at tt, ss and ff at -40 and 125 C and at ff, 1.89 V and -40 C with high passives, in scratch AC runs of bias_ref alone with the loop broken at the amplifier's vrset input. The capacitor is 3.3 pF since the amplifier was resized for headroom, because the wider pair raised the unity gain and 1.6 pF then left 55 to 73 degrees. A capacitor from vg to vdd needed about 10 pF for 48 degrees there, and with 0.8 pF the loop oscillated (doc/failures/bias-reference-amplifier-oscillation.md).

The output mirrors take their gate from vpsum through an RC filter. A switch across the resistor is closed while fast is high, so the filter does not slow the start-up.

| Item | Value |
|---|---|
| Filter resistor | 2 x res_high_po, w = 0.35 um, l = 1000 um, about 2 MOhm |
| Filter capacitor | 4 x cap_mim_m3_1, 38 x 38 um, about 12 pF, to vdd |
| Filter pole | 6.8 kHz at tt, 5.2 kHz at ss, 9.0 kHz at ff (scratch AC analysis of the filter alone, schematic) |
| Area | about 5,800 um2 of MIM and 700 um2 of resistor body, and 1,600 um2 of MIM for the amplifier |
| Bypass | NMOS and PMOS, w = 2 um, l = 0.15 um, gates on fast and its inverse |

The capacitor is tied to vdd, the rail that the output gates reference, so that supply ripple reaches the output gates and sources alike. It is MIM because a MOS gate capacitor draws enough gate current at 125 C to move the filtered line after the bypass opens (doc/failures/bias-filter-leakage.md).

## ring_bias

The currents below are from an operating point of the bias bench's deck at tt, band 3, vctrl = 1.0 V (build/dev/b3tt, with device currents printed, schematic).

| Part | Devices | Current at tt, band 3, vctrl = 1.0 V |
|---|---|---|
| Reference diode | NMOS w = 160 um, l = 2 um | 98 uA |
| V-to-I pair | NMOS w = 300 um, l = 0.5 um, near weak inversion | 182 and 195 uA |
| I0 sinks | 4 x NMOS w = 80 um, l = 2 um on each side | about 188 uA each side |
| Rdeg | res_high_po w = 0.69 um, l = 1.2 um, about 0.6 kOhm (2.4 um and 1.2 kOhm when this table was taken) | |
| Fine mirror diode | PMOS w = 200 um, l = 0.5 um | 182 uA |
| Fine band mirror | PMOS base w = 245 um (228 um since the tails grew by 1.25) and seven segments, l = 0.5 um, one shared PMOS cascode | 270 uA |
| vbn diodes | xvbndiode and seven exact copies, NMOS w = 2 um, l = 1 um | 34 uA each |
| Static sink and mirror diode | NMOS w = 80 um, l = 2 um, PMOS w = 100 um, l = 0.5 um | 49 uA |
| Static band mirror | half of every fine mirror width, its own cascode | 75 uA |
| vbs diodes | 2 x NMOS w = 6.6 um, l = 2 um | 37 uA each |
| Swing | 3/8 of vdd from eight res_high_po units (w = 0.69 um, l = 22 um) and an NMOS switch on en, 0.675 V at tt (it was half of iref through 14.5 kOhm) | about 20 uA |
| vmid | 5/9 of vdd across nine res_high_po units (w = 1.41 um, l = 8 um), and a second divider at a quarter of the resistance while fast is high | about 100 uA, and 400 uA more while fast is high |
| Ring tail | static 46 / 2 on vbs, fine 6.4 / 1 on vbn (57.5 / 2 and 8 / 1 since, doc/failures/ring-range-top-ss.md) | 267 and 114 uA |

The fine tails take 30% of the tail current at vmid, so the V-to-I must swing most of its own I0 for the tuning that the whole tail needs. Rdeg is therefore 0.6 kOhm rather than the first cut's 6.7 kOhm, and the V-to-I pair's 2 / gm is about two thirds of it, which compresses the tuning at the window's ends. Rdeg keeps the width of the loop filter's R1 (0.69 um). At 1.8 kOhm the fine ratio fell further. At 1.2 kOhm band 7 lacked the tuning at 125 C for the calibration room at every corner, and halving it, with the pump unchanged, also lowered the jitter estimate at every corner (doc/failures/model-calibration-room-ff.md).

The fine mirror is at half its former width. Its diode's gate load on vtop held the oscillator's servo pole in band 7 at ss near 55 MHz at full width, and at half width it is 79 MHz (scratch servo runs, doc/failures/ring-servo-ringing.md). vtop sits at 0.73 V at tt, so at vctrl = 1.2 V the V-to-I device on the vctrl side runs close to the edge of saturation. The static mirror copies the fine mirror's segment ratios at half their widths, so both parts follow the same M(band).

The band mirror feeds eight vbn diodes, of which xvbndiode is sized with the ring and the other seven are exact copies. If you resize xvbndiode, resize every copy and the fine tails with it.

Frequency grows more slowly than the tail current, so the band currents step by 1.113 to 1.163 rather than by 1.10. The segments were fitted to the vco bench's tuning curves at tt for an earlier ring. The steps were not fitted again for the split tail, and the vco bench's overlap row shows what they give.

## vmid and the swing

vmid is 5/9 of vdd, taken from nine equal res_high_po units behind a PMOS switch that en closes, and filtered like vbs. It needs neither iref nor vctrl, and it moves by 2.7 mV at tt and 13 mV at ff from -40 to 125 C. It follows vdd at 0.56 V/V on purpose. The window's top end is set below vdd, by the pump's UP source and by vtop, one PMOS gate voltage down, which must keep the V-to-I's vctrl device saturated. Its bottom end is set above vss, by the I0 sinks and the DN source. A centre that moves by about half of a vdd change keeps both ends' room, so vmid is 0.946 V at 1.71 V and 1.046 V at 1.89 V. Note that at a fixed vctrl the tail current then moves with vdd (tail_supply_pct_per_v), which the loop takes out in lock, and that vmid's filter keeps ripple above a few kHz off it.

While fast is high, a second divider of the same ratio at a quarter of the resistance joins vmidraw, so that vmid holds within 1% while the preset charges the loop filter's 30 pF through R1. Its gates are driven through two extra inverters so that it opens after the vmid bypass when fast falls. vmid then steps by about -5 mV and returns to the divider's value within 16 to 24 us (vmid_settle_slow_us).

The swing reference vswing is 3/8 of vdd below vdd, from eight equal res_high_po units, so the swing holds over process, temperature and the resistors' spread, and moves with vdd alone (0.641 V at 1.71 V, 0.708 V at 1.89 V). Its switch sits at the bottom, so that vlow rises to vdd while en is low. The divider's 21 kOhm of source resistance settles vlow through the bypass within 0.45 us of en at every corner. The swing was half of iref through 14.5 kOhm, which went as 1 / (mu R) and spanned 0.42 to 1.17 V over the crossings, so the ring swung too little to start cold and lost its headroom hot (doc/crossings.md).

## Drift at fixed codes

The ring's frequency at fixed codes was measured in band 4, the band that holds 800 MHz at tt (819.6 MHz at vctrl = 1.0 V on the old bias), at vctrl = 0.8, 1.0 and 1.2 V and at -40, 27 and 125 C. tt is at 1.8 V with typical passives, ss at 1.71 V with high passives and ff at 1.89 V with low passives. The figures are scratch runs of the project's oscillator deck (ketzo/oscillator.py, `temperatures`) on the schematic, outside the benches, with the old bias (bias_ref and ring_bias of 2113b03) and with the new bias of commit b00f4a9. The compensation of the reference amplifier changed after that commit and leaves its operating point alone, and the ff points run again on a stable loop gave the same frequencies to 0.01 MHz. Each entry is the frequency at -40 C and at 125 C relative to that at 27 C, in %.

| Process | vctrl (V) | f at 27 C, old (MHz) | Old, -40 C | Old, 125 C | f at 27 C, new (MHz) | New, -40 C | New, 125 C | New, range |
|---|---|---|---|---|---|---|---|---|
| tt | 0.8 | 746.1 | -10.48 | +4.39 | 752.2 | -2.87 | +0.23 | 3.10 |
| tt | 1.0 | 819.6 | -6.88 | +1.19 | 825.3 | -0.81 | -1.65 | 1.65 |
| tt | 1.2 | 881.0 | -4.67 | -1.03 | 886.3 | +0.50 | -2.81 | 3.31 |
| ss | 0.8 | 669.6 | no figure | +4.32 | 678.7 | -1.98 | -1.10 | 1.98 |
| ss | 1.0 | 738.7 | -6.11 | +1.32 | 746.6 | +0.11 | -2.80 | 2.91 |
| ss | 1.2 | 792.9 | -4.51 | -0.36 | 800.3 | +0.88 | -3.73 | 4.61 |
| ff | 0.8 | 854.2 | -11.00 | +0.64 | 853.1 | -4.62 | +2.41 | 7.03 |
| ff | 1.0 | 931.4 | -7.48 | -2.88 | 931.7 | -2.31 | +0.32 | 2.63 |
| ff | 1.2 | 998.4 | -4.86 | -6.34 | 1000.0 | -0.68 | -1.14 | 1.14 |

The range is the spread of the three temperatures over the value at 27 C. On the old bias the ring at ss and 0.8 V swung 0.437 V at -40 C, under the oscillator deck's 0.45 V start check, so that point has no figure.

The constant-gm share was chosen from two earlier runs at tt. With an eighth of the current from the core, the ring ran 3.5 to 5.5% fast at -40 C and 7.2 to 8.6% slow at 125 C, and with 0.3 it ran -0.3 to +2.6% and -2.7 to -5.1%. A share of 0.42, interpolated between them, balances the ends at 0.8 and 1.2 V at tt. The current at tt then rises from 89.5 uA at -40 C to 111.7 uA at 125 C (scratch operating points of bias_ref alone).

The vco bench at tt on the circuits of a89b854 (`signoff sim signoff/ketzo.toml vco --corner tt`, schematic) found the lock point in band 4 at 0.931 V and gave a drift at fixed codes of 221 ppm/K there (-1.48% to -40 C and -1.08% to 125 C), against 1156.9 ppm/K on the old bias in the README's run, with every vco row met at tt (fmin 542.2 MHz, fmax 1130.5 MHz, least overlap 38.7%, least servo pole 85.1 MHz).

The drift still depends on vctrl. The tuning term (vctrl - vmid) / Rdeg' follows res_high_po and the V-to-I pair's gm, not iref, so below vmid the tail current rises faster with temperature than above it. The largest range is 7.0% at ff and 0.8 V. The ends at 0.8 and 1.2 V could only be brought together by a tuning term that follows iref, which was not tried.

## Old and new bias over temperature

The table compares the probed tail current (band 3, vctrl = 1.0 V) and the swing (vdd - vlow) of the old bias (bias_ref and ring_bias of 2113b03) and the new one (b00f4a9, with the same operating point as a89b854). The figures are scratch operating points of the bias bench's operating-point deck (benches/bias_op.sp with five held ring cells), with each corner's process, passives and supply and the temperature changed alone, on the schematic.

| Corner | Temperature (C) | Tail, old (uA) | Tail, new (uA) | Swing, old (V) | Swing, new (V) | vlow, old (V) | vlow, new (V) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | -40 | 330 | 403 | 0.469 | 0.675 | 1.331 | 1.125 |
| tt, 1.8 V | 27 | 459 | 466 | 0.661 | 0.674 | 1.139 | 1.126 |
| tt, 1.8 V | 125 | 651 | 549 | 0.978 | 0.674 | 0.822 | 1.126 |
| ss, 1.71 V | -40 | 282 | 346 | 0.426 | 0.641 | 1.284 | 1.069 |
| ss, 1.71 V | 27 | 382 | 396 | 0.590 | 0.641 | 1.120 | 1.069 |
| ss, 1.71 V | 125 | 526 | 459 | 0.853 | 0.641 | 0.857 | 1.069 |
| ff, 1.89 V | -40 | 412 | 489 | 0.535 | 0.708 | 1.355 | 1.182 |
| ff, 1.89 V | 27 | 595 | 576 | 0.774 | 0.708 | 1.116 | 1.182 |
| ff, 1.89 V | 125 | 882 | 697 | 1.190 | 0.708 | 0.700 | 1.182 |
| ss_cold | -40 | 282 | 346 | 0.426 | 0.641 | 1.284 | 1.069 |
| ff_hot_low | 125 | 889 | 677 | 1.171 | 0.640 | 0.539 | 1.070 |
| ss_passives_low | 125 | 950 | 711 | 1.194 | 0.640 | 0.516 | 1.070 |
| ff_passives_high | -40 | 248 | 340 | 0.424 | 0.708 | 1.466 | 1.182 |

The swing now holds within 5.1% of its tt value at every corner and crossing and moves with vdd alone. On the old bias it spanned 0.42 to 1.19 V. The tail current spans 340 to 711 uA, 0.73 to 1.52 times tt, against 248 to 950 uA.

## Filters in ring_bias

The static current is half of iref, scaled with the band code by the static mirror, and two diodes (w = 6.6 um, l = 2 um, together 1/3.5 of a static tail) set the unfiltered line vbsd. vbs, vlow and vmid each reach their loads through an RC filter. vbn is not filtered, because it carries the tuning.

| Line | Filtered from | Resistor | Capacitor | Pole, as sized in circuits/ring_bias.sp |
|---|---|---|---|---|
| vbs | vbsd | 4 x res_high_po, w = 0.35 um, l = 1000 um, about 4 MOhm | the gates of the six static tails and three servo sinks, about 5 pF | near 8 kHz |
| vlow | vswing, the swing divider | the same | 1 x cap_mim_m3_1, 38 x 38 um, to vdd | near 13 kHz |
| vmid | vmidraw | the same | 1 x cap_mim_m3_1, 38 x 38 um, to vss, and the V-to-I gate | near 8 kHz |

Every filter has a bypass of an NMOS and a PMOS (w = 4 um, l = 0.15 um, and w = 24 um for vmid, whose NMOS and PMOS both have their bodies on vmidraw) across its resistor, with gates on fast and its inverse. The vlow capacitor goes to vdd so that vdd - vlow, not vlow, holds above the pole, because a swing that held vlow still would carry the whole supply ripple into the frequency. A second MIM on vbs made a band step at ss take 180 ns, and a second one on vlow made vlow take 1.16 us to settle after en at ss, so both were taken out.

## Start-up

You raise en with fast high, wait for the bias, then run the band search and drop fast. While fast is high a band step reaches vbs through the bypass, and vbs, vlow, vmid and the tail current must settle to 1% within 8 reference cycles (160 ns at 50 MHz) of a band step. The two tail gate lines, vbn and vbs, must settle to 1% within 1 us of en (the bias_settle row), and a band step within 160 ns (the band_step_settle row). The logic's start step waits 100 reference cycles (2 us) for the bias. After fast falls the filters hold the output gates of bias_ref and the vbs, vlow and vmid lines of ring_bias, and the lines move only by the charge that the bypass switches inject and by steady currents through the filter resistors.

### Start-up paths

Every line leaves its state with no current by a path of the circuit's own. bias_ref's kick pulls the core's vpb and the summing line vpsum down after en and lets go once the core carries its current. The vref divider, the amplifier's tail resistor and the swing divider start with en and have no state with no current, and the amplifier's loop has a single solution once its tail runs: with xmaster off, vrset sits at 0 V and the amplifier pulls vg down. iref then feeds the reference diode, the I0 sinks, vcp and the static mirror's diode, and from it vbs. vmid comes from the divider as soon as en closes its switch, the preset carries it to vctrl, and the V-to-I then feeds vtop, the band mirror and vbn. The replica servo's vpl follows once vbs and vlow are up, because its amplifier runs from vbs. The startup bench proves every path from power-on (doc/startup.md).

The vmid bypass carries the pump's preset current while the preset charges the loop filter. Both of its devices have their bodies on vmidraw, because at ss, 1.71 V and -40 C the NMOS with its body on vss was near its threshold at mid-rail and vmid took 2.62 us to settle (doc/failures/startup-vmid-cold.md). The NMOS needs an isolated p-well when the block is drawn.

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
| vmid_cold_v, vmid_hot_v | vmid at -40 and 125 C, at the corner's process and supply, vctrl = 1.0 V |
| swing_cold_v, swing_hot_v | vdd - vlow at -40 and 125 C, likewise |
| vmid_temp_range_mv, swing_temp_range_mv | the distance between the two ends, in mV |

The source groups are rdeg, vtoi (the V-to-I pair, the I0 sinks and the reference diode), mirror (the PMOS diode, the band mirror and its cascode), vbn (the vbn diodes), vbs (the static mirror, the vbs diodes and the vbs filter), reference (all of bias_ref), vmid and swing (each with its filter) and control (decode, enable and bypass drive).

## Results

The figures below come from one run of the bias bench at each corner on the circuits of commit a89b854 (`signoff sim signoff/ketzo.toml bias --corner C`, schematic). The bench took 12 to 21 s of ngspice CPU time a corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| path_noise_rel_100k | 1.61e-7 | 1.42e-7 | 1.79e-7 |
| path_noise_rel_1m | 4.57e-8 | 4.67e-8 | 4.44e-8 |
| path_noise_rel_10m | 3.39e-8 | 3.63e-8 | 3.08e-8 |
| bias_pole_mhz | 199 | 191 | 212 |
| tail_gain_per_v | 0.629 | 0.569 | 0.671 |
| tail_window_ratio | 1.285 | 1.248 | 1.318 |
| bias_supply_pct_per_v | 10.2 | 10.2 | 10.6 |
| tail_supply_pct_per_v | 14.1 | 14.2 | 14.7 |
| tail_current_ua | 466 | 459 | 490 |
| vmid_v | 0.996 | 0.946 | 1.046 |
| Swing, vdd - vlow (V) | 0.674 | 0.641 | 0.708 |
| swing_temp_range_mv | 0.19 | 0.16 | 0.39 |
| vmid_temp_range_mv | 2.7 | 0.6 | 13.0 |
| bias_power_mw | 2.39 | 2.13 | 2.78 |
| op_fallbacks | 0 | 0 | 0 |

Noise at 1 MHz by source group, referred to vctrl, at tt (nV/rtHz). The first column is the ring_bias before the split tail (commit 411e907), and the second the split tail on the old reference and swing (the CI run of ae0da28).

| Group | Before the split | Old reference | Now |
|---|---|---|---|
| rdeg | 11 | 6.0 | 6.0 |
| vtoi | 135 | 51.2 | 51.5 |
| mirror | 64 | 21.9 | 22.5 |
| vbn | 168 | 35.0 | 36.6 |
| vbs | | 28.9 | 23.8 |
| reference | 49 | 20.6 | 20.7 |
| vmid | 42 | 3.3 | 3.3 |
| swing | | 0.3 | 0.0014 |

The tail current now follows vdd by design (bias_supply_pct_per_v near 10%/V), because vref and the swing both scale with vdd and the ring's frequency depends on their ratio. The swing divider's noise is a few hundred times below the old swing resistor and sink.

## Settling

The figures below come from the same runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| vbn_settle_fast_us | 0.40 | 0.53 | 0.32 |
| vbs_settle_fast_us | 0.44 | 0.57 | 0.35 |
| vlow_settle_fast_us | 0.34 | 0.44 | 0.26 |
| vmid_settle_fast_us | 0.30 | 0.36 | 0.24 |
| bias_settle_fast_us (vbn and vbs, at most 1) | 0.44 | 0.57 | 0.35 |
| vbs_settle_slow_us | 0 | 0 | 0 |
| vlow_settle_slow_us | 0 | 0 | 0 |
| vmid_settle_slow_us | 24.3 | 16.4 | 19.8 |
| vbs_step_settle_ns | 73.4 | 104.1 | 32.3 |
| vbn_step_settle_ns | 15.8 | 21.8 | 11.6 |
| tail_step_settle_ns | 68.0 | 95.6 | 29.3 |
| band_step_settle_ns (at most 160) | 73.4 | 104.1 | 32.3 |
| vlow_step_move_pct | 0.64 | 0.80 | 0.53 |
| vmid_step_move_pct | 0.0004 | 0.0004 | 0.0005 |

Every band step settles within its 160 ns at every corner, and the tail gate lines within 1 us of en. vlow and vmid stay within 0.8% of their level across all band steps, so they never leave their 1% band.

When fast falls, the vmid bypass puts its charge on vmid, which steps by about -5 mV at tt (see vmid and the swing). The step was about -3 mV before the bypass NMOS had its body on vmidraw.

## Known limits

The bias path misses the jitter budget's 3e-8 per rtHz at 1 MHz by about 1.5 times (4.4e-8 to 4.7e-8 over the corners), against 1.5e-7 before the split tail. The V-to-I and its reference diode, the vbn diodes and, below 1 MHz, the vbs filter's own resistor lead. The control path's jitter by source is in doc/jitter.md.

The tuning compresses at the window's ends (tail_window_ratio 1.25 to 1.32 with Rdeg at 1.2 kOhm, bias bench on an earlier commit), because the V-to-I's 2/gm is a large share of Rdeg and its vctrl device nears the edge of saturation at 1.2 V. With Rdeg at 0.6 kOhm the oscillator's least fine ratio is 1.203 at tt, 1.160 at ss and 1.253 at ff, so it misses the plan's 1.20 at ss alone (vco bench on dc82797 at each corner, schematic; signoff/pending, fine-ratio). On the old bias, 0.6 kOhm with the pump at 3/4 had raised the jitter at ss to 12.13 ps and taken the servo pole in band 6 to 61.5 MHz (doc/failures/model-calibration-room-ss.md). On the new bias, with the pump at full current, the jitter estimate is 8.94, 9.54 and 9.08 ps at tt, ss and ff, and the least servo pole at ss is 65.1 MHz (model and vco benches on dc82797).

At a fixed vctrl the tail current moves by 10 to 15%/V of supply and the swing by 56%/V (3/8 of vdd over 0.674 V), yet the ring's frequency near 800 MHz moves by only +9.3 MHz/V at tt (kvdd_mhz_per_v of the vco bench, `signoff sim signoff/ketzo.toml vco --corner tt` on the circuits of a89b854, schematic), against -103.2 MHz/V on the old bias. Why the two nearly cancel was not traced. With Rdeg at 0.6 kOhm the V-to-I is twice as steep, so vmid's share of the supply moves the tail more, and the frequency near 800 MHz moves by -61.8 MHz/V at tt, +2.2 at ss and -126.0 at ff (vco bench on dc82797 at each corner, schematic).

The drift at fixed codes depends on vctrl (Drift at fixed codes), up to 7.0% from -40 to 125 C at ff and 0.8 V. On it, with Rdeg at 0.6 kOhm, the temperature ramp (N = 16) holds at tt, ss and ff, and the calibration room is +1.23 and +1.88% at tt and ss and -1.18% at ff (model bench in the run of .ci/run on a clean clone of cce2bb4, doc/failures/model-calibration-room-ff.md). The constant-gm share also widens the current's spread over process, so the tail current at fixed codes spans 0.73 to 1.52 times tt over the corners and crossings. The band table keeps its base and its segments up to band 6, and meets fmin at most 540 MHz at ff (534.7 MHz) and band 7 at 1.2 V at least 960 MHz at ss (974.0 MHz) in the same run; at 125 C with fast devices or with low passives band 0 at 0.8 V reaches 630 to 650 MHz (doc/crossings.md).

At ss and -40 C the startup bench's vbn and vpl settle in 2.319 and 2.180 us, over the 2 us of startup_settle, because vctrl charges slowly through the pump's preset switch there, and with Rdeg at 0.6 kOhm both lines move twice as much for the same vctrl (make crossings on 7df7edc, doc/failures/startup-vpl-cold.md).

The bench loads vbs with the five ring cells alone. The ring core also puts its replica's static tail and three servo sinks on vbs, so vbs carries more gate in the oscillator than in the bench, and a band step can settle a little more slowly there.
