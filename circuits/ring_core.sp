* KETZO ring core with replica servo

.subckt ring_core o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbn vbs vlow vdd vss

* ring, stage 4 crossed into stage 0
xstage0 o4n o4p o0p o0n vbn vbs vpl vdd vss ring_cell
xstage1 o0p o0n o1p o1n vbn vbs vpl vdd vss ring_cell
xstage2 o1p o1n o2p o2n vbn vbs vpl vdd vss ring_cell
xstage3 o2p o2n o3p o3n vbn vbs vpl vdd vss ring_cell
xstage4 o3p o3n o4p o4n vbn vbs vpl vdd vss ring_cell

* replica at twice a ring cell
* The inputs sit at vdd and vlow, the state of a switched ring cell, so repn is the ring's low level.
* Every device is a ring device at twice its width and the same length, so the replica carries
* twice a cell's current at the same current density, and its split tail follows the ring's static
* and fine parts. Its own noise sets the loads of all five cells at once, and twice the devices
* halve that noise's relative power. It carries no RF-CF because it only sets the DC level.
xrepinp repn vdd repcs vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.38 ad=29 as=29 pd=200.58 ps=200.58
xrepinn repp vlow repcs vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.38 ad=29 as=29 pd=200.58 ps=200.58
xreptails repcs vbs vss vss sky130_fd_pr__nfet_01v8 w=115 l=2 ad=33.35 as=33.35 pd=230.58 ps=230.58
xreptailf repcs vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xreploadp repp vpl vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreploadn repn vpl vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* level shifters
* Both inputs drop one NMOS gate voltage so that a PMOS pair can compare them and still
* pull vpl near vss. A PMOS pair at vlow itself has no headroom at ss. 12 um2 a follower,
* because their flicker reaches the swing one for one, and W = 12 lowers their gate voltage so
* that the sinks keep their headroom at ss with the larger swing.
xshiftrep vdd repn shiftrep vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshiftlow vdd vlow shiftlow vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* a tenth of a static tail each, on the filtered line, so that their noise stays off the swing
xshiftrepsink shiftrep vbs vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=2 ad=1.914 as=1.914 pd=13.78 ps=13.78
xshiftlowsink shiftlow vbs vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=2 ad=1.914 as=1.914 pd=13.78 ps=13.78

* amplifier bias
* The amplifier's current is a fixed share of a static tail's, so it follows the band. W = 12.4
* keeps the share that 9.9 had before the tails grew by 1.25.
xampbiasn ampbias vbs vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=2 ad=3.596 as=3.596 pd=25.38 ps=25.38
* W = 24 lowers the diode's gate drive, so that xampbiasn keeps 0.15 V above its saturation
* voltage in band 7 at ss, where vbs sits near 1.0 V
xampbiasp ampbias ampbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Twice the diode. vlow is now 3/8 of vdd below vdd, so the pair's gates sit higher at ss than on
* the old swing, and at W = 16 this device had 0.31 V against 0.46 V of saturation voltage there.
xamptail amptail ampbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* amplifier pair and mirror
* The pair sits in its own well, tied to amptail, to avoid body effect. W = 24 lowers its gate
* drive so that the tail stays saturated at ss, and its gm sets the servo's speed in band 7 at ss.
* W = 8 on the mirror pulls vpl below 0.3 V where band 7 at ss needs it. At L = 1 on the pair
* the servo rang harder, and on the mirror its pole cut the phase margin in band 0.
xampinrep ampdiode shiftrep amptail amptail sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xampinlow vpl shiftlow amptail amptail sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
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

* servo compensation
* About 1 pF makes vpl the servo's dominant pole. With 0.2 or 0.4 pF the servo still rang near
* 500 MHz in the low bands at tt.
* The loads sit near saturation in band 0, so the replica there has a gain near 20 from vpl and
* its own pole near 100 MHz, and without a zero the servo rang near 240 MHz. About 0.5 kOhm in
* series with the capacitor puts a zero near 300 MHz, where the loop gain crosses unity in band 0.
* At 1 kOhm or more the gain above the zero stays too high, and at 5 kOhm with 0.2 pF the servo
* rang again.
xampzero vpl vplc vss sky130_fd_pr__res_high_po w=2.85 l=3
xcvpl vplc vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

.ends ring_core
