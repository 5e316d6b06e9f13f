* Behavioural phase-frequency detector

.subckt pfd ref fb up upb dn dnb phase_err vdd vss
ain [ref fb vdd] [refd fbd one] pfd_adc
aup one refd nul reset upd upbd pfd_flop
adn one fbd nul reset dnd dnbd pfd_flop
aand [upd dnd] reset pfd_and
anul nul pfd_zero
aout [upd upbd dnd dnbd] [up upb dn dnb] pfd_dac
bflag phase_err vss v = 0
.model pfd_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay=200e-12 fall_delay=20e-12)
.model pfd_zero d_pulldown
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends pfd
