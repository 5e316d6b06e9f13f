KETZO pump and filter noise referred to a current into vctrl
.include "${header}"
.include "${netlist}"
.temp ${temp}

* supply and codes
vsupply vdd 0 ${vdd}
ven en 0 ${vdd}
vfast fast 0 0
vband0 band0 0 ${band0}
vband1 band1 0 ${band1}
vband2 band2 0 ${band2}
vpreset lf_preset 0 0

* reference, ring bias for vmid and its own vctrl
xbias en fast iref_ring iref_cp vdd 0 bias_ref
xringbias biasctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vdd 0 ring_bias
vbiasctrl biasctrl 0 ${vctrl}

* first guesses for the reference lines
${guess}

* pump with UP and DN both on, as through the reset pulse in lock
vup up 0 ${vdd}
vupb upb 0 0
vdn dn 0 ${vdd}
vdnb dnb 0 0
xpump up upb dn dnb vctrl lf_preset vmid en iref_cp vdd 0 chargepump

* hold vctrl at the lock point
* The hold resistor is noiseless, so the noise referred to the probe is the pump's alone, whatever
* its value. It is low so that the net current of UP and DN moves vctrl by under a millivolt.
vhold hold 0 ${vctrl}
rhold hold vctrl 1k noisy=0
cfilter vctrl 0 30p
iprobe 0 vctrl dc 0 ac 1

* loop filter alone, held the same way
vfilterhold filterhold 0 ${vctrl}
rfilterhold filterhold filter 1g noisy=0
xfilter filter 0 loopfilter
ifilterprobe 0 filter dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
noise v(vctrl) iprobe dec 10 1k 1g
setplot noise1
wrdata ${pump_wave} inoise_spectrum onoise_spectrum
noise v(filter) ifilterprobe dec 10 1k 1g
setplot noise3
wrdata ${filter_wave} inoise_spectrum onoise_spectrum
.endc
.end
