# cml2cmos delay mismatch

The first converter spread its output edges far beyond the 0.9 ps sigma that the spacing budget gives it. In a scratch deck of 20 converters at tt with the kit's mismatch, each pair of converters driven like a ring node (800 MHz sines, 0.45 V per side, 2.2 V/ns differential at the crossing, through 1 kOhm, 30 fF and the tap dummies on every converter), the rising-edge delay had a sigma of 19.7 ps for seed 1 and 13.0 ps for seed 2, around a mean of 585 ps (schematic). Its ten duty cycles spread over 44.7 to 55.4 %.

Timing each internal node in the same deck showed where. The input pair added 2.3 ps, the restoring inverters and the output driver about 2 ps, and the mirror stage with the first restoring inverter all the rest. Its output y is a single-ended node of about 10 fF that swings 1.4 V, driven by 8 to 16 uA, so it slews for about 250 ps, and the current mismatch of the PMOS mirror and of the pair (W 1.5 to 2, L 0.15 to 0.25) moves that slew by a few percent. Larger mirror or pair devices made it worse (13.6 and 25.8 ps), because their capacitance slowed y further.

The mirror stage now has a 32 uA tail and L = 0.3 on both its pair and its mirror, and the input pair is W 6, L 0.5. The same scratch deck then gave 10.7 ps (seed 1) and 9.1 ps (seed 2), and behind the ring the phases bench measures 6.7 to 16.8 ps (doc/converter.md). This is still about ten times the budget, and the figure stays unmet. These other changes were tried in the same deck at seed 1 and were no better:

| Change | Delay sigma | Supply current of 20 converters |
|---|---|---|
| First cut | 19.7 ps | 5.58 mA |
| Mirror stage at 32 uA, L = 0.3 (the present design, with the K4 fixes) | 10.7 ps | 5.84 mA |
| Mirror stage at 48 uA | 10.1 ps | 6.60 mA |
| Input stage at twice the current and half the load resistance, alone and with the 48 uA mirror stage | 10.4 and 9.3 ps | 7.16 mA with both |
| Set-reset latch of NAND gates fed by y and yb in place of the restoring chains | 10.6 ps | 5.26 mA |
| Cross-coupled inverters on y and yb | 24 to 25 ps, or latched | |
| Ring nodes coupled through 50 fF into self-biased inverters (one or two stages) | 10.4 to 12.0 ps, with about 5 ps left from the 10 ns bias settling | 3.98 to 4.02 mA |

Every variant keeps one slew-limited node between the ring and the output, and its delay is half a period. A converter that meets 0.9 ps needs a delay of a few tens of picoseconds at the same relative current mismatch, which takes several times the 330 uW share at these node capacitances.
