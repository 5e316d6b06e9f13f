# One drift figure for the whole tuning table

The model built the oscillator at -40 and 125 C by scaling every band and every point of the corner's table by one figure, the drift at fixed codes measured at the lock point. The temperature_ramp and cal_room rows stood on that table.

## What showed it

When the ring's tails grew by 1.25 (doc/failures/ring-range-top-ss.md), the lock point at ss moved from band 6 at 1.126 V to band 5 at 0.960 V, and the model bench at ss lost the ramp (vctrl 1.297 V at -40 C after a calibration at 125 C). Scratch runs of the vco bench's own decks at ss, at 125 and -40 C with every code fixed (schematic, frequency from the zero crossings of o0p - o0n), gave these changes from 125 to -40 C:

| Band | 0.8 V | about 1.0 V | 1.2 V |
|---|---|---|---|
| 1 | -15.8% | | -5.4% |
| 5 | -12.6% | -7.7% (0.96 V) | -3.6% |
| 7 | -10.6% | | -1.7% |

The drift depends on vctrl several times more than on the band. The tail's static part and the V-to-I's I0 follow iref, which falls by about a third from 125 to -40 C, while the V-to-I's share (vctrl - vmid) / Rdeg does not, so below vmid the fine current falls faster than iref and above vmid it falls more slowly. One figure at the lock point was too small at 0.8 V and too large at 1.2 V: band 5 at 1.2 V still reaches 819.6 MHz at -40 C, where the scaled table put it below 800 MHz.

The same scratch runs at -40 C show the ring of the low bands at 0.8 V swinging 0.35 to 0.44 V peak to peak across the pair (bands 0 to 2 at tt and ss, band 4 at ss), less than the 0.45 V of the vco bench's full-swing check (vco.check_started), because the swing reference is iref through a resistor and iref is smallest there.

## Fix

The model bench measures the drift at the three table points (0.8, 1.0 and 1.2 V) in the lock band and in band 7, at each end of the range that is not the corner's own temperature, each against its own table at the corner. `Oscillator.drift` takes such a table by band and point, a band between two measured ones takes the straight line between them point by point, and a band outside takes the nearest (`Oscillator.drift_at`, `Oscillator.drifted`). The bands below the lock band take the lock band's drift, since their ring at 0.8 V at -40 C fails the full-swing check. The supply gain is taken from the two supply runs at the lock point as before. tests/test_model.py holds a hand-worked ramp with a drift that falls with vctrl.

## What it gives

The model bench at ss and at tt on 2fd846a with this model (`KETZO_WORKERS=2 signoff sim signoff/ketzo.toml model --corner C -j 1`, model on schematic measurements):

| Figure | ss | tt |
|---|---|---|
| Drift of the lock band to -40 C at 0.8 / 1.0 / 1.2 V | -12.58 / -6.65 / -3.56% (band 5) | -10.48 / -6.88 / -4.67% (band 4) |
| Drift of band 7 to -40 C | -10.52 / -4.62 / -1.64% | -8.81 / -5.45 / -3.66% |
| Drift of the lock band to 125 C | (the corner) | +4.39 / +1.19 / -1.03% |
| Drift of band 7 to 125 C | (the corner) | +1.88 / -1.35 / -3.87% |
| Ramp | lost: calibrated at -40 C in band 6 at 0.942 V, vctrl falls to 0.726 V at 125 C | lost: calibrated at -40 C in band 5 at 0.930 V, vctrl falls to 0.651 V at 125 C |
| cal_room | -1.37% (band 7 below vmid at 125 C) | -2.52% (band 7 above vmid at 125 C) |

The ramp is now lost the other way round. A calibration at -40 C picks the band whose cold frequency at vmid lies nearest 800 MHz, and as the die warms the band's low end rises by 10 to 13% while the fine range below vmid at 125 C is 4 to 5%. The one-figure table had hidden that, because it scaled the low end by the lock point's smaller drift. The faithful table also widens the tuning at -40 C (band 7 tunes 8.9% below vmid there at ss, against 4.3% at 125 C), which the one-figure table gave as the corner's own. The row stays pending with these figures.

## The earlier ring under this model

The model bench at ss with this model on the circuits of 21d3c2a (the ring before its tails grew, in a separate checkout, `KETZO_WORKERS=2 signoff sim signoff/ketzo.toml model --corner ss -j 1`) stopped at its drift deck for band 6 at 0.8 V at -40 C, where the ring swung 0.447 V across the pair, under the full-swing check's 0.45 V, so it gave no row figures. Its other drift decks ran: band 7 moved -12.3, -6.5 and -3.8% at 0.8, 1.0 and 1.2 V from 125 to -40 C, band 6 -7.5 and -4.65% at 1.0 and 1.2 V. Worked by hand from those points and the bench's own table at 125 C, the band search keeps band 7 at either end (at 125 C band 7 counts 66 at vmid against band 6's 61, and at -40 C band 7 counts 61), band 7 still reaches 845 MHz at 1.2 V at -40 C and comes down to 794.7 MHz at 0.8 V at 125 C, so that ring held the ramp at ss under this model too, because 800 MHz sat at the bottom of band 7 at 125 C. The wider tails moved 800 MHz into the middle of band 5 at 125 C, and at -40 C the search then keeps band 6, whose bottom at 125 C (821.9 MHz at 0.8 V) lies above 800 MHz.

## At ff

At ff the model bench (run of .ci/run on a clean clone of a9cf605) measured band 3, the lock band, at +15.16, +6.97 and +0.56% and band 7 at +1.02, -8.55 and -15.87% at 0.8, 1.0 and 1.2 V from -40 to 125 C. Band 7 then runs at 1030.5, 1043.1 and 1040.5 MHz at 125 C, so it no longer rises over the window, and the model cannot solve a lock point in it. In the run of e57a8a4 this stopped the bench. Since a9cf605 the bench prints why, and the temperature ramp and the calibration room give no figure at ff. The same band tunes backwards at the ff_hot_low crossing (doc/crossings.md).
