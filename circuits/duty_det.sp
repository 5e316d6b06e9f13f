* KETZO duty-cycle detector

* input stage
* Inverter a is the only gate on ph. Inverters p and n drive the two
* averaging filters from complementary nodes, so both filters see the same
* driver and load.
.subckt duty_det_input ph pr nr vdd vss
* minimum size keeps the tap load near 2 fF
xap a ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xan a ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second phase for the inverse path, same size as a
xbp b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* filter drivers, small because each sees only a 100 k resistor
xpp pr a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn pr a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp nr b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnn nr b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends duty_det_input

* dummy with the input load of duty_det
* Inverter a is the detector's own, and node a carries the gates of inverters b and p as
* gate-only devices (drains on the rails). Unloaded copies of the filter drivers switched
* far faster than in the detector and cost Newton iterations at ff and -40 C.
.subckt duty_det_load ph vdd vss
* the detector's inverter a, so the tap sees the same gates and Miller charge
xap a ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xan a ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gates of inverters b and p at their own sizes, the load that a drives in the detector
xbp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn vss a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn vss a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends duty_det_load

* two-section RC average
* The first section sets the 40 ns time constant. The second, four times
* faster, removes the 800 MHz ripple so the sample phase does not matter.
.subckt duty_det_filter in out vss
* 100 k, 279 squares
xr1 in mid vss sky130_fd_pr__res_high_po w=0.35 l=98
* 400 fF
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
* 50 k
xr2 mid out vss sky130_fd_pr__res_high_po w=0.35 l=49
* 200 fF
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends duty_det_filter

* StrongARM comparator, evaluates while clk is high
* o1 falls when vp is above vn.
.subckt duty_det_sa clk vp vn o1 o2 vdd vss
* long input pair for low offset
xi1 x1 vp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2 x2 vn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled latch
xl1 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge
xr1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends duty_det_sa

* NAND2 for the output latch
.subckt duty_det_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb s b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends duty_det_nand2

.subckt duty_det ph ref duty_hi vdd vss

* complementary drives
xin ph pr nr vdd vss duty_det_input

* averages of ph and of its inverse
xfp pr vp vss duty_det_filter
xfn nr vn vss duty_det_filter

* compare on each ref cycle
xsa ref vp vn o1 o2 vdd vss duty_det_sa

* hold the decision through precharge
xq o1 qb duty_hi vdd vss duty_det_nand2
xqb o2 duty_hi qb vdd vss duty_det_nand2

.ends duty_det
