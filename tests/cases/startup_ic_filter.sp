startup deck that starts the loop filter at 0 V and nothing else
vsupply vdd 0 1.8
xlf vctrl 0 loopfilter
* a comment may name .ic v(vmid)=1 without holding it
.ic v(vctrl)=0 v(xlf.vc1)=0
.tran 1n 1u
.end
