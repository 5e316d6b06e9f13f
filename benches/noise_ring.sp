KETZO ring cell noise at frozen points of the cycle
.include "${header}"
.include "${netlist}"
.temp ${temp}

* supply and bias lines, held at their values in the cycle
vsupply vdd 0 ${vdd}
vbias vbn 0 ${vbn}
vstatic vbs 0 ${vbs}
vload vpl 0 ${vpl}

* stage 0 inputs and stage 1 outputs, held at their values in the cycle
vinp o4n 0 ${o4n}
vinn o4p 0 ${o4p}
vnextp o1p 0 ${o1p}
vnextn o1n 0 ${o1n}

* stage 0, and stage 1 for the RF-CF network that hangs on o0p
xstage0 o4n o4p o0p o0n vbn vbs vpl vdd 0 ring_cell
xstage1 o0p o0n o1p o1n vbn vbs vpl vdd 0 ring_cell
cwirep o0p 0 25f
cwiren o0n 0 25f

* test current into o0p, the noise is referred to it
iprobe 0 o0p dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
${analyses}
.endc
.end
