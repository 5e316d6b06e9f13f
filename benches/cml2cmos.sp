KETZO cml2cmos at 800 MHz
.include "${header}"
.include "${netlist}"

* supplies, the converter on its own
vconv vdd 0 ${vdd}
vload vdd_load 0 ${vdd}

* CML-like drive, vdd to vdd - 0.45 V with 60 ps edges
vpos pos_source 0 pulse(${low} ${vdd} 0 60p 60p 565p 1250p)
vneg neg_source 0 pulse(${vdd} ${low} 0 60p 60p 565p 1250p)
rpos pos_source inp 300
rneg neg_source inn 300

* trim code
vt0 dtrim0 0 ${bit0}
vt1 dtrim1 0 ${bit1}
vt2 dtrim2 0 ${bit2}
vt3 dtrim3 0 ${bit3}

xdut inp inn dtrim0 dtrim1 dtrim2 dtrim3 out tap vdd 0 cml2cmos

* phase load and the same tap loads as in the PLL
cload out 0 30f
xdivider tap vdd_load 0 divider_load
xdetector tap vdd_load 0 duty_det_load

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 2.5p 12.5n
meas tran t_rise when v(out)=${half} rise=5
meas tran t_fall when v(out)=${half} fall=5
meas tran t_next when v(out)=${half} rise=6
meas tran t_input when v(inp)=v(inn) rise=5
meas tran supply avg i(vconv) from=5n to=10n
wrdata ${wave} v(inp) v(inn) v(out) v(tap)
.endc
.end
