KETZO loop filter admittance
.include "${header}"
.include "${netlist}"

* drive vctrl at the centre of the window
vdrive vctrl 0 dc 1.0 ac 1
xlf vctrl 0 loopfilter

.control
${sweeps}
.endc
.end
