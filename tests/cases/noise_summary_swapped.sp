Noise summary of a divider of two resistors (3k over 1k)
vin in 0 dc 0 ac 1
r1 in out 3k
r2 out 0 1k
.control
noise v(out) vin dec 1 1meg 1meg 1
print all
.endc
.end
