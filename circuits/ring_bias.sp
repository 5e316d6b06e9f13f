* KETZO ring bias

.subckt ring_bias vctrl band0 band1 band2 en iref vbn vlow vmid vdd vss

* enable and thermometer decode
* therm<k>b is low when band >= k
xeninv en enb vdd vss ring_bias_inv
xdecode1 band0 band1 band2 therm1b vdd vss ring_bias_nor3
xdecode2 band1 band2 therm2b vdd vss ring_bias_nor2
xdecode3 band1 band0 band2 therm3b vdd vss ring_bias_aoi21
xdecode4 band2 therm4b vdd vss ring_bias_inv
xdecode5 band0 band1 band2 therm5b vdd vss ring_bias_oai21
xdecode6 band2 band1 therm6b vdd vss ring_bias_nand2
xdecode7 band2 band1 band0 therm7b vdd vss ring_bias_nand3

* reference diode for iref
* W/L = 40 puts the sinks below the V-to-I in moderate inversion with 0.1 V of saturation voltage
xrefdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrefoff iref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* V-to-I, vctrl against vmid across rdeg
* The pair runs in weak inversion (W/L = 200 at 20 uA), so its sources sit 0.17 V or more above
* vss at vctrl = 0.8 V and ff, and 2/gm is under 6% of rdeg.
xvtoictrl vtop vctrl srcctrl vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29.0 as=29.0 pd=200.58 ps=200.58
xvtoimid vdd vmid srcmid vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29.0 as=29.0 pd=200.58 ps=200.58
* I0 is iref, one to one
xsinkctrl srcctrl iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkmid srcmid iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 62 kOhm, so I0 x Rdeg is about 1.24 V, and the same width as the loop filter's R1
xrdeg srcctrl srcmid vss sky130_fd_pr__res_high_po w=0.69 l=130

* band mirror
* The diode is wide and L = 0.5 so that vtop stays above 0.75 V at ss and the vctrl device
* stays saturated at vctrl = 1.2 V. The base is 1.375 times the diode, and segment k adds
* 1.10^k - 1.10^(k-1) of the base.
xtopdiode vtop vtop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtopoff vtop en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbase vbn vtop vdd vdd sky130_fd_pr__pfet_01v8 w=55 l=0.5 ad=15.95 as=15.95 pd=110.58 ps=110.58
xseg1 seg1 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58
xswitch1 vbn therm1b seg1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseg2 seg2 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=6.05 l=0.5 ad=1.7545 as=1.7545 pd=12.68 ps=12.68
xswitch2 vbn therm2b seg2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseg3 seg3 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=6.655 l=0.5 ad=1.9299 as=1.9299 pd=13.89 ps=13.89
xswitch3 vbn therm3b seg3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseg4 seg4 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=7.32 l=0.5 ad=2.1228 as=2.1228 pd=15.22 ps=15.22
xswitch4 vbn therm4b seg4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseg5 seg5 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=8.055 l=0.5 ad=2.3359 as=2.3359 pd=16.69 ps=16.69
xswitch5 vbn therm5b seg5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseg6 seg6 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=8.86 l=0.5 ad=2.5694 as=2.5694 pd=18.3 ps=18.3
xswitch6 vbn therm6b seg6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseg7 seg7 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=9.745 l=0.5 ad=2.826 as=2.826 pd=20.07 ps=20.07
xswitch7 vbn therm7b seg7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail reference diode
* a quarter of a ring tail
xvbndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* swing reference
* iref through 21 kOhm makes 0.45 V at tt, so the swing follows iref x R
xswingsink vlow iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrswing vdd vlow vss sky130_fd_pr__res_high_po w=0.69 l=43.4

* mid-rail divider
* A ratio of like resistors keeps vmid at 5/9 of vdd at every corner. About 11 kOhm of source
* resistance and 0.8 pF let the pump preset the filter to vmid in well under 1 us.
xrmidtop vdd vmid vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xrmidbottom vmid vss vss sky130_fd_pr__res_high_po w=0.69 l=52.0
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire loads
cwvbn vbn vss 10f
cwvlow vlow vss 10f
cwvmid vmid vss 10f
cwiref iref vss 10f

.ends ring_bias

* decode gates
.subckt ring_bias_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring_bias_inv

.subckt ring_bias_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring_bias_nor2

.subckt ring_bias_nor3 a b c y vdd vss
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpc y c mid2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring_bias_nor3

.subckt ring_bias_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ring_bias_nand2

.subckt ring_bias_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends ring_bias_nand3

.subckt ring_bias_aoi21 a1 a2 b y vdd vss
xpa1 mid a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpa2 mid a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna1 y a1 stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna2 stack a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring_bias_aoi21

.subckt ring_bias_oai21 a1 a2 b y vdd vss
xpa1 stack a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpa2 y a2 stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna1 y a1 mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna2 y a2 mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ring_bias_oai21
