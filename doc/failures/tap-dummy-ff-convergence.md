# Tap dummies and the cold fast corner

The oscillator deck (benches/vco.sp at band 4 and 1.0 V, ring_core with ring_bias, bias_ref, ten converters and the tap dummies, schematic), in copies run alone in ngspice with `rusage`, took 109 s at ff against 35 s at tt, a ratio of 3.1 where the plan allows 1.5. ngspice `rusage` of the same deck gave 18,538 transient Newton iterations and 129 rejected time points at ff, against 3,387 and none at tt. The converter's own fault of this kind (doc/failures/cml2cmos-ff-convergence.md) was mended earlier. This time it came from the dummies that stand for the divider and the detector on every tap.

divider_load held the divider's whole clock input stage, both inverters, with nothing on the second inverter's output. In the divider that node drives three flip-flops (about 12 fF), but in the dummy it carried only its own junctions, so it switched several times faster than any other node and rang under trap integration at ff and -40 C. Removing the ten divider dummies from the deck brought the ff run to 4,181 iterations with no rejected point. duty_det_load had the same shape on a smaller scale: copies of the filter drivers with no filter behind them (14,711 iterations with only those dummies removed).

Each dummy now keeps the first inverter, whose gate is the tap's load, and carries the gates of the next stage as gate-only devices with their drains on the rails. The node behind the first inverter sees the same gate load as in the block, so the tap sees the same charge. With both dummies changed, the ff deck takes 3,277 transient iterations with no rejected point and 24.9 s of analysis, against 24.9 s at tt, and ph0 moves from 982.71 to 981.99 MHz (-0.07%).

## The hot end at ff

With the new dummies the oscillator deck at ff and 125 C (band 2 at 1.0104 V, 1.89 V, the drift run's hot end) lost its operating point: source stepping failed in every deck variant, ngspice fell back to its transient operating point, the 25 us reference filter stayed uncharged and the ring never started. The vco bench still printed a drift of +2378%, because it timed the ring on zero crossings of o0p - o0n when phase 0 made no edges, and at the balanced point numerical noise crossed zero 23 times. Runs of copies of the deck (schematic) showed the cause: benches/vco.sp skipped gmin stepping with `.option gminsteps=0`, to save time at -40 C, and at 125 C only gmin stepping converges.

| Copy of the deck | Operating point | Ring after 3 ns |
|---|---|---|
| ff, 125 C, as written | source stepping fails, transient fallback | 0.000 V peak to peak |
| ff, 125 C, gmin stepping kept | dynamic gmin stepping converges | 1.23 V |
| ff, -40 C, band 4, as written | source stepping converges, 18 s in all | 0.75 V |
| ff, -40 C, band 4, gmin stepping kept | both gmin methods fail, then source stepping, 29 s in all | 0.75 V |

Two changes mend it. The ngspice runner's first deck variant after a fallback now brings gmin stepping back (ketzo/spice.py), so the fast path stays at -40 C and the hot end converges. The oscillator bench now refuses a run whose ring swings less than 0.45 V peak to peak across o0p and o0n after start-up, in both its frequency and its servo runs, so a ring left off raises an error instead of a frequency (tests/test_vco_started.py).
