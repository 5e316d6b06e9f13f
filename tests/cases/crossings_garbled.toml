[[corner]]
name = "ss_cold"
process = ss
vdd = 1.71
