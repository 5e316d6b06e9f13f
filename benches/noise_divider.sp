KETZO divider output stage noise at its switching point
.include "${header}"
.include "${netlist}"
.temp ${temp}

* supply
vsupply vdd 0 ${vdd}
vzero zero 0 0

* output inverter of the divider, loaded by the PFD's fb input
${drive}
xstage stagein fb vdd 0 divider_inv2
xpfd zero fb up upb dn dnb phase_err vdd 0 pfd

.control
set wr_singlescale
set wr_vecnames
${analysis}
.endc
.end
