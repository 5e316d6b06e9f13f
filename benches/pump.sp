KETZO pump currents into a held control voltage
.include "${header}"
.include "${netlist}"

* supplies and codes
vsupply vdd 0 ${vdd}
ven en 0 ${vdd}
vfast fast 0 0
vpreset lf_preset 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* detector outputs, UP on first
vup up 0 ${vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 ${vdd}

* pump with its own reference and the ring bias that makes vmid
xbias en fast iref_ring iref_cp vdd 0 bias_ref
xrb vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vdd 0 ring_bias
xcp up upb dn dnb vctrl lf_preset vmid en iref_cp vdd 0 chargepump
vhold vctrl 0 ${vctrl}

* first guesses for the reference lines
${guess}

.control
op
let up_current = i(vhold)
print up_current
alter vup dc=0
alter vupb dc=${vdd}
alter vdn dc=${vdd}
alter vdnb dc=0
op
let down_current = -i(vhold)
print down_current
.endc
.end
