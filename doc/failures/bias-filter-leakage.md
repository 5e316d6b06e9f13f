# Gate current drifts the filtered line after fast falls

At ss, vbn drifted by 0.15% over about 100 us after fast fell, so it settled to 0.1% only 23 us after the bypass opened (`signoff sim build/dev/bias/ketzo.toml bias --corner ss`, figure bias_settle_slow_us, schematic, with a PMOS gate capacitor and 4 MOhm in the filter).

Gate current into the filtered line at 125 C flows through the filter resistor. With the bypass closed the resistor is shorted, so the offset only builds up after fast falls, with the filter's own time constant. The PMOS gate capacitor drew most of the current, and the output mirrors' gates the rest.

The filter capacitor is now MIM, which draws no gate current, and the resistor is 2 MOhm, which halves the offset and moves the pole from 3.4 to 6.8 kHz at tt. With the output mirrors at their present size, ss now settles to 0.1% in 12 us after fast falls (same command), and tt and ff settle at once. The noise at 1 MHz did not change.
