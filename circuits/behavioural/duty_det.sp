* Behavioural duty detector

.subckt duty_det ph ref duty_hi vdd vss
raverage ph average 100k
caverage average vss 10p
bout duty_hi vss v = v(vdd,vss) * u(v(average,vss) - 0.5*v(vdd,vss))
.ends duty_det

.subckt duty_det_load ph vdd vss
cload ph vss 3f
.ends duty_det_load
