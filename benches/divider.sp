KETZO divider check
.include "${header}"
.include "${netlist}"

* two-inverter driver
.subckt divider_bench_driver in out vdd_first vdd_last vss
xp1 mid in vdd_first vdd_first sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 out mid vdd_last vdd_last sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends divider_bench_driver

* supplies
vsupply vdd 0 ${vdd}
vdivider vdd_divider 0 ${vdd}
vlast vdd_last 0 ${vdd}
vlastdummy vdd_last_dummy 0 ${vdd}
vlastbare vdd_last_bare 0 ${vdd}

* clock into the divider, the dummy and an open driver
* The open driver gives the charge of the driver alone, so the difference to
* each loaded driver is the charge taken by its load.
vclock clock_source 0 pulse(0 ${vdd} ${delay} 60p 60p ${high} ${period})
xdrive clock_source clk vdd vdd_last 0 divider_bench_driver
xdrivedummy clock_source clk_dummy vdd vdd_last_dummy 0 divider_bench_driver
xdrivebare clock_source clk_bare vdd vdd_last_bare 0 divider_bench_driver
xdummy clk_dummy vdd 0 divider_load

* enable through the same driver
venable enable_source 0 pulse(0 ${vdd} ${enable_at} 100p 100p 1 2)
xdriveenable enable_source en vdd vdd 0 divider_bench_driver

* divider under test, code bits tied to the rails
xdut clk ${n0} ${n1} ${n2} ${n3} ${n4} en fb vdd_divider 0 divider

* PFD input on fb
xfbp fb_load fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfbn fb_load fb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* held start
${held}

.option method=trap
.tran ${step} ${stop} 0 ${step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata ${wave} v(clk) v(fb) v(en) i(vdivider) i(vlast) i(vlastdummy) i(vlastbare)
.endc
.end
