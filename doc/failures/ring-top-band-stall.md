# Ring stalls at high tail current

A ring of cells with a W = 4 um LVT input pair stopped oscillating at 500 uA of tail current and settled with every node near 1.6 V. It was seen in a scratch deck at tt with the tail fed from an ideal current into a diode, the replica servo in place, vlow fixed at vdd - 0.45 V and 30 fF on each ring node for the converters (schematic).

The cause is the stage gain. The load resistance falls as 1/I while gm of the pair grows only as the square root of I, and the RF-CF network loads the output, so gm x R fell to about 1 near the top band.

The pair was widened to W = 8 um. The same deck then oscillated at 2.1 GHz with 500 uA, and the top band at ss keeps its gain.
