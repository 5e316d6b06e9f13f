* KETZO ring delay cell

.subckt ring_cell inp inn outp outn vbn vpl vdd vss

* input pair
* LVT at W = 8 keeps gm x R above 2 at the top band, where a W = 4 pair stopped oscillating
xinp outn inp cs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn outp inn cs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail
* four times the vbn diode in ring_bias, L = 0.5 so the current follows vbn rather than vdd
xtail cs vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* triode loads
* W = 5.5 holds vpl between 0.4 and 0.8 V from the bottom band to the top one
xloadp outp vpl vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xloadn outn vpl vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58

* RF-CF feed-forward
* About 7 kOhm and 80 fF put the zero near 300 MHz. The network feeds each input into the output
* that moves the same way and lifts the frequency by about 9% at the same tail current.
xrfp inp fp vss sky130_fd_pr__res_high_po w=0.35 l=6
xcfp fp outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrfn inn fn vss sky130_fd_pr__res_high_po w=0.35 l=6
xcfn fn outn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ends ring_cell
