KETZO divider state with its clock held low
.include "${header}"
.include "${netlist}"

* supply and codes: N = 16, clock low
vsupply vdd 0 ${vdd}
ven en 0 ${vdd}
vclock clk 0 0
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
vn4 n4 0 ${vdd}

xdiv clk n0 n1 n2 n3 n4 en fb vdd 0 divider

.control
op
print all
.endc
.end
