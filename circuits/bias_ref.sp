* KETZO bias reference

.subckt bias_ref en fast iref_ring iref_cp vdd vss

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bypass drive, closed while fast is high or en is low
* With en low the closed bypass carries xoffs's pull-up onto the filtered line. A hold-off device
* of its own on vpbf leaked through the 2 MOhm filter at 125 C once the bypass opened, and every
* output current fell by 2.2% at tt and 7.3% at ff.
xbypnorpa bypnor fast vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbypnorpb bypb enb bypnor vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbypnorna bypb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbypnornb bypb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbypinvp byp bypb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbypinvn byp bypb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* constant-gm core, 50 uA a branch
* The branch current slews the filter capacitor within the settling target while the bypass is closed.
* diode side W/L 5.75, long for matching and low lambda
xm1 vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=23 l=4 ad=6.67 as=6.67 pd=46.58 ps=46.58
* four times the diode side, so the resistor carries the gate-voltage difference
xm2 nc2 vnb nres vss sky130_fd_pr__nfet_01v8 w=92 l=4 ad=26.68 as=26.68 pd=184.58 ps=184.58
* W/L = 46 keeps vpb near 0.6 V, which leaves room for the NMOS cascode below it
xm3 pc1 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=2 ad=26.68 as=26.68 pd=184.58 ps=184.58
xm4 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=2 ad=26.68 as=26.68 pd=184.58 ps=184.58
* Cascodes on the two non-diode devices hold their drains still, so the branch current does not follow vdd.
xm2c vpb vnc nc2 vss sky130_fd_pr__nfet_01v8 w=92 l=0.5 ad=26.68 as=26.68 pd=184.58 ps=184.58
xm3c vnb vpc pc1 vdd sky130_fd_pr__pfet_01v8 w=92 l=0.5 ad=26.68 as=26.68 pd=184.58 ps=184.58
* about 2 kOhm, for 50 uA
xrs nres vss vss sky130_fd_pr__res_high_po w=1.41 l=8

* cascode bias
* Both run at a quarter of the branch current. vpc sits about 1.4 V below vdd and vnc about
* 1.1 V above vss.
xpcdiode vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=2 ad=1.334 as=1.334 pd=9.78 ps=9.78
xpcsink vpc vnb vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=4 ad=1.668 as=1.668 pd=12.08 ps=12.08
* vnc comes mostly from a cascoded copy of the branch current. A third of it comes from vdd
* through 150 kOhm, so that vnc is up before the core starts.
xncsource ncc vpb vdd vdd sky130_fd_pr__pfet_01v8 w=23 l=2 ad=6.67 as=6.67 pd=46.58 ps=46.58
xncsourcec vnc vpc ncc vdd sky130_fd_pr__pfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58
xncswitch ncs enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 150 kOhm
xncres ncs vnc vss sky130_fd_pr__res_high_po w=0.35 l=150
xncdiode vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=4 ad=0.638 as=0.638 pd=5.98 ps=5.98

* hold off while en is low
xoffp vpb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffc vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn vnb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffnc vnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up kick
* The kick also pulls vpsum, which then slews the filter capacitor through the closed bypass
* from the start rather than after the amplifier has settled.
* The kick holds on until the core carries most of its current, and two inverters square up
* the sense node so that it lets go sharply. Do not latch it, because a latched kick kept the
* operating point of the oscillator deck from converging at ff.
* The pull-up is long and weak, and the L = 2 sense device outweighs it once vnb nears its final value.
xstp start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsts start vnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstr start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstip startb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstin startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstkp kick startb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstkn kick startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstk vpb kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstks vpsum kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstkc vpc kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference voltage, half of vdd
* Eight equal units, so the ratio holds over process and temperature, at about 12 uA. Half of vdd
* leaves the amplifier's NMOS pair and its tail in saturation at ss, 1.71 V and -40 C, where xmaster's
* gate sits near 0.43 V.
xrefon reftop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrreftop1 reftop reft1 vss sky130_fd_pr__res_high_po w=0.69 l=40
xrreftop2 reft1 reft2 vss sky130_fd_pr__res_high_po w=0.69 l=40
xrreftop3 reft2 reft3 vss sky130_fd_pr__res_high_po w=0.69 l=40
xrreftop4 reft3 vref vss sky130_fd_pr__res_high_po w=0.69 l=40
xrrefbot1 vref refb1 vss sky130_fd_pr__res_high_po w=0.69 l=40
xrrefbot2 refb1 refb2 vss sky130_fd_pr__res_high_po w=0.69 l=40
xrrefbot3 refb2 refb3 vss sky130_fd_pr__res_high_po w=0.69 l=40
xrrefbot4 refb3 vss vss sky130_fd_pr__res_high_po w=0.69 l=40

