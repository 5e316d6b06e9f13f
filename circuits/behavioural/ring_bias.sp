* Behavioural ring bias

* vbn carries the tail current relative to band 0 at vmid, so the
* behavioural ring reads it as a number rather than as a gate voltage.
.subckt ring_bias vctrl band0 band1 band2 en fast iref vbn vbs vlow vmid vdd vss
rdiode iref vss 6.5k
* vmid is 5/9 of vdd, as in the transistor block
bmid vmid vss v = v(vdd,vss) * 5 / 9
* the behavioural ring reads vbn alone
bbs vbs vss v = 0
blow vlow vss v = v(vdd,vss) - 0.45
bbn vbn vss v = u(v(en,vss)-0.9) * pow(1.1, u(v(band0,vss)-0.9) + 2*u(v(band1,vss)-0.9) + 4*u(v(band2,vss)-0.9))
+ * max(0.2, 1 + 0.75*(v(vctrl,vss) - v(vmid,vss)))
.ends ring_bias
