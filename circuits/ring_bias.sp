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
* iref is 100 uA. L = 2 for low flicker, and the sinks below copy it at W/L = 40 so that they
* keep 0.1 V of saturation voltage at vctrl = 0.8 V.
xrefdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
xrefoff iref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* V-to-I, vctrl against vmid across rdeg
* The pair runs near weak inversion (W/L = 600 at 190 uA), so its sources sit 0.13 V or more above
* vss at vctrl = 0.8 V and 2/gm is under 6% of rdeg.
xvtoictrl vtop vctrl srcctrl vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 ad=87.0 as=87.0 pd=600.58 ps=600.58
xvtoimid vdd vmid srcmid vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 ad=87.0 as=87.0 pd=600.58 ps=600.58
* I0 is twice iref, about 190 uA, from long sinks for low flicker
xsinkctrl1 srcctrl iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsinkctrl2 srcctrl iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsinkctrl3 srcctrl iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsinkctrl4 srcctrl iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsinkmid1 srcmid iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsinkmid2 srcmid iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsinkmid3 srcmid iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsinkmid4 srcmid iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 6.7 kOhm, so I0 x Rdeg is about 1.26 V, and the same width as the loop filter's R1
xrdeg srcctrl srcmid vss sky130_fd_pr__res_high_po w=0.69 l=13.4

* band mirror
* The diode is wide so that vtop stays above 0.8 V at ss and the vctrl device stays saturated
* at vctrl = 1.2 V. The base is 1.225 times the diode. Frequency grows more slowly than the tail
* current, so band b carries 1.105 to 1.163 times the current of band b - 1, fitted to the tuning
* curves at tt for frequency steps of 1.10. The mirror feeds eight vbn diodes, so every current
* here is eight times a tail's share.
xtopdiode vtop vtop vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116.0 as=116.0 pd=800.58 ps=800.58
xtopoff vtop en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbase mirrorout vtop vdd vdd sky130_fd_pr__pfet_01v8 w=490 l=0.5 ad=142.1 as=142.1 pd=980.6 ps=980.6
xseg1 seg1 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=51.42 l=0.5 ad=14.91 as=14.91 pd=103.4 ps=103.4
xswitch1 mirrorout therm1b seg1 vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.15 ad=2.494 as=2.494 pd=17.78 ps=17.78
xseg2 seg2 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=59.82 l=0.5 ad=17.35 as=17.35 pd=120.2 ps=120.2
xswitch2 mirrorout therm2b seg2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xseg3 seg3 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=70.35 l=0.5 ad=20.4 as=20.4 pd=141.3 ps=141.3
xswitch3 mirrorout therm3b seg3 vdd sky130_fd_pr__pfet_01v8 w=11.7 l=0.15 ad=3.393 as=3.393 pd=23.98 ps=23.98
xseg4 seg4 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=83.82 l=0.5 ad=24.31 as=24.31 pd=168.2 ps=168.2
xswitch4 mirrorout therm4b seg4 vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xseg5 seg5 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=101.5 l=0.5 ad=29.44 as=29.44 pd=203.6 ps=203.6
xswitch5 mirrorout therm5b seg5 vdd sky130_fd_pr__pfet_01v8 w=16.9 l=0.15 ad=4.901 as=4.901 pd=34.38 ps=34.38
xseg6 seg6 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=125.5 l=0.5 ad=36.4 as=36.4 pd=251.6 ps=251.6
xswitch6 mirrorout therm6b seg6 vdd sky130_fd_pr__pfet_01v8 w=20.9 l=0.15 ad=6.061 as=6.061 pd=42.38 ps=42.38
xseg7 seg7 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=159.6 l=0.5 ad=46.29 as=46.29 pd=319.8 ps=319.8
xswitch7 mirrorout therm7b seg7 vdd sky130_fd_pr__pfet_01v8 w=26.6 l=0.15 ad=7.714 as=7.714 pd=53.78 ps=53.78

* mirror cascode
* One cascode holds every mirror output about 0.25 V below vdd, so their current does not
* follow vdd. Its gate sits one PMOS gate voltage below vdd.
xmirrorcasc vbn vcp mirrorout vdd sky130_fd_pr__pfet_01v8 w=800 l=0.5 ad=232.0 as=232.0 pd=1600.58 ps=1600.58
* W = 4 keeps the cascode saturated with vbn at 1.27 V in band 7 at ss
xcpdiode vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* an eighth of iref
xcpsink vcp iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpoff vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbn load
* Seven copies of xvbndiode share the mirror current with it, which raises the pole of vbn under
* the tail gates and cuts the diodes' share of the tail noise. Every copy must keep the size of
* xvbndiode, or the tail current moves by the ratio.
xvbncopy1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbncopy2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbncopy3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbncopy4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbncopy5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbncopy6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbncopy7 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail reference diode
* 1/15 of a ring tail at the same L, so the ratio holds over process
xvbndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* swing reference
* Half of iref through 9.6 kOhm makes 0.45 V at tt, so the swing follows iref x R. The cascode, biased
* from vmid, keeps the sink current off vlow and so off vdd.
xswingsink swingc iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xswingcasc vlow vmid swingc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrswing vdd vlow vss sky130_fd_pr__res_high_po w=0.69 l=19.2

* mid-rail reference
* vmid is one NMOS gate voltage plus half of iref times a resistor, so it does not follow vdd. The
* capacitor holds vmid while the pump presets the filter.
xmidsink midc iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* The sink's drain would otherwise follow vdd through the PMOS diode. The cascode takes its
* gate from vbn because a gate on vmid could not start.
xmidcasc midp vbn midc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* L = 4 for a high output resistance on vmid
xmidpdiode midp midp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmidpout vmid midp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmidpoff midp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3.8 kOhm over a diode near its zero-temperature-coefficient current puts vmid at 1.0 V at tt
xrmid vmid middiode vss sky130_fd_pr__res_high_po w=0.69 l=7.6
xmiddiode middiode middiode vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.8 pF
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
