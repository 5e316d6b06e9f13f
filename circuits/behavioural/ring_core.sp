* Behavioural ring

* one stage: a limited first-order lag whose rate follows vbn
.subckt ring_cell inp inn outp outn vbn vbs vpl vdd vss
bstate vss state i = 4.7e-3 * v(vbn,vss) * (tanh(3*v(inp,inn)/0.45) - v(state))
cstate state vss 1p
rstate state vss 1g
boutp outp vss v = v(vdd,vss) - 0.225*(1 - v(state))
boutn outn vss v = v(vdd,vss) - 0.225*(1 + v(state))
.ends ring_cell

.subckt ring_core o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vbs vlow vdd vss
x0 o4n o4p o0p o0n vbn vbs vlow vdd vss ring_cell
x1 o0p o0n o1p o1n vbn vbs vlow vdd vss ring_cell
x2 o1p o1n o2p o2n vbn vbs vlow vdd vss ring_cell
x3 o2p o2n o3p o3n vbn vbs vlow vdd vss ring_cell
x4 o3p o3n o4p o4n vbn vbs vlow vdd vss ring_cell
.ends ring_core

* Oscillator fitted at the run's corner
* excess is the phase in cycles gained against fnom, one volt a cycle, so that it stays
* a few volts over a whole run and the tolerances of ngspice stay well under a picosecond.
.subckt ring_fitted vctrl excess vss f0=800e6 f1=600e6 f2=0 fnom=800e6 vmid=1.0 tau=1e-9

* servo lag, one pole at tau
bfollow follow vss v = v(vctrl,vss)
rlag follow lagged 1k
clag lagged vss {tau/1k}
* DC path for the operating point, far above the lag's 1 kOhm
rlagdc lagged vss 1e12

* phase integrator, 1 nA into 1 nF for each hertz off fnom
bphase vss excess i = 1n * (f0 + f1*(v(lagged,vss)-vmid) + f2*(v(lagged,vss)-vmid)*(v(lagged,vss)-vmid) - fnom)
cphase excess vss 1n
* DC path for the operating point, a time constant of 1000 s
rphasedc excess vss 1e12
.ends ring_fitted
