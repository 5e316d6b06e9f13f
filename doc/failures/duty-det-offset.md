# duty_det input offset

The duty_det bench (`signoff sim signoff/ketzo.toml duty_det --corner C`, schematic) finds duty_hi flipping at an offset of -0.60 % at tt, +0.38 % at ss and -0.78 % at ff, against the limit of 0.4 %. The comparator and filters are symmetric, so the offset comes from pulse-width distortion in the input inverters. The true average is driven from node a, which carries two gates, while node b carries one.

Two changes were tried in scratch runs of the same bench with the same models. Neither is in circuits/duty_det.sp.

| Input stage | tt | ss | ff |
|---|---|---|---|
| As drawn | -0.60 % | +0.38 % | -0.78 % |
| Dummy inverter on b | -0.60 % | | |
| Dummy on b, inverters a and b at 1.0/0.42 | +0.26 % | +0.88 % | -0.56 % |
| Dummy on b, every inverter at 1.26/0.42 | beyond +0.5 % | | |

Equal loads on a and b change nothing at tt. The offset depends strongly on the PMOS to NMOS ratio of the inverters (about 1 % for 0.16 um of PMOS width), and that ratio moves between the hot slow and the cold fast corner by more than the limit allows. Sizing alone can't meet 0.4 % at every corner. The input stage needs a structure whose two outputs come from the same edges, for example both filter drivers fed from one pair of cross-coupled complementary inverter chains, so that the inverter skew cancels as it does in cml2cmos.

This is not fixed yet.
