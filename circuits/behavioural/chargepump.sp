* Behavioural charge pump

.subckt chargepump up upb dn dnb vctrl lf_preset vmid en iref vdd vss
rdiode iref vss 40k
bpump vss vctrl i = u(v(en,vss)-0.9) * (1 - u(v(lf_preset,vss)-0.9)) * 20u * (u(v(up,vss)-0.9) - u(v(dn,vss)-0.9))
bpreset vctrl vmid i = u(v(lf_preset,vss)-0.9) * v(vctrl,vmid) / 1k
.ends chargepump
