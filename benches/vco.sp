KETZO oscillator at one band and control voltage
.include "${header}"
.include "${netlist}"
.temp ${temp}

* supply and codes
vsupply vdd 0 ${vdd}
ven en 0 ${vdd}
vband0 band0 0 ${band0}
vband1 band1 0 ${band1}
vband2 band2 0 ${band2}
vtrim0 dtrim0 0 0
vtrim1 dtrim1 0 0
vtrim2 dtrim2 0 0
vtrim3 dtrim3 0 ${vdd}
vcontrol vctrl 0 ${vctrl}

* reference, with the pump's share sunk in a diode like the pump's own
xbias en iref_ring iref_cp vdd 0 bias_ref
xcpdiode iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* oscillator
xringbias vctrl band0 band1 band2 en iref_ring vbn vlow vmid vdd 0 ring_bias
xring o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vlow vdd 0 ring_core

* converters, k reads (okp, okn) and k+5 reads (okn, okp)
xconv0 o0p o0n dtrim0 dtrim1 dtrim2 dtrim3 ph0 tap0 vdd 0 cml2cmos
xconv1 o1p o1n dtrim0 dtrim1 dtrim2 dtrim3 ph1 tap1 vdd 0 cml2cmos
xconv2 o2p o2n dtrim0 dtrim1 dtrim2 dtrim3 ph2 tap2 vdd 0 cml2cmos
xconv3 o3p o3n dtrim0 dtrim1 dtrim2 dtrim3 ph3 tap3 vdd 0 cml2cmos
xconv4 o4p o4n dtrim0 dtrim1 dtrim2 dtrim3 ph4 tap4 vdd 0 cml2cmos
xconv5 o0n o0p dtrim0 dtrim1 dtrim2 dtrim3 ph5 tap5 vdd 0 cml2cmos
xconv6 o1n o1p dtrim0 dtrim1 dtrim2 dtrim3 ph6 tap6 vdd 0 cml2cmos
xconv7 o2n o2p dtrim0 dtrim1 dtrim2 dtrim3 ph7 tap7 vdd 0 cml2cmos
xconv8 o3n o3p dtrim0 dtrim1 dtrim2 dtrim3 ph8 tap8 vdd 0 cml2cmos
xconv9 o4n o4p dtrim0 dtrim1 dtrim2 dtrim3 ph9 tap9 vdd 0 cml2cmos

* phase loads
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

* tap loads, the same on every tap
* The sign-off netlist drops divider_load and duty_det_load, which no cell uses, so each tap
* gets their contents here: the divider's clock input and the detector's input stage.
xdivload0 tap0 divclock0 vdd 0 divider_clkin
xdivload1 tap1 divclock1 vdd 0 divider_clkin
xdivload2 tap2 divclock2 vdd 0 divider_clkin
xdivload3 tap3 divclock3 vdd 0 divider_clkin
xdivload4 tap4 divclock4 vdd 0 divider_clkin
xdivload5 tap5 divclock5 vdd 0 divider_clkin
xdivload6 tap6 divclock6 vdd 0 divider_clkin
xdivload7 tap7 divclock7 vdd 0 divider_clkin
xdivload8 tap8 divclock8 vdd 0 divider_clkin
xdivload9 tap9 divclock9 vdd 0 divider_clkin
xdutyload0 tap0 dutytrue0 dutyinverse0 vdd 0 duty_det_input
xdutyload1 tap1 dutytrue1 dutyinverse1 vdd 0 duty_det_input
xdutyload2 tap2 dutytrue2 dutyinverse2 vdd 0 duty_det_input
xdutyload3 tap3 dutytrue3 dutyinverse3 vdd 0 duty_det_input
xdutyload4 tap4 dutytrue4 dutyinverse4 vdd 0 duty_det_input
xdutyload5 tap5 dutytrue5 dutyinverse5 vdd 0 duty_det_input
xdutyload6 tap6 dutytrue6 dutyinverse6 vdd 0 duty_det_input
xdutyload7 tap7 dutytrue7 dutyinverse7 vdd 0 duty_det_input
xdutyload8 tap8 dutytrue8 dutyinverse8 vdd 0 duty_det_input
xdutyload9 tap9 dutytrue9 dutyinverse9 vdd 0 duty_det_input

* kick one stage so the ring never sits at its balanced point
.ic v(o0p)=${vdd} v(o0n)=${low}

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran ${step} ${stop}
wrdata ${wave} v(ph0) v(o0p) v(o0n)
.endc
.end
