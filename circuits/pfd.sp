* KETZO phase-frequency detector

* plain inverter
.subckt pfd_inv in out vdd vss wn=0.42 wp=0.84 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pfd_inv

* always-on transmission gate, one inverter delay for the complementary output path
.subckt pfd_pass a b vdd vss
xp a vss b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn a vdd b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pfd_pass

.subckt pfd_nand2 a b out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pfd_nand2

* edge-set, reset-cleared stage
* The n2 pull-up is gated by n1, so a reset clears the output even while clk is still high.
.subckt pfd_edge clk rst n2 q vdd vss
xp1 a1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 n1 rst a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 n1 rst vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp3 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn2 n2 clk b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3 b2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* weak keeper holds n2 high through the long low phase of clk
xkeep n2 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiq n2 q vdd vss pfd_inv wn=0.84 wp=1.68
.ends pfd_edge

* rising-edge TSPC flip-flop for the error flags
.subckt pfd_dff d clk q vdd vss
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 x clk a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3 b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4 qb clk c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 c y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiq qb q vdd vss pfd_inv
.ends pfd_dff

* 1 ns delay from long-channel inverters
* Delay follows drive strength, so it moves about 0.7 to 1.4 times its typical value over the corners.
.subckt pfd_delay in out vdd vss
xi1 in d1 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.7
xi2 d1 d2 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.7
xi3 d2 d3 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.7
xi4 d3 d4 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.7
xi5 d4 d5 vdd vss pfd_inv
xi6 d5 out vdd vss pfd_inv
.ends pfd_delay

.subckt pfd ref fb up upb dn dnb phase_err vdd vss

* input buffers, matched for both inputs
xbr1 ref refb vdd vss pfd_inv
xbr2 refb refi vdd vss pfd_inv wn=0.84 wp=1.68
xbf1 fb fbb vdd vss pfd_inv
xbf2 fbb fbi vdd vss pfd_inv wn=0.84 wp=1.68

* edge stages
xeu refi rst nup upi vdd vss pfd_edge
xed fbi rst ndn dni vdd vss pfd_edge

* reset path
xrn upi dni rstb0 vdd vss pfd_nand2
xr1 rstb0 rst vdd vss pfd_inv wn=0.84 wp=1.68

* output drivers, true and complement aligned
xou1 nup u1 vdd vss pfd_inv
xou2 u1 u2 vdd vss pfd_inv
xou3 u2 up vdd vss pfd_inv wn=0.84 wp=1.68
xoub1 nup ub1 vdd vss pfd_inv
xoubp ub1 ub2 vdd vss pfd_pass
xoub2 ub2 upb vdd vss pfd_inv wn=0.84 wp=1.68
xod1 ndn d1 vdd vss pfd_inv
xod2 d1 d2 vdd vss pfd_inv
xod3 d2 dn vdd vss pfd_inv wn=0.84 wp=1.68
xodb1 ndn db1 vdd vss pfd_inv
xodbp db1 db2 vdd vss pfd_pass
xodb2 db2 dnb vdd vss pfd_inv wn=0.84 wp=1.68

* error flag, sampled 1 ns after each edge
xdlr refi refd vdd vss pfd_delay
xdlf fbi fbd vdd vss pfd_delay
xany upi dni anyb vdd vss pfd_nor2
xanyi anyb any vdd vss pfd_inv
xfa any refd flaga vdd vss pfd_dff
xfb dni fbd flagfb vdd vss pfd_dff
* retime the fb-side flag onto the delayed ref clock
xfs flagfb refd flagb vdd vss pfd_dff
xor flaga flagb errb vdd vss pfd_nor2
xoi errb phase_err vdd vss pfd_inv wn=0.84 wp=1.68

.ends pfd

.subckt pfd_nor2 a b out vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb out b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pfd_nor2
