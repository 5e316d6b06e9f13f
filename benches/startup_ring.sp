KETZO ring and divider from power-on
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

* static codes, band 4, middle trim and N = 16
* Codes come from logic on the same supply, so the high bits follow its ramp.
vband0 band0raw 0 0
rband0 band0raw band0 1k
vband1 band1raw 0 0
rband1 band1raw band1 1k
vband2 band2raw 0 ${high}
rband2 band2raw band2 1k
vtrim0 dtrim0raw 0 0
rtrim0 dtrim0raw dtrim0 1k
vtrim1 dtrim1raw 0 0
rtrim1 dtrim1raw dtrim1 1k
vtrim2 dtrim2raw 0 0
rtrim2 dtrim2raw dtrim2 1k
vtrim3 dtrim3raw 0 ${high}
rtrim3 dtrim3raw dtrim3 1k
vn0 n0raw 0 0
rn0 n0raw n0 1k
vn1 n1raw 0 0
rn1 n1raw n1 1k
vn2 n2raw 0 0
rn2 n2raw n2 1k
vn3 n3raw 0 0
rn3 n3raw n3 1k
vn4 n4raw 0 ${high}
rn4 n4raw n4 1k

* reference held low, as before the sequencer releases the loop
vref refraw 0 0
rref refraw ref 1k

* bias, ring, pump and filter as in ketzo_pll
xbias en fast iref_ring iref_cp vdd 0 bias_ref
xrb vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vdd 0 ring_bias
xring o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vbs vlow vdd 0 ring_core
xpfd ref fb up upb dn dnb phase_err vdd 0 pfd
xcp up upb dn dnb vctrl lf_preset vmid en iref_cp vdd 0 chargepump
xlf vctrl 0 loopfilter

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

* tap loads, with the divider itself on tap 0
xdiv tap0 n0 n1 n2 n3 n4 en fb vdd 0 divider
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

* kick
* The simulated ring is symmetric and rests at its balanced point, where a chip starts from its own
* noise. One charge kick into o0p stands in for that noise.
ikick 0 o0p pulse(0 ${kick} ${kickat} 10p 10p 40p 1)

* ring start detector, read only by the stop conditions
* It reads the ring after en and while fb is low, so that the count of fb edges below starts on a
* rising edge.
bstarted started 0 v=(time > ${enat} && v(fb) < ${level}) ? abs(v(o0p) - v(o0n)) : 0

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames

* Run to the kick, or to a ring that starts on its own before it, then stop on each fb edge until
* the last one needed. Every stop is bounded by the same count of time points, and a run that meets
* it ends the loop.
stop after ${points}
stop when time > ${kickat}
stop when v(started) > ${startlevel}
tran ${step} ${stop} 0 ${maxstep}
let rises = 0
while rises < ${fbedges}
  if time[length(time)-1] ge ${stop}
    break
  end
  if length(time) ge ${points}
    break
  end
  delete all
  stop after ${points}
  stop when v(fb) > ${level}
  resume
  let rises = rises + 1
  if rises lt ${fbedges}
    delete all
    stop after ${points}
    stop when v(fb) < ${level}
    resume
  end
end

wrdata ${wave} v(ph0) v(fb) v(en) v(o0p) v(o0n) v(vbn) v(vbs) v(vlow) v(vmid) v(xring.vpl) v(vctrl)
echo "@done"
.endc
.end
