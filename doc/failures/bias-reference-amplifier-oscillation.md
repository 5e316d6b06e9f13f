# The reference amplifier oscillated at ff and -40 C

With 0.8 pF of MIM on vg, the loop that forces vref across rset was checked by power-on transients of bias_ref alone at tt, ss and ff at their own temperatures and at ss and -40 C, and it settled. The startup bench at the ff_passives_high crossing (ff devices, 1.89 V, -40 C, high passives) then found vbn and vpl still moving by about 0.2% at the end of both bias runs, so it counted them as lines that never started (`signoff sim sweeps/crossings.toml startup --corner ff_passives_high`, schematic). A transient of bias_ref alone there showed vrset oscillating by 370 mV peak to peak, and 150 mV with ff devices and low passives at -40 C. Once its tail took its bias from a resistor, the amplifier carried 37 uA there, and the loop's gain at low frequency rose to 64 dB against 46 dB at tt.

Scratch AC runs with the loop broken at the amplifier's vrset input gave a phase margin of -10 degrees with 0.8 pF from vg to vdd at ff, -40 C and high passives, 26 degrees with 4.6 pF and 48 degrees with 10 pF, which slowed bias_settle at ss to 0.97 us (bias bench). A series resistor with the capacitor to vdd made it worse, because the zero carried the unity gain into the next pole near 50 MHz, and a Miller capacitor of 1.6 pF from vg to vrset alone gave 36 degrees, because of its right-half-plane zero. The loop now has that Miller capacitor with 5 kOhm of res_high_po in series, which cancels the zero and gives 78 degrees or more at tt, ss and ff at both temperature ends of the crossings. A power-on transient of bias_ref alone then settles vg within 0.35 us at ss and -40 C with no ringing.
