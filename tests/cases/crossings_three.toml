# three of the four crossings
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"
