# Bias could not start from power-on

A deck outside the benches raised the supply from 0 with en low, then en, fast and lf_preset, with vctrl on nothing but the pump's preset switch and the loop filter and no `.ic` or `.nodeset` on any line. At tt, ss, ff and ss at -40 C, vmid and vctrl stayed near 10 mV, the V-to-I carried no current and vlow sat at vdd. It was the schematic. vmid's cascode took its gate from vbn, vbn's current needs vctrl, the preset ties vctrl to vmid, and the swing cascode's gate was vmid, so the state with no current had no way out. Every bench deck hid it, with guesses on these lines or a source on vctrl.

vmid is now 5/9 of vdd from equal res_high_po units, switched by en and filtered as before, and the swing cascode takes its gate from a diode that the static mirror's diode feeds, so iref alone biases it. No line of ring_bias then waits for vctrl except vtop and vbn, and vctrl reaches vmid through the preset. The scratch decks of `build/wa/startup.py` (not committed) showed every line starting at every corner, with the times in doc/bias.md.

Two things had to change to hold vmid while the preset charges the loop filter's 30 pF through R1. With 4.4 kOhm of divider alone and a W = 4 bypass, vmid took 2.9 us after en at tt to come within 1%. A second divider of the same ratio at a quarter of the resistance now joins while fast is high, and the vmid bypass is W = 24 with its PMOS in a well on vmidraw. Driven from fastb directly, the second divider's 200 um switch put its gate charge on vmid when fast fell and moved vmid by 38 mV (bias bench at tt, settle deck). Two inverters now delay its gates, so that it opens after the bypass, and the step is -2.9 mV, against -3.6 mV without the second divider.

The pump's preset switch (circuits/chargepump.sp, W = 2 um) is about 5 kOhm at mid-rail at tt and nearly off at ss and -40 C, where vctrl was still 60 mV below vmid 6 us after en. That sets vbn's start at ss (2.3 us to 1%) and at ss and -40 C (not within 1% in 6 us). A scratch copy with W = 8 gave vbn 1.1 us at ss and still left vctrl 10 mV short at ss and -40 C. This is open.