* amplifier forcing vref across rset
* vrset below vref pulls vg down and turns xmaster further on.
* Every device of the amplifier is saturated at tt, ss and ff at -40 and 125 C, with the tail's
* margin least at ss and -40 C (vds 0.15 V against vdsat 0.08 V). With 4/2 loads and an 8/2 pair,
* ampd sat near 0.33 V and the tail in triode, and the oscillator decks' operating point at ff
* needed source stepping (doc/failures/bias-reference-amplifier-headroom.md).
* pair W/L 16, long for a low offset and wide to run near weak inversion, so amps sits 0.15 to
* 0.31 V above vss, room for the tail
xampinr ampd vrset amps vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xampinv vg vref amps vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* loads W/L 8 lift ampd to 0.42 V at ss and -40 C (0.24 V at 4/2), so the pair keeps 0.2 V over its
* vdsat. L = 1 rather than 16/2 quarters the gate area on ampd, whose mirror pole cost 5 to 7
* degrees of phase margin.
xamploadd ampd ampd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xamploado vg ampd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* amplifier tail, about 26 uA at tt
* The tail takes its bias from a resistor of its own rather than from the core, because with the
* core's vnb the operating point needed source stepping or the transient fallback at 1.75 and 1.85 V.
xtailon tailtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtail tailtop vtail vss sky130_fd_pr__res_high_po w=0.35 l=80
* W/L 9.2 at about 13 uA keeps the diode near weak inversion, so the tail's vdsat is 0.08 to 0.15 V
xtaildiode vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=18.4 l=2 ad=5.336 as=5.336 pd=37.38 ps=37.38
xtailoff vtail enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the diode, at its current density, so the tail stays saturated at amps of 0.15 V
xamptail amps vtail vss vss sky130_fd_pr__nfet_01v8 w=36.8 l=2 ad=10.672 as=10.672 pd=74.18 ps=74.18
* Miller capacitor across xmaster, about 3.3 pF, with 5 kOhm in series to cancel its zero. The
* loop's gain is highest at ff and -40 C, where 0.8 pF from vg to vdd oscillated and 10 pF gave
* 48 degrees of phase margin but slowed the start at ss by 0.4 us. The wider pair raised the unity
* gain, and 1.6 pF left 55 to 73 degrees, so the capacitor grew to keep 77 degrees or more.
xrmiller vg vgmiller vss sky130_fd_pr__res_high_po w=0.35 l=5
xcmiller vgmiller vrset sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xoffg vg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set current
* vref over rset, about 30 uA at tt. W/L = 46 like the core's PMOS, so the summing mirror's devices
* match it.
xmaster vrset vg vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=2 ad=26.68 as=26.68 pd=184.58 ps=184.58
* about 31 kOhm, w = 1.41 for matching
xrset vrset vss vss sky130_fd_pr__res_high_po w=1.41 l=128.3

* summing mirror
* xcopy repeats xmaster's current, and xshare adds a share of the constant-gm current, which rises
* with temperature. Their sum is 51 uA at tt, copied 1:1 twice onto vpsum, the one line that every
* output mirrors.
xcopy vns vg vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=2 ad=26.68 as=26.68 pd=184.58 ps=184.58
* 0.42 of the sum at tt, which balances the ring's drift at fixed codes at 0.8 and 1.2 V from -40
* to 125 C. An eighth left the ring 7 to 9% slow at 125 C.
xshare sharec vpb vdd vdd sky130_fd_pr__pfet_01v8 w=38.99 l=2 ad=11.31 as=11.31 pd=78.56 ps=78.56
xsharec vns vpc sharec vdd sky130_fd_pr__pfet_01v8 w=38.99 l=0.5 ad=11.31 as=11.31 pd=78.56 ps=78.56
xsumdiode vns vns vss vss sky130_fd_pr__nfet_01v8 w=23 l=4 ad=6.67 as=6.67 pd=46.58 ps=46.58
xsumsink vpsum vns vss vss sky130_fd_pr__nfet_01v8 w=23 l=4 ad=6.67 as=6.67 pd=46.58 ps=46.58
xsum vpsum vpsum vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=2 ad=26.68 as=26.68 pd=184.58 ps=184.58
xoffs vpsum en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffns vns enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output gate filter, pole near 7 kHz
* 2 MOhm of res_high_po and 12 pF of MIM to vdd, so vdd ripple reaches the output gates and
* sources alike. A MOS capacitor would be a fifth of the area, but its gate current at 125 C
* drops millivolts across the resistor, and the output current drifts after fast falls.
xrf1 vpsum rf1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrf2 rf1 vpbf vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcf1 vpbf vdd sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcf2 vpbf vdd sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcf3 vpbf vdd sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcf4 vpbf vdd sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* filter bypass
* vpsum sits near 0.6 V, so the NMOS carries the charge. The PMOS takes back part of
* the NMOS charge injection when fast falls.
xbypn vpsum byp vpbf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbypp vpsum bypb vpbf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output mirrors with cascodes
* iref_ring is 100 uA because its own noise passes unfiltered into the ring's I0
xor iref_ringc vpbf vdd vdd sky130_fd_pr__pfet_01v8 w=184 l=2 ad=53.36 as=53.36 pd=368.58 ps=368.58
xorc iref_ring vpc iref_ringc vdd sky130_fd_pr__pfet_01v8 w=184 l=0.5 ad=53.36 as=53.36 pd=368.58 ps=368.58
* iref_cp is 20 uA, as the pump's mirrors expect
xoc iref_cpc vpbf vdd vdd sky130_fd_pr__pfet_01v8 w=36.8 l=2 ad=10.67 as=10.67 pd=74.18 ps=74.18
xocc iref_cp vpc iref_cpc vdd sky130_fd_pr__pfet_01v8 w=36.8 l=0.5 ad=10.67 as=10.67 pd=74.18 ps=74.18

* estimated wire loads
cwring iref_ring vss 10f
cwcp iref_cp vss 10f
cwvpb vpb vss 10f
cwvpsum vpsum vss 10f
cwvg vg vss 10f
cwvpbf vpbf vss 10f
cwvpc vpc vss 10f

.ends bias_ref
