KETZO divider state with its clock high
.include "${header}"
.include "${netlist}"

* supply and codes: N = 16
vsupply vdd 0 ${vdd}
ven en 0 ${vdd}
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
vn4 n4 0 ${vdd}

* a few clock cycles at 800 MHz, stopped while the clock is high
vclock clk 0 pulse(0 ${vdd} ${delay} 50p 50p ${high} ${period})

xdiv clk n0 n1 n2 n3 n4 en fb vdd 0 divider

* start in state 000 with fb low
* Each TSPC output node x floats while the clock is low, so all six are held.
.ic v(xdiv.x1)=0 v(xdiv.x2)=${vdd} v(xdiv.xfb)=${vdd} v(xdiv.xj0)=${vdd} v(xdiv.xj1)=${vdd} v(xdiv.xj2)=${vdd}

.option method=trap
.control
set filetype=ascii
tran ${step} ${stop} ${keep} ${step}
write ${raw}
.endc
.end
