KETZO ring stage spacing under mismatch

* supply, codes and a control voltage near 800 MHz at tt
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vtrim0 dtrim0 0 0
vtrim1 dtrim1 0 0
vtrim2 dtrim2 0 0
vtrim3 dtrim3 0 {vdd}
vcontrol vsource 0 1.0
rsource vsource vctrl 100

* reference and oscillator
xbias en fast iref_ring iref_cp vdd 0 bias_ref
xcpdiode iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xringbias vctrl band0 band1 band2 en iref_ring vbn vlow vmid vdd 0 ring_bias
xring o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vlow vdd 0 ring_core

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

* kick one stage so the ring never sits at its balanced point
.ic v(o0p)={vdd} v(o0n)={vdd-0.45}
.options klu
.tran 10p 22n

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
