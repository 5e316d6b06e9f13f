startup deck that holds a bias line on a continuation line
vsupply vdd 0 1.8
xrb vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vdd 0 ring_bias
.ic v(vctrl)=0 v(xlf.vc1)=0
+ v(xrb.vtop)=0.8
.tran 1n 1u
.end
