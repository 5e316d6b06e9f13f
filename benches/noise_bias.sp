KETZO control and bias path noise referred to vctrl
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
vcontrol vctrl 0 dc ${vctrl} ac 1

* reference, with the pump's share sunk in a diode like the pump's own
xbias en fast iref_ring iref_cp vdd 0 bias_ref
xcpdiode iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias and ring
xringbias vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vdd 0 ring_bias
xring o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vbs vlow vdd 0 ring_core

* ring nodes held at one switched state
* .noise ignores .ic, so sources hold every cell switched, and the ring loads vbn and vpl as it
* does while running. The replica and its servo stay free and drive vpl.
${ring}

* first guesses for the reference lines
${guess}

.control
set wr_singlescale
set wr_vecnames

* spectra at vpl and vbn
noise v(xring.vpl) vcontrol dec 10 1k 1g
setplot noise1
wrdata ${vpl_wave} inoise_spectrum onoise_spectrum
noise v(vbn) vcontrol dec 10 1k 1g
setplot noise3
wrdata ${vbn_wave} inoise_spectrum onoise_spectrum

* every device's noise at vpl, one frequency a run
* The tables go to files because ngspice's warnings can land inside a line of the log.
${summaries}
.endc
.end
