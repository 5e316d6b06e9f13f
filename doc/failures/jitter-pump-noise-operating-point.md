# Pump noise read 0.29 V below the lock point

The pump noise deck (benches/noise_pump.sp) holds vctrl at the lock point through a noiseless resistor while UP and DN are both on. With 1 MOhm there, the net current of UP and DN flows through it (0.31 uA out of vctrl), and the operating point put vctrl at 0.687 V for a hold voltage of 1.0 V. This was seen at tt on the schematic, in a copy of the deck that `ketzo.jitter.pump_noise` wrote for band 3 at 1.0 V, with its noise analyses replaced by `op` and a print of vctrl (build/dev/model/probe/tt/np_op.sp, run alone in ngspice). The pump's noise was therefore read with its output devices 0.29 V away from where they sit in lock, and the operating point needed gmin stepping.

The resistor's value does not enter the noise referred to the probe, because the probe current and the pump's noise current see the same impedance at vctrl. It is now 1 kOhm, and the same copy puts vctrl at 0.9995 V with plain Newton.
