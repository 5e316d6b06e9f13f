# Pump noise read 0.29 V below the lock point

The pump noise deck (benches/noise_pump.sp) holds vctrl at the lock point through a noiseless resistor while UP and DN are both on. With 1 MOhm there, the net current of UP and DN (19.19 and 19.69 uA at tt) flows through it, and the operating point put vctrl at 0.687 V for a hold voltage of 1.0 V. This was seen in an `op` copy of the deck that the model bench had written at tt (build/dev/model/probe/tt/np_op.sp, schematic, ngspice run by hand). The pump's noise was therefore read with its output devices 0.29 V away from where they sit in lock, and the operating point needed gmin stepping.

The resistor's value does not enter the noise referred to the probe, because the probe current and the pump's noise current see the same impedance at vctrl. It is now 1 kOhm, and the same copy puts vctrl at 0.9995 V with plain Newton.
