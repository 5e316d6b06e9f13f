* The cells of bench vco
* ring_core
.subckt ring_cell inp inn outp outn vbn vbs vpl vdd vss
xinp outn inp cs vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.38 ad=14.5 as=14.5 pd=100.58 ps=100.58
xinn outp inn cs vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.38 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtails cs vbs vss vss sky130_fd_pr__nfet_01v8 w=57.5 l=2 ad=16.675 as=16.675 pd=115.58 ps=115.58
xloadp outp vpl vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloadn outn vpl vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrfp inp fp vss sky130_fd_pr__res_high_po w=1.41 l=4
xcfp fp outp sky130_fd_pr__cap_mim_m3_1
+ w=10 l=10
xrfn inn fn vss sky130_fd_pr__res_high_po w=1.41 l=4
xcfn fn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ring_cell

* a filter outside the ring cell whose devices share the RF-CF names
.subckt filter in out vss
xrfp in mid vss sky130_fd_pr__res_high_po w=0.35 l=100
xcfp mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrfn mid out vss sky130_fd_pr__res_high_po w=0.35 l=100
xcfn out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends filter
