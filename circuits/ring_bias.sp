* KETZO ring bias

.subckt ring_bias vctrl band0 band1 band2 en fast iref vbn vbs vlow vmid vdd vss

* enable and thermometer decode
* therm<k>b is low when band >= k
xeninv en enb vdd vss ring_bias_inv
xfastinv fast fastb vdd vss ring_bias_inv
xfastinv2 fastb fastd vdd vss ring_bias_inv
xfastinv3 fastd fastbd vdd vss ring_bias_inv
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
* vss at vctrl = 0.8 V. Its 2/gm is about two thirds of rdeg, which is why the tuning compresses at
* the window ends.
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
* About 0.6 kOhm, with the same width as the loop filter's R1. The fine tails take about 0.3 of
* the tail current, so the V-to-I swings most of its I0 for the whole tail's tuning. At 1.2 kOhm
* band 7 at 125 C lacked the tuning to hold a calibration at tt and ss, and the jitter was
* higher. The cost is the servo pole at ss, about 66 MHz here against 73 MHz at 1.2 kOhm.
xrdeg srcctrl srcmid vss sky130_fd_pr__res_high_po w=0.69 l=1.2

* band mirror
* At W = 400 the gate load on vtop held the servo pole in band 7 at ss near 55 MHz. At W = 200
* vtop sits near 0.73 V at tt, so the vctrl device nears the edge of saturation at 1.2 V and the
* tuning compresses there. The base is 1.14 times the diode, lowered from 1.225 when the ring's tails
* grew by 1.25, so that band 0 at 0.8 V stays near 525 MHz at ff. Frequency grows more slowly than
* the tail current, so band b carries 1.113 to 1.163 times the current of band b - 1, fitted to the
* tuning curves of an earlier ring at tt for frequency steps of 1.10. Band 7 carries only 1.131
* times band 6, because its half step set the calibration room at 125 C at ff, and band 7 at 1.2 V
* still reaches about 970 MHz at ss. The static mirror below copies every width at half.
xtopdiode vtop vtop vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
xtopoff vtop en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbase mirrorout vtop vdd vdd sky130_fd_pr__pfet_01v8 w=228 l=0.5 ad=66.12 as=66.12 pd=456.6 ps=456.6
xseg1 seg1 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=25.71 l=0.5 ad=7.456 as=7.456 pd=52 ps=52
xswitch1 mirrorout therm1b seg1 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
xseg2 seg2 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=29.91 l=0.5 ad=8.674 as=8.674 pd=60.4 ps=60.4
xswitch2 mirrorout therm2b seg2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xseg3 seg3 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=35.18 l=0.5 ad=10.2 as=10.2 pd=70.93 ps=70.93
xswitch3 mirrorout therm3b seg3 vdd sky130_fd_pr__pfet_01v8 w=5.85 l=0.15 ad=1.696 as=1.696 pd=12.28 ps=12.28
xseg4 seg4 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=41.91 l=0.5 ad=12.15 as=12.15 pd=84.4 ps=84.4
xswitch4 mirrorout therm4b seg4 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xseg5 seg5 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=50.75 l=0.5 ad=14.72 as=14.72 pd=102.1 ps=102.1
xswitch5 mirrorout therm5b seg5 vdd sky130_fd_pr__pfet_01v8 w=8.45 l=0.15 ad=2.45 as=2.45 pd=17.48 ps=17.48
xseg6 seg6 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=62.75 l=0.5 ad=18.2 as=18.2 pd=126.1 ps=126.1
xswitch6 mirrorout therm6b seg6 vdd sky130_fd_pr__pfet_01v8 w=10.45 l=0.15 ad=3.03 as=3.03 pd=21.48 ps=21.48
xseg7 seg7 vtop vdd vdd sky130_fd_pr__pfet_01v8 w=62.2 l=0.5 ad=18.04 as=18.04 pd=124.98 ps=124.98
xswitch7 mirrorout therm7b seg7 vdd sky130_fd_pr__pfet_01v8 w=10.37 l=0.15 ad=3.007 as=3.007 pd=21.32 ps=21.32

