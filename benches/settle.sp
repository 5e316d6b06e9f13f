KETZO settling run at 800 MHz, fitted oscillator and divider
.include "${header}"
.include "${netlist}"
.include "${root}/benches/loop_driver.sp"
${behavioural}

* supplies
vsupply vdd 0 ${vdd}
vdriver vdd_driver 0 ${vdd}

* reference through a real driver, started late
vref ref_source 0 pulse(0 ${vdd} ${ref_delay} 50p 50p ${ref_high} ${ref_period})
xrefdriver ref_source ref vdd_driver 0 loop_driver

* ref also clocks the duty detector's comparator in ketzo_pll. Without that load the driver's
* delay here was 41 ps against 45.8 ps in the transistor deck at tt, and the transistor run's
* first edge came 4 to 9 ps off the settled error. The averages are held near mid-supply, and the
* comparator's output latch is left out.
vdutyp dutyp 0 {${vdd}/2+0.01}
vdutyn dutyn 0 {${vdd}/2-0.01}
xdutysa ref dutyp dutyn duty_o1 duty_o2 vdd 0 duty_det_sa

* codes
ven en 0 ${vdd}
vfast fast 0 0
vpreset lf_preset 0 0
vband0 band0 0 ${band0}
vband1 band1 0 ${band1}
vband2 band2 0 ${band2}

* bias, detector, pump and filter as transistors
xbias en fast iref_ring iref_cp vdd 0 bias_ref
xrb vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vdd 0 ring_bias
xpfd ref fb up upb dn dnb phase_err vdd 0 pfd
xcp up upb dn dnb vctrl lf_preset vmid en iref_cp vdd 0 chargepump
xlf vctrl 0 loopfilter

* fitted oscillator and divider, fb through a real driver
xosc vctrl excess 0 ring_fitted f0=${f0} f1=${f1} f2=${f2} fnom=${fnom} vmid=${vmid} tau=${tau}
xdiv excess fb_source vdd_driver 0 divider_fitted ratio=${ratio} fnom=${fnom}
xfbdriver fb_source fb vdd_driver 0 loop_driver

* preset the filter and the oscillator's state
.ic v(vctrl)=${vstart} v(xlf.vc1)=${vstart} v(xosc.lagged)=${vstart} v(excess)=${excess}

* PFD between edges, ref and fb low
.ic v(xpfd.nup)=${vdd} v(xpfd.ndn)=${vdd} v(xpfd.rstb0)=${vdd} v(xpfd.u2)=${vdd} v(xpfd.d2)=${vdd} v(xpfd.anyb)=${vdd}
.ic v(xpfd.xany.m)=${vdd} v(xpfd.xeu.n1)=${vdd} v(xpfd.xeu.a1)=${vdd} v(xpfd.xed.n1)=${vdd} v(xpfd.xed.a1)=${vdd} v(xpfd.xfa.qb)=${vdd}
.ic v(xpfd.xfb.qb)=${vdd} v(xpfd.xfs.qb)=${vdd} v(xpfd.upi)=0 v(xpfd.dni)=0 v(xpfd.rst)=0 v(xpfd.u1)=0
.ic v(xpfd.ub1)=0 v(xpfd.ub2)=0 v(xpfd.d1)=0 v(xpfd.db1)=0 v(xpfd.db2)=0 v(xpfd.any)=0
.ic v(up)=0 v(dn)=0 v(upb)=${vdd} v(dnb)=${vdd}

* the duty detector's comparator precharged, ref low
.ic v(duty_o1)=${vdd} v(duty_o2)=${vdd} v(xdutysa.x1)=${vdd} v(xdutysa.x2)=${vdd}

* The reference's breakpoints met a time point 1e-23 s away at ss and stopped the run, so
* breakpoints closer than 0.1 ps are merged.
.options klu method=trap minbreak=1e-13
.save v(ref) v(fb) v(vctrl) v(xlf.vc1) v(excess)
* time steps: a breakpoint every 50 ps around each ref edge, up to 200 ps between
${grid}
.tran ${step} ${stop} 0 ${step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata ${wave} v(ref) v(fb) v(vctrl) v(xlf.vc1) v(excess)
rusage all
.endc
.end
