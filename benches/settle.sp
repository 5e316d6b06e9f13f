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

* codes
ven en 0 ${vdd}
vfast fast 0 0
vpreset lf_preset 0 0
vband0 band0 0 ${band0}
vband1 band1 0 ${band1}
vband2 band2 0 ${band2}

* bias, detector, pump and filter as transistors
xbias en fast iref_ring iref_cp vdd 0 bias_ref
xrb vctrl band0 band1 band2 en iref_ring vbn vlow vmid vdd 0 ring_bias
xpfd ref fb up upb dn dnb phase_err vdd 0 pfd
xcp up upb dn dnb vctrl lf_preset vmid en iref_cp vdd 0 chargepump
xlf vctrl 0 loopfilter

* fitted oscillator and divider, fb through a real driver
xosc vctrl excess 0 ring_fitted f0=${f0} f1=${f1} f2=${f2} fnom=${fnom} vmid=${vmid} tau=${tau}
xdiv excess fb_source vdd_driver 0 divider_fitted ratio=${ratio} fnom=${fnom}
xfbdriver fb_source fb vdd_driver 0 loop_driver

* preset the filter and the oscillator's state
.ic v(vctrl)=${vstart} v(xlf.vc1)=${vstart} v(xosc.lagged)=${vstart} v(excess)=${excess}

* The reference's breakpoints met a time point 1e-23 s away at ss and stopped the run, so
* breakpoints closer than 0.1 ps are merged.
.options klu method=trap minbreak=1e-13
.save v(ref) v(fb) v(vctrl) v(xlf.vc1) v(excess)
.tran ${step} ${stop} 0 ${step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata ${wave} v(ref) v(fb) v(vctrl) v(xlf.vc1) v(excess)
rusage all
.endc
.end
