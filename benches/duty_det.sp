KETZO duty_det at 800 MHz
.include "${header}"
.include "${netlist}"

* supplies, the detector on its own
vdet vdd 0 ${vdd}
vdrive vdd_drive 0 ${vdd}

* phase through a kit inverter, high for ${duty} % of the period
vphase phase_source 0 pulse(${vdd} 0 0 60p 60p ${low_time} 1250p)
xphp ph phase_source vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphn ph phase_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 50 MHz reference through a kit inverter, rising at 10 ns and every 20 ns after
vref ref_source 0 pulse(${vdd} 0 10n 100p 100p 10n 20n)
xrefp ref ref_source vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn ref ref_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut ph ref duty_hi vdd 0 duty_det

* held start
* The averages start 5 % of duty on the wrong side, as after a trim step, and the output latch
* holds the wrong decision.
${held}

.option method=trap
.control
tran 25p 645n
meas tran t_rise when v(ph)=${half} rise=400
meas tran t_fall when v(ph)=${half} fall=400
meas tran t_next when v(ph)=${half} rise=401
meas tran decision find v(duty_hi) at=635n
meas tran supply avg i(vdet) from=400n to=640n
.endc
.end
