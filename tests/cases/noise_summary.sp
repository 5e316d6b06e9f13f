Noise summary of a divider of two resistors (1k over 3k)
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 3k
.control
noise v(out) vin dec 1 1meg 1meg 1
print all
.endc
.end
