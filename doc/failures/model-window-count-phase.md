# Band search judged on the least count alone

The model's band search took every count of the 64-cycle window as floor(64 f / (N fref)), the least number of fb edges that the window can hold. The logic's window opens at a falling edge of ref whose phase against fb is not known, so it can hold one fb edge more. The two counts can keep different bands: with band 3 at 780 MHz and band 4 at 815 MHz at vmid, the least counts (62 and 65) keep band 4 and the largest (63 and 66) keep band 3. A temperature ramp that held in the band of the least counts could still be lost in the other, and the temperature_ramp row would not see it.

`window_count` and `band_search` now take `most=True` for the largest count, and `temperature_ramp` searches each end both ways and judges the case nearer a window edge. tests/test_model.py holds one ramp lost on the largest counts and one lost on the least. The calibration room already carries one count in 64 as a term of its own and did not change.
