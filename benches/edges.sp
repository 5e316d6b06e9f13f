KETZO divider output edge and PFD reset overlap
.include "${header}"
.include "${netlist}"
.temp ${temp}

* supply, codes and loop bias
vsupply vdd 0 ${vdd}
vfast fast 0 0
vzero zero 0 0
vsixteen n4 0 ${vdd}
ven en 0 pwl(0 0 ${en_start} 0 ${en_high} ${vdd})
xbias en fast iref_ring iref_cp vdd 0 bias_ref
xringbias vctrl zero zero zero en fast iref_ring vbn vbs vlow vmid vdd 0 ring_bias

* clock at the lock frequency and the reference, through real source impedances
vclock clocksource 0 pulse(0 ${vdd} 0 ${clock_edge} ${clock_edge} ${clock_high} ${clock_period})
rclock clocksource clk 200
vreference refsource 0 pulse(0 ${vdd} ${ref_delay} 100p 100p ${ref_high} ${ref_period})
rreference refsource ref 100

* divider, PFD, pump and filter
xdivider clk zero zero zero zero n4 en fb vdd 0 divider
xpfd ref fb up upb dn dnb phase_err vdd 0 pfd
vpreset lf_preset 0 0
xpump up upb dn dnb vctrl lf_preset vmid en iref_cp vdd 0 chargepump
xfilter vctrl 0 loopfilter

* held start
${held}

.option method=trap
.control
set wr_singlescale
set wr_vecnames
save v(fb) v(up) v(dn) v(ref)
tran ${step} ${stop} 0 ${step}
wrdata ${wave} v(fb) v(up) v(dn) v(ref)
.endc
.end
