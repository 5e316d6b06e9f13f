KETZO bias path noise at one band and control voltage
.include "${header}"
.include "${netlist}"
.temp ${temp}

* supplies, codes and control
vbias vddbias 0 ${vdd}
vring vdd 0 ${vddring}
ven en 0 ${vdd}
vfast fast 0 0
vband0 band0 0 ${band0}
vband1 band1 0 ${band1}
vband2 band2 0 ${band2}
vcontrol vctrl 0 dc ${vctrl} ac 1

* reference, with the pump's share sunk in a diode like the pump's own
xbias en fast iref_ring iref_cp vddbias 0 bias_ref
xcpdiode iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias under test
xringbias vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vddbias 0 ring_bias

* ring load
* Five cells held in one state load vbn like the running ring without oscillating, so the
* operating point stays put. Cell 0 returns its tail current through vtail.
vloadgate vpl 0 ${vpl}
xcell0 vdd vlow c0p c0n vbn vbs vpl vdd tail0 ring_cell
xcell1 vdd vlow c1p c1n vbn vbs vpl vdd 0 ring_cell
xcell2 vdd vlow c2p c2n vbn vbs vpl vdd 0 ring_cell
xcell3 vdd vlow c3p c3n vbn vbs vpl vdd 0 ring_cell
xcell4 vdd vlow c4p c4n vbn vbs vpl vdd 0 ring_cell
vtail tail0 0 0
htail tailsense 0 vtail 1

.control
op
let tail_current = abs(i(vtail))
let bias_current = abs(i(vbias))
let vbn_op = v(vbn)
let vmid_op = v(vmid)
let vlow_op = v(vlow)
print tail_current bias_current vbn_op vmid_op vlow_op > ${folder}/operating.txt

* contributions at three frequencies
noise v(tailsense) vcontrol dec 1 1e5 1e5 1
print all > ${folder}/noise_1e5.txt
noise v(tailsense) vcontrol dec 1 1e6 1e6 1
print all > ${folder}/noise_1e6.txt
noise v(tailsense) vcontrol dec 1 1e7 1e7 1
print all > ${folder}/noise_1e7.txt

* spectrum for the plot
noise v(tailsense) vcontrol dec 10 1e4 1e8
setplot noise4
set wr_singlescale
set wr_vecnames
wrdata ${spectrum} onoise_spectrum inoise_spectrum

* small-signal lag from vctrl to the tail current
ac dec 20 1e4 1e10
let tail_gain = mag(v(tailsense))
let corner_gain = tail_gain[0] / sqrt(2)
meas ac bias_pole_hz when tail_gain=corner_gain
print bias_pole_hz > ${folder}/pole.txt
echo "@done"
.endc
.end
