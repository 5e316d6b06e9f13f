KETZO ring stage spacing under mismatch

* supply, codes and a control voltage near 800 MHz at tt
* Band 5 at 1.07 V runs at 800 MHz at tt. At 0.975 V, the codes of the ring before its servo
* was compensated on vpl, it now runs near 771 MHz.
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
vband0 band0 0 {vdd}
vband1 band1 0 0
vband2 band2 0 {vdd}
vtrim0 dtrim0 0 0
vtrim1 dtrim1 0 0
vtrim2 dtrim2 0 0
vtrim3 dtrim3 0 {vdd}
vcontrol vsource 0 1.07
rsource vsource vctrl 100

* reference and oscillator
xbias en fast iref_ring iref_cp vdd 0 bias_ref
xcpdiode iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xringbias vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vdd 0 ring_bias
xring o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vbs vlow vdd 0 ring_core

* converters with their phase and tap loads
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

* held start of band 5, as mismatch_held() in ketzo/benches/phases.py writes it
.ic v(o0p)={vdd} v(o0n)={vdd-0.45} v(o1p)={vdd} v(o1n)={vdd-0.45} v(o2p)={vdd} v(o2n)={vdd-0.45}
.ic v(o3p)={vdd} v(o3n)={vdd-0.45} v(o4p)={vdd-0.45} v(o4n)={vdd} v(xconv0.xn)={vdd-0.8} v(xconv0.xp)={vdd-0.3}
.ic v(xconv0.z1)={vdd} v(xconv0.z1b)=0 v(xconv0.z2)=0 v(xconv0.z2b)={vdd} v(ph0)={vdd} v(tap0)={vdd}
.ic v(xdivload0.mid)=0 v(xdutyload0.a)=0 v(xconv1.xn)={vdd-0.8} v(xconv1.xp)={vdd-0.3} v(xconv1.z1)={vdd} v(xconv1.z1b)=0
.ic v(xconv1.z2)=0 v(xconv1.z2b)={vdd} v(ph1)={vdd} v(tap1)={vdd} v(xdivload1.mid)=0 v(xdutyload1.a)=0
.ic v(xconv2.xn)={vdd-0.8} v(xconv2.xp)={vdd-0.3} v(xconv2.z1)={vdd} v(xconv2.z1b)=0 v(xconv2.z2)=0 v(xconv2.z2b)={vdd}
.ic v(ph2)={vdd} v(tap2)={vdd} v(xdivload2.mid)=0 v(xdutyload2.a)=0 v(xconv3.xn)={vdd-0.8} v(xconv3.xp)={vdd-0.3}
.ic v(xconv3.z1)={vdd} v(xconv3.z1b)=0 v(xconv3.z2)=0 v(xconv3.z2b)={vdd} v(ph3)={vdd} v(tap3)={vdd}
.ic v(xdivload3.mid)=0 v(xdutyload3.a)=0 v(xconv4.xn)={vdd-0.3} v(xconv4.xp)={vdd-0.8} v(xconv4.z1)=0 v(xconv4.z1b)={vdd}
.ic v(xconv4.z2)={vdd} v(xconv4.z2b)=0 v(ph4)=0 v(tap4)=0 v(xdivload4.mid)={vdd} v(xdutyload4.a)={vdd}
.ic v(xconv5.xn)={vdd-0.3} v(xconv5.xp)={vdd-0.8} v(xconv5.z1)=0 v(xconv5.z1b)={vdd} v(xconv5.z2)={vdd} v(xconv5.z2b)=0
.ic v(ph5)=0 v(tap5)=0 v(xdivload5.mid)={vdd} v(xdutyload5.a)={vdd} v(xconv6.xn)={vdd-0.3} v(xconv6.xp)={vdd-0.8}
.ic v(xconv6.z1)=0 v(xconv6.z1b)={vdd} v(xconv6.z2)={vdd} v(xconv6.z2b)=0 v(ph6)=0 v(tap6)=0
.ic v(xdivload6.mid)={vdd} v(xdutyload6.a)={vdd} v(xconv7.xn)={vdd-0.3} v(xconv7.xp)={vdd-0.8} v(xconv7.z1)=0 v(xconv7.z1b)={vdd}
.ic v(xconv7.z2)={vdd} v(xconv7.z2b)=0 v(ph7)=0 v(tap7)=0 v(xdivload7.mid)={vdd} v(xdutyload7.a)={vdd}
.ic v(xconv8.xn)={vdd-0.3} v(xconv8.xp)={vdd-0.8} v(xconv8.z1)=0 v(xconv8.z1b)={vdd} v(xconv8.z2)={vdd} v(xconv8.z2b)=0
.ic v(ph8)=0 v(tap8)=0 v(xdivload8.mid)={vdd} v(xdutyload8.a)={vdd} v(xconv9.xn)={vdd-0.8} v(xconv9.xp)={vdd-0.3}
.ic v(xconv9.z1)={vdd} v(xconv9.z1b)=0 v(xconv9.z2)=0 v(xconv9.z2b)={vdd} v(ph9)={vdd} v(tap9)={vdd}
.ic v(xdivload9.mid)=0 v(xdutyload9.a)=0 v(xconv0.y)=0.2 v(xconv0.yb)={vdd} v(xconv1.y)=0.2 v(xconv1.yb)={vdd}
.ic v(xconv2.y)=0.2 v(xconv2.yb)={vdd} v(xconv3.y)=0.2 v(xconv3.yb)={vdd} v(xconv4.y)={vdd} v(xconv4.yb)=0.2
.ic v(xconv5.y)={vdd} v(xconv5.yb)=0.2 v(xconv6.y)={vdd} v(xconv6.yb)=0.2 v(xconv7.y)={vdd} v(xconv7.yb)=0.2
.ic v(xconv8.y)={vdd} v(xconv8.yb)=0.2 v(xconv9.y)=0.2 v(xconv9.yb)={vdd} v(xringbias.xdecode1.mid1)={vdd} v(xringbias.xdecode1.mid2)={vdd}
.ic v(xringbias.therm1b)=0 v(xringbias.xdecode2.mid)={vdd} v(xringbias.therm2b)=0 v(xringbias.xdecode3.mid)={vdd} v(xringbias.xdecode3.stack)=0 v(xringbias.therm3b)=0
.ic v(xringbias.xdecode5.mid)=0 v(xringbias.xdecode5.stack)=0.45 v(xringbias.therm5b)=0 v(xringbias.xdecode6.mid)={vdd-0.45} v(xringbias.therm6b)={vdd} v(xringbias.xdecode7.mid1)={vdd-0.45}
.ic v(xringbias.xdecode7.mid2)=0 v(xringbias.therm7b)={vdd}
.nodeset v(xbias.vnb)=0.8 v(xbias.vpb)={vdd-1.25} v(xbias.vpbf)={vdd-1.25} v(xbias.vpc)={vdd-1.45} v(xbias.vnc)=1.05 v(xbias.vg)={vdd-1.2}
.nodeset v(xbias.vpsum)={vdd-1.2} v(xbias.vns)=0.8 v(xbias.vrset)=0.9 v(xbias.amps)=0.23 v(iref_ring)=0.66 v(vbn)=0.95
.nodeset v(vbs)=0.87 v(vmid)=1 v(vlow)={vdd-0.45} v(xringbias.vtop)=0.8 v(xringbias.vcp)={vdd-1.3} v(xringbias.swingon)=0.0015
.nodeset v(xring.vpl)=0.55 v(xring.repn)={vdd-0.45} v(xring.repp)={vdd} v(xring.repcs)={vdd-0.8} v(xring.shiftrep)={vdd-1.35} v(xring.shiftlow)={vdd-1.35}
.nodeset v(xring.ampbias)={vdd-1.2} v(xring.amptail)={vdd-0.2} v(xring.ampdiode)=0.7

