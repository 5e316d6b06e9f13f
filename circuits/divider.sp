* KETZO programmable divider

* Every flip-flop here is dynamic TSPC logic and holds its state only while
* its clock runs. en low holds the counter in reset without a clock, and the
* prescaler and the output flip-flop take their state from the first clock
* edges after en rises.

* clock input stage
* The first inverter is minimum size to keep the tap load near 2 fF.
* The second drives the three clk-rate flip-flops, about 12 fF.
.subckt divider_clkin clk ck vdd vss
xp1 mid clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 ck mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn2 ck mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends divider_clkin

* TSPC flip-flop core, x is the inverse of d
* x floats while ck is low, so only an inverter beside the core may read it.
.subckt divider_tspc d ck x vdd vss
* input p-latch, minimum n side because it only holds a low
xp1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 a ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharged stage
* b falls while the output stack is already conducting, which pulls x low
* for a moment when d is low. The b device of the output stack is minimum
* and the precharged stack is wider, to keep that dip well above vdd/2.
xp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 b a s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3 s2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* output n-latch
xp4 x b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4 x ck s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 s3 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends divider_tspc

* TSPC core with reset while en is low
.subckt divider_tspcr d ck en x vdd vss
xp1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 a ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 b a s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3 s2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp4 x b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4 x ck s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 s3 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset pull-up on x
* ck is held low during reset, so the output stack is off and the minimum
* device meets no contention.
xpr x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends divider_tspcr

* TSPC core for d = a and b
.subckt divider_tspc_and a b ck x vdd vss
xpa s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb s1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 a1 ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series, so twice the plain core
xna a1 a t vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb t b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3 b1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 b1 a1 s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3 s2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp4 x b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4 x ck s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 s3 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends divider_tspc_and

* TSPC core for d = (a and b and c) or (e and f)
.subckt divider_tspc_fb a b c e f ck x vdd vss
* p network, each series group doubled
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpc m c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpe s1 e m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpf s1 f m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2 a1 ck s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* n network, three in series
xna a1 a t1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb t1 b t2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnc t2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xne a1 e t3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnf t3 f vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3 b1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 b1 a1 s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3 s2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp4 x b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4 x ck s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 s3 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends divider_tspc_fb

* minimum inverter
.subckt divider_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends divider_inv

* inverter of two units, for heavily loaded outputs
.subckt divider_inv2 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends divider_inv2

* counter clock gate, y = not(a or b)
* The a stack matches divider_inv2's drive. The b devices sit next to the rails and carry the
* static enable, so they add no load to a.
.subckt divider_nor2 a b y vdd vss
xpb s b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpa y a s vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends divider_nor2

* three-input NAND, minimum n stack since it switches at half rate
.subckt divider_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc s2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends divider_nand3

* y = not((a or b) and c), p stack doubled
.subckt divider_oai21 a b c y vdd vss
xpa s a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a t vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb y b t vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc t c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends divider_oai21

* Divide by N = 12 + S with a 2/3 prescaler and a six-state Johnson counter.
* The prescaler divides by 3 in S of the six counter states. Only n0, n1 and
* n4 are decoded (S = 2 n1 + n0, or 4 when n4 is set), which covers the codes
* 12 to 16 that the control logic allows.
.subckt divider clk n0 n1 n2 n3 n4 en fb vdd vss

xclkin clk ck vdd vss divider_clkin

* 2/3 prescaler at the clock rate
* While en is low, d1 is held high, so q1 goes high at the next ck edge. The
* counter clock is held low by en itself, so the counter is in reset even with
* the clock stopped. The first ck edge after en rises then starts a fresh cycle.
xd1 q1 q2 en d1 vdd vss divider_oai21
xp1 d1 ck x1 vdd vss divider_tspc
xq1 x1 q1 vdd vss divider_inv2
xp2 q1 mode ck x2 vdd vss divider_tspc_and
xq2 x2 q2 vdd vss divider_inv

* counter clock, rising as q1 falls
* en low forces it low whether or not the clock runs, because with the ring stopped q1 can sit
* low and jck high, and the reset pull-ups in the counter would then fight the output stacks.
xenb en enb vdd vss divider_inv
xjck q1 enb jck vdd vss divider_nor2

* Johnson counter, 000 100 110 111 011 001
* The term (j1 or not j2) sends the unused state 101 to 000.
xj0 j2n jck en xj0 vdd vss divider_tspcr
xq0 xj0 j0 vdd vss divider_inv
xs1n j1 j2n j0 s1n vdd vss divider_oai21
xs1 s1n s1 vdd vss divider_inv
xj1 s1 jck en xj1 vdd vss divider_tspcr
xq1j xj1 j1 vdd vss divider_inv2
xj2 j1 jck en xj2 vdd vss divider_tspcr
xq2j xj2 j2 vdd vss divider_inv
xj2n j2 j2n vdd vss divider_inv
xj1n j1 j1n vdd vss divider_inv

* mode decode
* n0 selects state 100, n1 the states 110 and 111, n4 the four states with
* j1 or j2 set. The counter moves on the edge at which the prescaler samples
* mode, and the next sample comes at least two clock periods later.
xm0 n0 j0 j1n m0n vdd vss divider_nand3
xm1 n1 j0 j1 m1n vdd vss divider_nand3
xm4 j1 j2 n4 m4n vdd vss divider_oai21
xmode m0n m1n m4n mode vdd vss divider_nand3

* output flip-flop
* fb rises on the edge that moves the counter from 110 to 111 and falls on
* the next such move, so it is high for one prescaler cycle. The counter is
* read a whole prescaler cycle after it settles, so only q1, jck and fb
* itself are on one-period paths.
xfbff q1 j1 j2n fb jck ck xfb vdd vss divider_tspc_fb
xfb xfb fb vdd vss divider_inv2

.ends divider

* Load on the clk port, for the taps that do not drive the divider
* The first inverter is the divider's own. Its output mid carries the gates of the second
* inverter as gate-only devices (drains on the rails): with the whole second inverter and
* nothing on ck, ck switched far faster than in the divider and rang under trap integration
* at ff and -40 C, and the oscillator deck took four times the Newton iterations of tt.
.subckt divider_load clk vdd vss
* the divider's first clock inverter, so the tap sees the same gates and Miller charge
xp1 mid clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gates of the second inverter at its own size, the load that mid drives in the divider
xp2 vdd mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn2 vss mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends divider_load
