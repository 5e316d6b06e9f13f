# duty_det input offset

The duty_det bench (`signoff sim signoff/ketzo.toml duty_det --corner tt`, schematic) finds that duty_hi flips between ph duties of 49.36 % and 49.44 %, an offset of about -0.6 % against the limit of 0.4 %. The comparator and filters are symmetric, so the offset comes from pulse-width distortion in the input inverters. The true average is driven from node a, which carries two gates and has slower edges than node b.

This is not fixed yet. The inverters that drive the two filters must see equal loads on their inputs, for example by adding a matching dummy gate on b, and the sizes of a and b must then be set so that the rise and fall delays of each inverter are equal.
