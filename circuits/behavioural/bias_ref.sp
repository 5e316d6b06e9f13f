* Behavioural bias reference

.subckt bias_ref en fast iref_ring iref_cp vdd vss
bring vdd iref_ring i = 100u*u(v(en,vss)-0.9)
bcp vdd iref_cp i = 20u*u(v(en,vss)-0.9)
.ends bias_ref
