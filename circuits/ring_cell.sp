* KETZO ring delay cell

.subckt ring_cell inp inn outp outn vbn vbs vpl vdd vss

* input pair
* LVT for gain at 0.45 V of swing. 19 um2 a device (offset near 1.8 mV) is as much gate as the
* 6 mW ring budget carries at 800 MHz. L = 0.38 rather than 0.5 lifts the fine ratio, and it lies
* on the drawing grid.
xinp outn inp cs vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.38 ad=14.5 as=14.5 pd=100.58 ps=100.58
xinn outp inn cs vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.38 ad=14.5 as=14.5 pd=100.58 ps=100.58

* static tail, about 70% of the current
* 4.36 times the vbs diode pair in ring_bias at the same L. Both tails are 1.25 times their first
* split sizes, which lifts band 7 at 1.2 V at ss from 878 to about 985 MHz, 20% above 800 MHz for
* extraction, with the bias lines where they were. vbs is filtered, so its gate load costs
* nothing, and 115 um2 keeps this tail's share of the stage delay spread small.
xtails cs vbs vss vss sky130_fd_pr__nfet_01v8 w=57.5 l=2 ad=16.675 as=16.675 pd=115.58 ps=115.58

* fine tail, about 30% of the current
* 4 times a vbn diode at the same L, 1.25 times its first size like the static tail. It carries
* the tuning, and its small gate keeps the pole of vbn high. L = 1 gives it four times the area
* of L = 0.5 against flicker.
xtailf cs vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* triode loads
* 4 um2 each for a load resistance mismatch near 0.35%, and W/L = 100 holds vpl near 0.5 V at tt
xloadp outp vpl vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloadn outn vpl vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* RF-CF feed-forward
* About 6.9 kOhm and 76 fF put the zero near 300 MHz and lift the frequency by only 0.6% at equal
* tail current. The network speeds the ring only by lowering its swing, so 3.5 kOhm or less with
* 1 pF takes band 0 at 0.8 V at ff under the bench's 0.45 V start check and costs about 1 ps of
* jitter at tt (doc/failures/ring-rfcf-swing.md).
xrfp inp fp vss sky130_fd_pr__res_high_po w=0.35 l=6
xcfp fp outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrfn inn fn vss sky130_fd_pr__res_high_po w=0.35 l=6
xcfn fn outn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ends ring_cell
