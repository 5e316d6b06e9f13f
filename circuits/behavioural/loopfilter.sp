* Behavioural loop filter

.subckt loopfilter vctrl vss
r1 vctrl vc1 17k
c1 vc1 vss 30p
c2 vctrl vss 0.75p
.ends loopfilter
