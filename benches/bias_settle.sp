KETZO bias path settling from en, band steps and the filter bypass
.include "${header}"
.include "${netlist}"
.temp ${temp}
.options klu

* supplies and control
vbias vddbias 0 ${vdd}
vring vdd 0 ${vddring}
vcontrol vctrl 0 ${vctrl}

* band code, stepped with 100 ps edges while fast is high
vband0 band0 0 ${band0}
vband1 band1 0 ${band1}
vband2 band2 0 ${band2}

* en rises after 0.1 us, fast falls later, both through 1 kOhm with 100 ps edges
ven enraw 0 pwl(0 0 ${enrise} 0 ${enedge} ${vdd})
ren enraw en 1k
vfast fastraw 0 pwl(0 ${vdd} ${fastfall} ${vdd} ${fastedge} 0)
rfast fastraw fast 1k

* reference and bias under test
xbias en fast iref_ring iref_cp vddbias 0 bias_ref
xcpdiode iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xringbias vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vddbias 0 ring_bias

* ring load, five cells held in one state
* Cell 0 returns its tail current through vtail.
vloadgate vpl 0 ${vpl}
xcell0 vdd vlow c0p c0n vbn vbs vpl vdd tail0 ring_cell
xcell1 vdd vlow c1p c1n vbn vbs vpl vdd 0 ring_cell
xcell2 vdd vlow c2p c2n vbn vbs vpl vdd 0 ring_cell
xcell3 vdd vlow c3p c3n vbn vbs vpl vdd 0 ring_cell
xcell4 vdd vlow c4p c4n vbn vbs vpl vdd 0 ring_cell
vtail tail0 0 0

* Gear rather than trap, because trap rings on i(vtail) at the short steps that resolve a band step.
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${maxstep}
wrdata ${wave} v(vbn) v(vbs) v(vmid) v(vlow) i(vtail) v(band0) v(band1) v(band2) v(en) v(fast)
echo "@done"
.endc
.end
