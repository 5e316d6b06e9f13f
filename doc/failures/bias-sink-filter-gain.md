# A filter on the sink gate line raises the tuning gain above its pole

An RC filter between the reference diode and the sink gates in ring_bias was meant to keep the diode's noise and bias_ref's output noise out of I0. With it, the gain from vctrl to vpl rose by 46% above the filter's pole (0.294 below 1 kHz, 0.429 at 1 MHz with 2 MOhm, and the same step near 30 kHz with 500 kOhm), and the jitter estimate refuses a path whose gain is not flat below 10 kHz. The noise at vpl itself fell only from 53.8 to 50.8 nV/rtHz at 1 MHz. It was seen on a copy of the estimate's control-path deck (benches/noise_bias.sp) with a `fast` port added, run by `build/dev/quiet/cnoise.py` at tt in band 4 at vctrl = 0.819 V, schematic, with an earlier replica variant in ring_core.

The control-side sinks drain into srcctrl, which follows vctrl. Once the resistor isolates their gate line, their drain-gate overlap couples part of the srcctrl swing onto it, and the sinks' transconductance turns that into current that adds to the V-to-I's. Below the pole the reference diode holds the line and the coupling is gone, so the oscillator's gain has a doublet at the filter pole. More MIM on the line does not cure it, because the line already carries about 10 pF of gate (from the pole with 500 kOhm) and the coupling falls only in proportion to the total.

Filtering only the swing, vmid and cascode-bias sinks (and the vmid-side I0 sinks) kept the gain flat but raised the noise at vpl from 183 to 204 nV/rtHz referred to vctrl at 1 MHz, because the reference diode's noise partly cancels between the I0, swing and vmid paths when every sink shares its line.

The filter was left out, so ring_bias has no `fast` port and every sink gate stays on iref.
