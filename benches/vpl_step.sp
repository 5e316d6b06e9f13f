KETZO ring frequency against steps of vpl
.include "${header}"
.include "${netlist}"
.temp ${temp}

* supply and codes
vsupply vdd 0 ${vdd}
ven en 0 ${vdd}
vfast fast 0 0
vband0 band0 0 ${band0}
vband1 band1 0 ${band1}
vband2 band2 0 ${band2}
vtrim0 dtrim0 0 0
vtrim1 dtrim1 0 0
vtrim2 dtrim2 0 0
vtrim3 dtrim3 0 ${vdd}

* control voltage through a source resistance
vcontrol vsource 0 ${vctrl}
rsource vsource vctrl 10

* reference, with the pump's share sunk in a diode like the pump's own
xbias en fast iref_ring iref_cp vdd 0 bias_ref
xcpdiode iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* oscillator
* The swing line reaches the replica and its level shifter through a source, so that a step
* there moves vpl alone and leaves the ring's tails where they are.
xringbias vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vdd 0 ring_bias
vswing vlowrep vlow ${swing}
xring o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vbs vlowrep vdd 0 ring_core

* vpl of the five cells forced, or nothing
${force}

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
xdivload0 tap0 vdd 0 divider_load
xdivload1 tap1 vdd 0 divider_load
xdivload2 tap2 vdd 0 divider_load
xdivload3 tap3 vdd 0 divider_load
xdivload4 tap4 vdd 0 divider_load
xdivload5 tap5 vdd 0 divider_load
xdivload6 tap6 vdd 0 divider_load
xdivload7 tap7 vdd 0 divider_load
xdivload8 tap8 vdd 0 divider_load
xdivload9 tap9 vdd 0 divider_load
xdutyload0 tap0 vdd 0 duty_det_load
xdutyload1 tap1 vdd 0 duty_det_load
xdutyload2 tap2 vdd 0 duty_det_load
xdutyload3 tap3 vdd 0 duty_det_load
xdutyload4 tap4 vdd 0 duty_det_load
xdutyload5 tap5 vdd 0 duty_det_load
xdutyload6 tap6 vdd 0 duty_det_load
xdutyload7 tap7 vdd 0 duty_det_load
xdutyload8 tap8 vdd 0 duty_det_load
xdutyload9 tap9 vdd 0 duty_det_load

* held start
${held}

.option method=trap
.options klu
.control
set wr_singlescale
set wr_vecnames
save v(o0p) v(o0n) v(xring.vpl)
tran ${step} ${stop} 0 ${step}
wrdata ${wave} v(o0p) v(o0n) v(xring.vpl)
.endc
.end
