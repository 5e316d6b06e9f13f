KETZO bias start from power-on or from vctrl at 0 V
.include "${header}"
.include "${netlist}"
.temp ${temp}

* supply
vsupply vdd 0 ${supply}

* controls through 1 kOhm with 100 ps edges
ven enraw 0 ${en}
ren enraw en 1k
vfast fastraw 0 ${fast}
rfast fastraw fast 1k
vpreset presetraw 0 ${preset}
rpreset presetraw lf_preset 1k

* band 4 and the held detector outputs
* The band bits and the detector's outputs come from logic on the same supply, so they follow its ramp.
vband0 band0raw 0 0
rband0 band0raw band0 1k
vband1 band1raw 0 0
rband1 band1raw band1 1k
vband2 band2raw 0 ${high}
rband2 band2raw band2 1k
vup upraw 0 0
rup upraw up 1k
vupb upbraw 0 ${high}
rupb upbraw upb 1k
vdn dnraw 0 ${dn}
rdn dnraw dn 1k
vdnb dnbraw 0 ${dnb}
rdnb dnbraw dnb 1k

* reference, ring bias and ring core as in ketzo_pll
xbias en fast iref_ring iref_cp vdd 0 bias_ref
xrb vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vdd 0 ring_bias
xring o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vbs vlow vdd 0 ring_core

* ring held in one switched state
* Stage 0's outputs are held through 100 Ohm, one at vdd and one a swing below, so the ring stays
* still and the run stays short. The replica servo that sets vpl reads none of the ring's nodes.
vholdp holdp 0 ${holdhigh}
rholdp holdp o0p 100
vholdn holdn 0 ${holdlow}
rholdn holdn o0n 100

* pump and filter, the only devices on vctrl
xcp up upb dn dnb vctrl lf_preset vmid en iref_cp vdd 0 chargepump
xlf vctrl 0 loopfilter

* filter state
${filter}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
stop after ${points}
tran ${step} ${stop} 0 ${maxstep}
wrdata ${wave} v(vbn) v(vbs) v(vlow) v(vmid) v(xring.vpl) v(vctrl) v(en) v(fast) v(lf_preset) v(vdd) v(o0p) v(o0n)
echo "@done"
.endc
.end
