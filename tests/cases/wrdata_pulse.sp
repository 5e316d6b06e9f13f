wrdata sample for the measurement tests
* Pulse with 1 ns edges, so v(a) crosses 0.9 V rising at 0.5 and 10.5 ns and falling at 5.5 and 15.5 ns
va a 0 pulse(0 1.8 0 1n 1n 4n 10n)
ra a b 1k
cb b 0 1p

.control
set num_threads=1
tran 1n 20n
set wr_singlescale
set wr_vecnames
wrdata wrdata_pulse.txt v(a) v(b)
.endc
.end
