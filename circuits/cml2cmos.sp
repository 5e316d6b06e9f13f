* KETZO CML-to-CMOS converter

* steered trim cell
* The sink goes to xn when the bit is high, which raises the duty cycle,
* and to xp when it is low, so the total current never depends on the code.
.subckt cml2cmos_trimcell bit bitb xn xp nb vss w=0.42
* same length as the bias diode, so the ratio holds over corners
* A 0.42 um sink is 1/29 of the diode, about 0.4 uA.
xs src nb vss vss sky130_fd_pr__nfet_01v8 w={w} l=2 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
xa xn bit src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb xp bitb src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cml2cmos_trimcell

* bit inverter
.subckt cml2cmos_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cml2cmos_inv

.subckt cml2cmos inp inn dtrim0 dtrim1 dtrim2 dtrim3 out tap vdd vss

* local bias, about 11 uA
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=98
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair on resistor loads, so the two inputs see the same low-gain drains
xm1 xn inp t1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 xp inn t1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 12 k each for a 0.36 V swing
xrl1 top xn vss sky130_fd_pr__res_high_po w=0.35 l=11.7
xrl2 top xp vss sky130_fd_pr__res_high_po w=0.35 l=11.7
* The shared 5 k drops the output common mode to about 1.4 V, so the second pair keeps its drains low enough to pull y near ground.
xrc vdd top vss sky130_fd_pr__res_high_po w=0.35 l=4.9
* three bias units, about 33 uA
xt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* trim bits and their inverses
xi0 dtrim0 db0 vdd vss cml2cmos_inv
xi1 dtrim1 db1 vdd vss cml2cmos_inv
xi2 dtrim2 db2 vdd vss cml2cmos_inv
xi3 dtrim3 db3 vdd vss cml2cmos_inv

* binary-weighted steering
xu0 dtrim0 db0 xn xp nb vss cml2cmos_trimcell w=0.42
xu1 dtrim1 db1 xn xp nb vss cml2cmos_trimcell w=0.84
xu2 dtrim2 db2 xn xp nb vss cml2cmos_trimcell w=1.68
xu3 dtrim3 db3 xn xp nb vss cml2cmos_trimcell w=3.36

* differential to single-ended, y is the inverse of inp
xm3 y xp t2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 d4 xn t2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The mirror output is cut to 0.45 of the diode, so that the slow pull-down of y through
* the tail and the mirror pull-up cross the first inverter at equal delays.
xm6 y d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* restore full swing
* The first inverter is skewed up, because y swings from about 0.3 V to vdd.
xp7 z1 y vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn7 z1 y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp8 z2 z1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn8 z2 z1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase output into 35 fF
xp9 out z2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn9 out z2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap beside it, into about 15 fF
xp10 tap z2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn10 tap z2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwout out vss 5f
cwtap tap vss 5f

.ends cml2cmos
