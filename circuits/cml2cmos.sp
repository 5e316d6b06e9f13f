* KETZO CML-to-CMOS converter

* steered trim cell
* The sink goes to xn when the bit is high, which raises the duty cycle,
* and to xp when it is low, so the total current never depends on the code.
.subckt cml2cmos_trimcell bit bitb xn xp nb vss w=0.42
* same length as the bias diode, so the ratio holds over corners
* A 0.42 um sink is 1/29 of the diode, about 0.4 uA, sized from runs behind the ring
* at all three corners.
xs src nb vss vss sky130_fd_pr__nfet_01v8 w={w} l=2 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
xa xn bit src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb xp bitb src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cml2cmos_trimcell

* bit inverter
.subckt cml2cmos_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cml2cmos_inv

* NMOS pair on a PMOS mirror, y falls when ip rises
.subckt cml2cmos_d2s ip in y nb vdd vss
* L = 0.3 on pair and mirror for matching, W kept at 2 so that y stays light
xm1 y ip t vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 d in t vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 d d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 y d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three bias units, about 32 uA
* y is slew-limited, so its edge rate turns the mirror's current mismatch into delay. At 16 uA the
* converter's delay sigma was 13 to 20 ps, at 32 uA about 11 ps.
xt t nb vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
.ends cml2cmos_d2s

.subckt cml2cmos inp inn dtrim0 dtrim1 dtrim2 dtrim3 out tap vdd vss

* local bias, about 11 uA
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=98
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair on resistor loads, so the two inputs see the same low-gain drains
* 3 um2 a device for about 2.7 mV of offset sigma, while each ring node still sees only about 10 fF
xm1 xn inp t1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 xp inn t1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 12 k each for a 0.36 V swing
xrl1 top xn vss sky130_fd_pr__res_high_po w=0.35 l=11.7
xrl2 top xp vss sky130_fd_pr__res_high_po w=0.35 l=11.7
* The shared 5 k drops the output common mode to about 1.3 V, so the second pairs keep their drains low enough to pull y near ground.
xrc vdd top vss sky130_fd_pr__res_high_po w=0.35 l=4.9
* three bias units, about 33 uA
xt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* trim bits and their inverses
xi0 dtrim0 db0 vdd vss cml2cmos_inv
xi1 dtrim1 db1 vdd vss cml2cmos_inv
xi2 dtrim2 db2 vdd vss cml2cmos_inv
xi3 dtrim3 db3 vdd vss cml2cmos_inv

* binary weights from repeated unit cells
* With one sink a bit, scaled by width, the 7 to 8 step was 1.4 % at ss against a mean of 0.91 %.
xu0_0 dtrim0 db0 xn xp nb vss cml2cmos_trimcell w=0.42
xu1_0 dtrim1 db1 xn xp nb vss cml2cmos_trimcell w=0.42
xu1_1 dtrim1 db1 xn xp nb vss cml2cmos_trimcell w=0.42
xu2_0 dtrim2 db2 xn xp nb vss cml2cmos_trimcell w=0.42
xu2_1 dtrim2 db2 xn xp nb vss cml2cmos_trimcell w=0.42
xu2_2 dtrim2 db2 xn xp nb vss cml2cmos_trimcell w=0.42
xu2_3 dtrim2 db2 xn xp nb vss cml2cmos_trimcell w=0.42
xu3_0 dtrim3 db3 xn xp nb vss cml2cmos_trimcell w=0.42
xu3_1 dtrim3 db3 xn xp nb vss cml2cmos_trimcell w=0.42
xu3_2 dtrim3 db3 xn xp nb vss cml2cmos_trimcell w=0.42
xu3_3 dtrim3 db3 xn xp nb vss cml2cmos_trimcell w=0.42
xu3_4 dtrim3 db3 xn xp nb vss cml2cmos_trimcell w=0.42
xu3_5 dtrim3 db3 xn xp nb vss cml2cmos_trimcell w=0.42
xu3_6 dtrim3 db3 xn xp nb vss cml2cmos_trimcell w=0.42
xu3_7 dtrim3 db3 xn xp nb vss cml2cmos_trimcell w=0.42
* Three units are always steered to xn. They centre the middle codes, which
* otherwise sit about 1 % low at tt and ff because the restoring pairs do not
* quite average the two chains.
xuc0 vdd vss xn xp nb vss cml2cmos_trimcell w=0.42
xuc1 vdd vss xn xp nb vss cml2cmos_trimcell w=0.42
xuc2 vdd vss xn xp nb vss cml2cmos_trimcell w=0.42

* two mirror-image converters, y is the inverse of inp and yb follows it
* Each y rises through its mirror and falls directly, so each chain alone
* has the same skew in opposite phase and the cross-coupled pairs below
* cancel it at every corner.
xda xp xn y nb vdd vss cml2cmos_d2s
xdb xn xp yb nb vdd vss cml2cmos_d2s

* restore full swing in both chains
* The first inverters are skewed up, because y swings from about 0.35 V to vdd.
xp7 z1 y vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn7 z1 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp7b z1b yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn7b z1b yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp8 z2 z1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn8 z2 z1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp8b z2b z1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn8b z2b z1b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* cross-coupled pairs, minimum size to limit the fight current
xc1p z1b z1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1n z1b z1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p z1 z1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2n z1 z1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3p z2b z2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3n z2b z2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4p z2 z2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc4n z2 z2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase output into 35 fF
xp9 out z2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn9 out z2 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* tap beside it, into about 10 fF
* L = 0.3 keeps the tap edge near the phase edge's rate. A faster tap edge made the
* minimum-size load gates ring under trap integration at ff and -40 C, and each ring cut the time step eightfold.
xp10 tap z2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn10 tap z2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy gates on z2b, equal to the out and tap drivers
* Drains sit on the rails because an unloaded dummy output had the same convergence fault at ff as the fast tap.
xp11 vdd z2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn11 vss z2b vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xp12 vdd z2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn12 vss z2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cwout out vss 5f
cwtap tap vss 5f

.ends cml2cmos
