* KETZO ring core with replica servo

.subckt ring_core o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vlow vdd vss

* ring, stage 4 crossed into stage 0
xstage0 o4n o4p o0p o0n vbn vpl vdd vss ring_cell
xstage1 o0p o0n o1p o1n vbn vpl vdd vss ring_cell
xstage2 o1p o1n o2p o2n vbn vpl vdd vss ring_cell
xstage3 o2p o2n o3p o3n vbn vpl vdd vss ring_cell
xstage4 o3p o3n o4p o4n vbn vpl vdd vss ring_cell

* eighth-scale replica
* The inputs sit at vdd and vlow, the state of a switched ring cell, so repn is the ring's low level.
* It carries no RF-CF because it only sets the DC level. Every device is a ring device at W / 8.
xrepinp repn vdd repcs vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.375 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xrepinn repp vlow repcs vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.375 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xreptail repcs vbn vss vss sky130_fd_pr__nfet_01v8 w=1.875 l=0.5 ad=0.5438 as=0.5438 pd=4.33 ps=4.33
xreploadp repp vpl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreploadn repn vpl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* level shifters
* Both inputs drop one NMOS gate voltage so that a PMOS pair can compare them and still
* pull vpl near vss. A PMOS pair at vlow itself has no headroom at ss.
xshiftrep vdd repn shiftrep vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshiftrepsink shiftrep vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshiftlow vdd vlow shiftlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshiftlowsink shiftlow vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier bias
* The amplifier's current is a fixed share of a tail's, so in band 7 at ss every device runs at a
* tail's overdrive. W = 8 on the PMOS diode leaves the NMOS bias device on vbn near saturation there.
xampbiasn ampbias vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xampbiasp ampbias ampbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* twice the diode, with 0.45 V across it at ss in band 7 at vctrl = 1.2 V
xamptail amptail ampbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* amplifier pair and mirror
* The pair sits in its own well, tied to amptail, to avoid body effect. W = 16 lowers its gate
* drive so that amptail stays high enough for the tail source, and W = 8 on the mirror pulls vpl
* below 0.3 V where band 7 at ss needs it.
xampinrep ampdiode shiftrep amptail amptail sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xampinlow vpl shiftlow amptail amptail sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xampmirrora ampdiode ampdiode vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xampmirrorb vpl ampdiode vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
cw0p o0p vss 25f
cw0n o0n vss 25f
cw1p o1p vss 25f
cw1n o1n vss 25f
cw2p o2p vss 25f
cw2n o2n vss 25f
cw3p o3p vss 25f
cw3n o3n vss 25f
cw4p o4p vss 25f
cw4n o4n vss 25f
cwvpl vpl vss 10f

.ends ring_core
