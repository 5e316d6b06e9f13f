* KETZO top level

.subckt ketzo_pll ref en fast lf_preset n0 n1 n2 n3 n4 band0 band1 band2 dtrim0 dtrim1 dtrim2 dtrim3
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 fb phase_err duty_hi vctrl vdd vss

* reference currents and ring bias
xbias en fast iref_ring iref_cp vdd vss bias_ref
xrb vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vdd vss ring_bias

* ring, placed 0 4 1 3 2
xring o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vbs vlow vdd vss ring_core

* converters: k reads (okp, okn), k+5 reads (okn, okp)
xconv0 o0p o0n dtrim0 dtrim1 dtrim2 dtrim3 ph0 tap0 vdd vss cml2cmos
xconv1 o1p o1n dtrim0 dtrim1 dtrim2 dtrim3 ph1 tap1 vdd vss cml2cmos
xconv2 o2p o2n dtrim0 dtrim1 dtrim2 dtrim3 ph2 tap2 vdd vss cml2cmos
xconv3 o3p o3n dtrim0 dtrim1 dtrim2 dtrim3 ph3 tap3 vdd vss cml2cmos
xconv4 o4p o4n dtrim0 dtrim1 dtrim2 dtrim3 ph4 tap4 vdd vss cml2cmos
xconv5 o0n o0p dtrim0 dtrim1 dtrim2 dtrim3 ph5 tap5 vdd vss cml2cmos
xconv6 o1n o1p dtrim0 dtrim1 dtrim2 dtrim3 ph6 tap6 vdd vss cml2cmos
xconv7 o2n o2p dtrim0 dtrim1 dtrim2 dtrim3 ph7 tap7 vdd vss cml2cmos
xconv8 o3n o3p dtrim0 dtrim1 dtrim2 dtrim3 ph8 tap8 vdd vss cml2cmos
xconv9 o4n o4p dtrim0 dtrim1 dtrim2 dtrim3 ph9 tap9 vdd vss cml2cmos

* tap 0 clocks the divider and feeds the duty detector
xdiv tap0 n0 n1 n2 n3 n4 en fb vdd vss divider
xduty tap0 ref duty_hi vdd vss duty_det

* taps 1 to 9 carry exact dummies of the same loads
xdivload1 tap1 vdd vss divider_load
xdivload2 tap2 vdd vss divider_load
xdivload3 tap3 vdd vss divider_load
xdivload4 tap4 vdd vss divider_load
xdivload5 tap5 vdd vss divider_load
xdivload6 tap6 vdd vss divider_load
xdivload7 tap7 vdd vss divider_load
xdivload8 tap8 vdd vss divider_load
xdivload9 tap9 vdd vss divider_load
xdutyload1 tap1 vdd vss duty_det_load
xdutyload2 tap2 vdd vss duty_det_load
xdutyload3 tap3 vdd vss duty_det_load
xdutyload4 tap4 vdd vss duty_det_load
xdutyload5 tap5 vdd vss duty_det_load
xdutyload6 tap6 vdd vss duty_det_load
xdutyload7 tap7 vdd vss duty_det_load
xdutyload8 tap8 vdd vss duty_det_load
xdutyload9 tap9 vdd vss duty_det_load

* detector, pump and filter
xpfd ref fb up upb dn dnb phase_err vdd vss pfd
xcp up upb dn dnb vctrl lf_preset vmid en iref_cp vdd vss chargepump
xlf vctrl vss loopfilter

.ends ketzo_pll
