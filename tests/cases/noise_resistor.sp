Current noise of a 10 kOhm resistor referred to a probe current
iprobe 0 a dc 0 ac 1
r1 a 0 10k
.control
set wr_singlescale
set wr_vecnames
noise v(a) iprobe dec 2 1k 1meg
setplot noise1
wrdata noise_resistor.txt inoise_spectrum onoise_spectrum
.endc
.end
