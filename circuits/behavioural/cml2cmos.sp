* Behavioural CML to CMOS converter

.subckt cml2cmos inp inn dtrim0 dtrim1 dtrim2 dtrim3 out tap vdd vss
bout out vss v = v(vdd,vss) * 0.5 * (1 + tanh(20*v(inp,inn)/0.45))
btap tap vss v = v(vdd,vss) * 0.5 * (1 + tanh(20*v(inp,inn)/0.45))
.ends cml2cmos
