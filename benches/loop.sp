KETZO loop at 800 MHz
.include "${header}"
.include "${netlist}"
.include "${root}/circuits/ketzo_pll.sp"
.include "${root}/benches/loop_driver.sp"

* supplies
vsupply vdd 0 ${vdd}
vdriver vdd_driver 0 ${vdd}

* reference through a real driver
vref ref_source 0 ${ref}
xdriver ref_source ref vdd_driver 0 loop_driver

* codes: N = 16, trim at mid code
ven en 0 ${vdd}
vfast fast 0 ${fast}
vpreset lf_preset 0 0
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
vn4 n4 0 ${vdd}
vband0 band0 0 ${band0}
vband1 band1 0 ${band1}
vband2 band2 0 ${band2}
vtrim0 dtrim0 0 0
vtrim1 dtrim1 0 0
vtrim2 dtrim2 0 0
vtrim3 dtrim3 0 ${vdd}

xpll ref en fast lf_preset n0 n1 n2 n3 n4 band0 band1 band2 dtrim0 dtrim1 dtrim2 dtrim3
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 fb phase_err duty_hi vctrl vdd 0 ketzo_pll

* 30 fF on every phase
cload0 ph0 0 30f
cload1 ph1 0 30f
cload2 ph2 0 30f
cload3 ph3 0 30f
cload4 ph4 0 30f
cload5 ph5 0 30f
cload6 ph6 0 30f
cload7 ph7 0 30f
cload8 ph8 0 30f
cload9 ph9 0 30f

${control_voltage}
* held start
${held}
.option method=trap
${analysis}

.control
set wr_singlescale
set wr_vecnames
${output}
.endc
.end
