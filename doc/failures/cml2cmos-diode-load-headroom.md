# cml2cmos diode-load headroom

A first stage built as a symmetric OTA (NMOS pair on PMOS diode loads, mirrors onto one output node) did not switch. In a scratch transient at tt (800 MHz, inputs vdd to vdd - 0.45 V) the diode nodes sat at 0.67 to 1.05 V while the tail sat at 0.63 to 0.8 V, so the conducting input device was in triode and the other one never turned off. The supply current was 200 to 270 uA and the duty step was 1 to 3 % a code.

The cause is the input common mode of about vdd - 0.22 V, which puts the tail near 0.8 V, together with a PMOS diode that needs 0.75 to 1.1 V of source-gate voltage at these currents. Longer mirrors (l = 0.3) made it worse.

The fix is a resistor-loaded first pair (12 k each, 5 k shared) and an NMOS pair with a PMOS mirror as the second stage.
