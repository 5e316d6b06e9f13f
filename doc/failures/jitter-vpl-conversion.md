# Noise that moves vpl alone was converted too weakly

The jitter estimate turned all the control path's noise at vpl into frequency with Kvco over the low-frequency gain from vctrl to vpl. That holds for noise that moves the tail current, which the ring cells and the replica share, because such noise acts like a change of vctrl. The replica's own devices, the servo amplifier with its level shifters, and the swing line vlow move vpl with the ring's tails unchanged, and the ring follows that change of vpl more steeply. The estimate had never been compared with a transient of the ring, so the replica, which is the largest control-path source, was counted short at every corner.

The vpl_step deck (benches/vpl_step.sp) now shows it. At the lock point, with the ring, its bias and its ten converters as in the oscillator deck, it steps vlow by 5 mV at the replica and its level shifter and back, and times the ring before, during and after the step. In the model bench at ff in a checkout of 0db631e (`signoff sim signoff/ketzo.toml model --corner ff -j 1`, schematic, band 3 at 0.962 V), vpl moved by -0.306 mV and the ring by +1.744 MHz, -5.69 GHz/V, against the estimate's 3.11 GHz/V (Kvco 581 MHz/V over a gain of 0.187). The vpl_conversion row read 1.83 against 0.9 to 1.1, and the jitter estimate still read 9.12 ps.

## Fix

The estimate now converts the replica, servo and vlow groups with the ring's own sensitivity to vpl, measured with the five cells' vpl forced by a source and stepped by the change that the servo made, and keeps Kvco over dvpl/dvctrl for the groups that move the tails. On the same circuits (checkout of 2e264fd, same command) the forced step gave -5.83 GHz/V, the servo's step 0.976 times that, and the jitter at ff rose to 12.77 ps, the replica's part from 5.36 to 10.05 ps and the servo's from 1.73 to 3.24 ps. That misses the specification's 12 ps.

At 1 MHz the replica's static tail, fine tail and load carried 25%, 21% and 11% of the noise power at vpl. The replica is now twice a ring cell, every device at twice the width and the same length, so it carries twice a cell's current at the same current density, and the relative power of its own noise halves. A replica of larger area at the same current would not carry the cell's current: a tail at twice the width and length carried 7 to 16% more than the ring's tail, and a two-by-two stack of ring tails 7 to 10% less, at the ff, tt and ss corners at fixed gate voltages (a scratch operating point of the devices alone), and the servo would set the ring's swing off by that ratio. In the checkout of 5109ccb (same command at ff, and the vco bench at ss), the jitter at ff is 10.29 ps (replica 6.78 ps, servo 3.11 ps), the vpl_conversion row 1.011, the calibration room at ff -1.18% against -1.16%, and at ss the least servo pole 65.4 MHz against 66.4 MHz and band 7 at 1.2 V 974.0 MHz. In the CI run of cce2bb4 (schematic and model) the jitter is 9.28, 9.74 and 10.29 ps at tt, ss and ff, the vpl_conversion row 1.013, 0.995 and 1.011, and the power at tt 14.50 mW against 13.69 mW in the CI run of 3dbf861, so the replica's second cell current costs about 0.8 mW. The supply_jitter stretch row at ss rose from 49.9 to 101.9 ps, because the model's supply gain there sits near zero (-2.5 MHz/V) and a small shift doubles it. The row's worst figure, at ff, fell from 3394.8 to 3255.0 ps. Every other figure of a listed miss moved by under a tenth. Band 0 at 0.8 V rose by 1.3, 0.9 and 2.2% at tt, ss and ff and band 7 at 1.2 V by about 0.5% against the CI run of 3dbf861 (vco bench, schematic); why the wider replica raises the ring's frequency was not looked into.
