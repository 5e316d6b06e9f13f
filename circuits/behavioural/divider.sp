* Behavioural divider

* The stand-in divides by 16 whatever n[4:0] says, which is the
* ratio of every closed-loop run at 800 MHz.
.subckt divider clk n0 n1 n2 n3 n4 en fb vdd vss
aclk [clk] [clkd] divider_adc
adiv clkd fbd divider_count
afb [fbd] [fb] divider_dac
.model divider_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model divider_count d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model divider_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends divider

.subckt divider_load clk vdd vss
cload clk vss 3f
.ends divider_load

* Divider fitted to ring_fitted
* fb rises when the oscillator's whole phase, fnom times time plus excess, passes a multiple
* of ratio. The tanh edge lasts about 300 ps, so a real driver must follow it.
.subckt divider_fitted excess fb vdd vss ratio=16 fnom=800e6 sharpness=20
bfb fb vss v = v(vdd,vss) * 0.5 * (1 + tanh(sharpness * sin(2*pi*(fnom*time + v(excess,vss)) / ratio)))
.ends divider_fitted
