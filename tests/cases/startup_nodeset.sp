startup deck with a guess on a bias line
vsupply vdd 0 1.8
xrb vctrl band0 band1 band2 en fast iref_ring vbn vbs vlow vmid vdd 0 ring_bias
.nodeset v(vmid)=1.0
.tran 1n 1u
.end