* mirror cascode
* One cascode holds every mirror output about 0.25 V below vdd, so their current does not
* follow vdd. Its gate sits one PMOS gate voltage below vdd.
xmirrorcasc vbn vcp mirrorout vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6
* W = 4 keeps the cascode saturated with vbn at 1.27 V in band 7 at ss
xcpdiode vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* an eighth of iref
xcpsink vcp iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpoff vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbn load
* Seven copies of xvbndiode share the mirror current with it, which raises the pole of vbn under
* the tail gates and cuts the diodes' share of the tail noise. L = 1 gives four times the area of
* L = 0.5 against flicker. Every copy must keep the size of xvbndiode, or the tail current moves
* by the ratio.
xvbncopy1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbncopy2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbncopy3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbncopy4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbncopy5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbncopy6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbncopy7 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fine tail reference diode
* 1/3.2 of a fine tail at the same L, so the ratio holds over process
xvbndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* static part
* Half of iref sets the static current, and a copy of the band mirror at half of every width
* scales it with the same thermometer code, so that both parts follow M(band). Its noise does not
* matter because vbs is filtered below.
xstatsink statdiode iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xstatdiode statdiode statdiode vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.0 as=29.0 pd=200.58 ps=200.58
xstatoff statdiode en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstatbase statout statdiode vdd vdd sky130_fd_pr__pfet_01v8 w=114 l=0.5 ad=33.06 as=33.06 pd=228.58 ps=228.58
xstatseg1 sseg1 statdiode vdd vdd sky130_fd_pr__pfet_01v8 w=12.855 l=0.5 ad=3.728 as=3.728 pd=26.29 ps=26.29
xstatswitch1 statout therm1b sseg1 vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xstatseg2 sseg2 statdiode vdd vdd sky130_fd_pr__pfet_01v8 w=14.955 l=0.5 ad=4.337 as=4.337 pd=30.49 ps=30.49
xstatswitch2 statout therm2b sseg2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstatseg3 sseg3 statdiode vdd vdd sky130_fd_pr__pfet_01v8 w=17.59 l=0.5 ad=5.101 as=5.101 pd=35.76 ps=35.76
xstatswitch3 statout therm3b sseg3 vdd sky130_fd_pr__pfet_01v8 w=2.925 l=0.15 ad=0.8483 as=0.8483 pd=6.43 ps=6.43
xstatseg4 sseg4 statdiode vdd vdd sky130_fd_pr__pfet_01v8 w=20.955 l=0.5 ad=6.077 as=6.077 pd=42.49 ps=42.49
xstatswitch4 statout therm4b sseg4 vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xstatseg5 sseg5 statdiode vdd vdd sky130_fd_pr__pfet_01v8 w=25.375 l=0.5 ad=7.359 as=7.359 pd=51.33 ps=51.33
xstatswitch5 statout therm5b sseg5 vdd sky130_fd_pr__pfet_01v8 w=4.225 l=0.15 ad=1.225 as=1.225 pd=9.03 ps=9.03
xstatseg6 sseg6 statdiode vdd vdd sky130_fd_pr__pfet_01v8 w=31.375 l=0.5 ad=9.099 as=9.099 pd=63.33 ps=63.33
xstatswitch6 statout therm6b sseg6 vdd sky130_fd_pr__pfet_01v8 w=5.225 l=0.15 ad=1.515 as=1.515 pd=11.03 ps=11.03
xstatseg7 sseg7 statdiode vdd vdd sky130_fd_pr__pfet_01v8 w=31.1 l=0.5 ad=9.019 as=9.019 pd=62.78 ps=62.78
xstatswitch7 statout therm7b sseg7 vdd sky130_fd_pr__pfet_01v8 w=5.18 l=0.15 ad=1.502 as=1.502 pd=10.94 ps=10.94
xstatcasc vbsd vcp statout vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58.0 as=58.0 pd=400.58 ps=400.58

