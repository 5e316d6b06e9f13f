* KETZO loop filter

.subckt loopfilter vctrl vss

* R1 17 kOhm at the width of Rdeg in ring_bias, so their ratio holds over process
xr1 vctrl vc1 vss sky130_fd_pr__res_high_po w=0.69 l=34.9

* C1 30 pF, four 7.5 pF plates
xc1a vc1 vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1
xc1b vc1 vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1
xc1c vc1 vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1
xc1d vc1 vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1

* C2 0.75 pF
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* estimated wire load
cwvctrl vctrl vss 20f

.ends loopfilter