.options klu
.tran 10p 22n

* bounded by a count of time points, twice the 2200 that a 10 ps step takes to 22 ns, and a thousand more
.control
stop after 5400
run
.endc

* period over four cycles, well after start-up
.meas tran first when v(o0p)=v(o0n) rise=1 td=10n
.meas tran last when v(o0p)=v(o0n) rise=5 td=10n
.meas tran period_ps param='(last-first)/4*1e12'

* time every ring crossing in the same window, phase k = okp for k < 5 and o(k-5)n after
.meas tran t0 when v(o0p)=v(o0n) rise=2 td=10n
.meas tran t1 when v(o1p)=v(o1n) rise=2 td=10n
.meas tran t2 when v(o2p)=v(o2n) rise=2 td=10n
.meas tran t3 when v(o3p)=v(o3n) rise=2 td=10n
.meas tran t4 when v(o4p)=v(o4n) rise=2 td=10n
.meas tran t5 when v(o0n)=v(o0p) rise=2 td=10n
.meas tran t6 when v(o1n)=v(o1p) rise=2 td=10n
.meas tran t7 when v(o2n)=v(o2p) rise=2 td=10n
.meas tran t8 when v(o3n)=v(o3p) rise=2 td=10n
.meas tran t9 when v(o4n)=v(o4p) rise=2 td=10n

* spacing of each phase to the next, folded into one period, less a tenth of it
.meas tran spacing0_ps param='((t1-t0)*1e12-period_ps*floor((t1-t0)*1e12/period_ps))-period_ps/10'
.meas tran spacing1_ps param='((t2-t1)*1e12-period_ps*floor((t2-t1)*1e12/period_ps))-period_ps/10'
.meas tran spacing2_ps param='((t3-t2)*1e12-period_ps*floor((t3-t2)*1e12/period_ps))-period_ps/10'
.meas tran spacing3_ps param='((t4-t3)*1e12-period_ps*floor((t4-t3)*1e12/period_ps))-period_ps/10'
.meas tran spacing4_ps param='((t5-t4)*1e12-period_ps*floor((t5-t4)*1e12/period_ps))-period_ps/10'
.meas tran spacing5_ps param='((t6-t5)*1e12-period_ps*floor((t6-t5)*1e12/period_ps))-period_ps/10'
.meas tran spacing6_ps param='((t7-t6)*1e12-period_ps*floor((t7-t6)*1e12/period_ps))-period_ps/10'
.meas tran spacing7_ps param='((t8-t7)*1e12-period_ps*floor((t8-t7)*1e12/period_ps))-period_ps/10'
.meas tran spacing8_ps param='((t9-t8)*1e12-period_ps*floor((t9-t8)*1e12/period_ps))-period_ps/10'
.meas tran spacing9_ps param='((t0-t9)*1e12-period_ps*floor((t0-t9)*1e12/period_ps))-period_ps/10'
.meas tran spacing_rms_ps param='sqrt((spacing0_ps**2+spacing1_ps**2+spacing2_ps**2+spacing3_ps**2+spacing4_ps**2+spacing5_ps**2+spacing6_ps**2+spacing7_ps**2+spacing8_ps**2+spacing9_ps**2)/10)'

* The stage delay scales with the period, so the figure is scaled to 800 MHz (1250 ps).
.meas tran spacing_rms_800_ps param='spacing_rms_ps*1250/period_ps'
.end
