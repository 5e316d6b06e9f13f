KETZO control window centre and the shift that fast's fall leaves
.include "${header}"
.include "${netlist}"
.temp ${temp}

* supplies and codes
vbias vddbias 0 ${vdd}
vring vdd 0 ${vdd}
ven en 0 ${vdd}
vband0 band0 0 ${band0}
vband1 band1 0 ${band1}
vband2 band2 0 ${band2}

* fast high through calibration, then falling with a 100 ps edge
vfast fast 0 pwl(0 ${vdd} ${fastfall} ${vdd} ${fastedge} 0)

* vctrl, moved onto vmid below as the preset puts it there
vcontrol vctrl 0 dc 1.0

* reference, with the pump's share sunk in a diode like the pump's own
xbias en fast iref_ring iref_cp vddbias 0 bias_ref
xcpdiode iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias under test
xringbias vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vddbias 0 ring_bias

* ring load
* Five cells with their inputs on vdd and vlow sit in one switched state and load vbn, vbs and vlow
* like the running ring without oscillating. Cell 0 returns its tail current through vtail.
vloadgate vpl 0 0
xcell0 vdd vlow c0p c0n vbn vbs vpl vdd tail0 ring_cell
xcell1 vdd vlow c1p c1n vbn vbs vpl vdd 0 ring_cell
xcell2 vdd vlow c2p c2n vbn vbs vpl vdd 0 ring_cell
xcell3 vdd vlow c3p c3n vbn vbs vpl vdd 0 ring_cell
xcell4 vdd vlow c4p c4n vbn vbs vpl vdd 0 ring_cell
vtail tail0 0 0

.control
set wr_singlescale
set wr_vecnames

* put vctrl on vmid with fast high, in a fixed number of passes
repeat 2
op
let vmid_guess = v(vmid)
alter vcontrol dc = vmid_guess
end
op
let window_vmid = v(vmid)
let window_vctrl = v(vctrl)
let window_tail = abs(i(vtail))
print window_vmid window_vctrl window_tail

* let fast fall and the filtered lines settle
stop after ${points}
tran ${step} ${stop} 0 ${maxstep}
wrdata ${wave} i(vtail) v(vmid) v(vbs) v(vlow) v(vbn) v(fast)
echo "@done"
.endc
.end