* static tail reference diodes
* Two of them are 1/3.5 of a static tail at the same L, so the ratio holds over process. They carry
* enough current to settle vbs within the band search's 8 cycles while fast is high.
xvbsdiode1 vbsd vbsd vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=2 ad=1.914 as=1.914 pd=13.78 ps=13.78
xvbsdiode2 vbsd vbsd vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=2 ad=1.914 as=1.914 pd=13.78 ps=13.78
xvbsoff vbsd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbs filter, pole near 8 kHz
* 4 MOhm of res_high_po and about 5 pF of static tail gate keep the reference and the static
* mirror off the tails. A bypass closes while fast is high, so that a band step settles within the
* band search. With a further 2.9 pF of MIM here a band step at ss took 180 ns.
xrvbs1 vbsd vbs1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrvbs2 vbs1 vbs2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrvbs3 vbs2 vbs3 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrvbs4 vbs3 vbs vss sky130_fd_pr__res_high_po w=0.35 l=1000
xbypvbsn vbsd fast vbs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbypvbsp vbsd fastb vbs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* swing reference
* vdd - vswing is 3/8 of vdd, 0.675 V at 1.8 V, from eight equal units, so the swing holds over
* process, temperature and the resistors' spread and scales with vdd. About 20 uA, and 21 kOhm of
* source resistance, so vlow still settles within 1 us through the bypass. The switch sits at
* the bottom so that vlow rises to vdd (no swing) while en is low.
xrswingtop1 vdd swingt1 vss sky130_fd_pr__res_high_po w=0.69 l=22
xrswingtop2 swingt1 swingt2 vss sky130_fd_pr__res_high_po w=0.69 l=22
xrswingtop3 swingt2 vswing vss sky130_fd_pr__res_high_po w=0.69 l=22
xrswingbot1 vswing swingb1 vss sky130_fd_pr__res_high_po w=0.69 l=22
xrswingbot2 swingb1 swingb2 vss sky130_fd_pr__res_high_po w=0.69 l=22
xrswingbot3 swingb2 swingb3 vss sky130_fd_pr__res_high_po w=0.69 l=22
xrswingbot4 swingb3 swingb4 vss sky130_fd_pr__res_high_po w=0.69 l=22
xrswingbot5 swingb4 swingon vss sky130_fd_pr__res_high_po w=0.69 l=22
* about 100 Ohm, a fifth of a percent of the bottom string
xswingon swingon en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vlow filter, pole near 13 kHz
* The divider's noise reaches the frequency one for one through the servo. The capacitor goes to
* vdd so that vdd - vlow, not vlow, holds above the pole, and supply ripple stays off the swing.
* With two of them vlow took 1.16 us to settle at ss.
xrvlow1 vswing vlow1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrvlow2 vlow1 vlow2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrvlow3 vlow2 vlow3 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrvlow4 vlow3 vlow vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcvlow1 vlow vdd sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xbypvlown vswing fast vlow vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbypvlowp vswing fastb vlow vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mid-rail reference
* vmid is 5/9 of vdd across nine equal res_high_po units, so it holds over temperature and needs
* neither iref nor vctrl, which lets the V-to-I start from the pump's preset. It follows vdd on
* purpose. The window's top end is set below vdd (the pump's UP source, and vtop one PMOS gate
* voltage down, which keeps the vctrl device saturated), and its bottom end above vss (the I0
* sinks and the DN source), so the centre should move by about half of a vdd change. It sits
* near 0.95 V at 1.71 V and 1.05 V at 1.89 V.
xmidon midtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrmidtop1 midtop midt1 vss sky130_fd_pr__res_high_po w=1.41 l=8
xrmidtop2 midt1 midt2 vss sky130_fd_pr__res_high_po w=1.41 l=8
xrmidtop3 midt2 midt3 vss sky130_fd_pr__res_high_po w=1.41 l=8
xrmidtop4 midt3 vmidraw vss sky130_fd_pr__res_high_po w=1.41 l=8
xrmidbot1 vmidraw midb1 vss sky130_fd_pr__res_high_po w=1.41 l=8
xrmidbot2 midb1 midb2 vss sky130_fd_pr__res_high_po w=1.41 l=8
xrmidbot3 midb2 midb3 vss sky130_fd_pr__res_high_po w=1.41 l=8
xrmidbot4 midb3 midb4 vss sky130_fd_pr__res_high_po w=1.41 l=8
xrmidbot5 midb4 vss vss sky130_fd_pr__res_high_po w=1.41 l=8

* mid-rail boost while fast is high
* The preset charges the loop filter's 30 pF from vmid through R1, and with 4.4 kOhm of divider
* alone vmid took 2.9 us after en at tt to come within 1%. A second divider of the same ratio at a quarter of the
* resistance joins while fast is high. Its switches are wide so that their drop moves vmid by
* about 1 mV when fast falls. They take fast through two more inverters, whose slow edge on the
* wide gates opens them after the bypass, because on fastb itself their gate charge reached vmid
* and moved it by 38 mV.
xmidfasten midfast1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xmidfastp midfast2 fastbd midfast1 vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xrmidfasttop1 midfast2 midft1 vss sky130_fd_pr__res_high_po w=5.73 l=8
xrmidfasttop2 midft1 midft2 vss sky130_fd_pr__res_high_po w=5.73 l=8
xrmidfasttop3 midft2 midft3 vss sky130_fd_pr__res_high_po w=5.73 l=8
xrmidfasttop4 midft3 vmidraw vss sky130_fd_pr__res_high_po w=5.73 l=8
xrmidfastbot1 vmidraw midfb1 vss sky130_fd_pr__res_high_po w=5.73 l=8
xrmidfastbot2 midfb1 midfb2 vss sky130_fd_pr__res_high_po w=5.73 l=8
xrmidfastbot3 midfb2 midfb3 vss sky130_fd_pr__res_high_po w=5.73 l=8
xrmidfastbot4 midfb3 midfb4 vss sky130_fd_pr__res_high_po w=5.73 l=8
xrmidfastbot5 midfb4 midfb5 vss sky130_fd_pr__res_high_po w=5.73 l=8
xmidfastn midfb5 fastd vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

* vmid filter, pole near 8 kHz
* vmid reaches the tail current through the V-to-I like vctrl does. The bypass is at W = 24 and
* its PMOS sits in its own well on vmidraw, because a switch at mid-rail is weak. At W = 8 with the
* well on vdd, vmid took 2.2 us at ss to come within 1%, and at ss and -40 C, W = 24 on vdd took 3.3 us.
xrvmid1 vmidraw vmid1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrvmid2 vmid1 vmid2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrvmid3 vmid2 vmid3 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrvmid4 vmid3 vmid vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xbypvmidn vmidraw fast vmid vmidraw sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbypvmidp vmidraw fastb vmid vmidraw sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* estimated wire loads
cwvbn vbn vss 10f
cwvbs vbs vss 10f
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
