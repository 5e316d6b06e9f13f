Resistive divider for the bias noise parser test
* Regenerate bias_noise_divider.log with: ngspice -b bias_noise_divider.sp > bias_noise_divider.log 2>&1
.subckt plainres a b value=1k
rbody a b {value}
.ends plainres
vin in 0 dc 0 ac 1
xtop in out plainres value=1k
xbottom out 0 plainres value=3k
.temp 27
.control
noise v(out) vin dec 1 1e3 1e3 1
print all
noise v(out) vin dec 1 1e6 1e6 1
print all
.endc
.end
