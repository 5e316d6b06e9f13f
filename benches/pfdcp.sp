KETZO detector and pump check
.include "${header}"
.include "${netlist}"

* two-inverter clock driver
.subckt pfdcp_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfdcp_driver

* supplies and controls
.param vstart=1.0
vsupply vdd 0 {vdd}
venable en 0 {vdd}
vfast fast 0 0
vpreset lf_preset 0 0

* reference and feedback clocks
vref ref_source 0 pulse(0 {vdd} ${first} ${edge} ${edge} ${high} ${period})
vfb fb_source 0 pwl(${fb_points})
xdriveref ref_source ref vdd 0 pfdcp_driver
xdrivefb fb_source fb vdd 0 pfdcp_driver

* detector, pump and filter
xbias en fast iref_ring iref_cp vdd 0 bias_ref
xpfd ref fb up upb dn dnb phase_err vdd 0 pfd
xcp up upb dn dnb vctrl lf_preset vmid en iref_cp vdd 0 chargepump
xlf vctrl 0 loopfilter
.ic v(vctrl)={vstart} v(xlf.vc1)={vstart}

* ring bias, the source of vmid and the load of iref_ring and vctrl
xrb vctrl 0 0 0 en fast iref_ring vbn vbs vlow vmid vdd 0 ring_bias

* logic input on phase_err
xflagp flag_load phase_err vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflagn flag_load phase_err 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* held start
${held}

* KLU took 10% off the run at tt, with the same figures to nine digits
* chgtol is cut from 10 fC to 0.1 fC, so that the step control follows the femtocoulombs of a cycle
.option method=trap klu chgtol=1e-16
.save v(ref) v(fb) v(up) v(dn) ${saved}

.control
set wr_singlescale
set wr_vecnames
foreach level ${levels}
  alterparam vstart=$$level
  reset
  tran ${step} ${stop} 0 ${step}
  let ifilter = ${filter_current}
  wrdata ${wave}_$$level v(ref) v(fb) v(up) v(dn) ifilter
end
.endc
.end
