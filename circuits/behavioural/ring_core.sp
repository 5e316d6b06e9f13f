* Behavioural ring

* one stage: a limited first-order lag whose rate follows vbn
.subckt ring_cell inp inn outp outn vbn vpl vdd vss
bstate vss state i = 4.7e-3 * v(vbn,vss) * (tanh(3*v(inp,inn)/0.45) - v(state))
cstate state vss 1p
rstate state vss 1g
boutp outp vss v = v(vdd,vss) - 0.225*(1 - v(state))
boutn outn vss v = v(vdd,vss) - 0.225*(1 + v(state))
.ends ring_cell

.subckt ring_core o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vlow vdd vss
x0 o4n o4p o0p o0n vbn vlow vdd vss ring_cell
x1 o0p o0n o1p o1n vbn vlow vdd vss ring_cell
x2 o1p o1n o2p o2n vbn vlow vdd vss ring_cell
x3 o2p o2n o3p o3n vbn vlow vdd vss ring_cell
x4 o3p o3n o4p o4n vbn vlow vdd vss ring_cell
.ends ring_core
