# Transistor run started with an fb edge pending in the PFD

The transistor run of the loop bench at tt (`signoff sim signoff/ketzo.toml loop --corner tt`, schematic) found fb 4.5% slow on its first attempt, with cycle errors of 1, 1637 and 1890 ps before the ref step, although the settling run had ended with the last 50 errors within a few picoseconds. The re-preset attempts then moved C1 and C2 by 68 mV and the run corrected away from zero. At ff the same bench gave 0, 1058 and 1194 ps in the CI run of 93f9a0b.

A 14 ns copy of the first attempt's deck that saved the PFD and pump nodes showed DN turning on 0.2 ns after the start, with ref low, and staying on until the first ref edge at 12.1 ns; vctrl fell from 0.989 to 0.839 V, and C2 then took charge back from C1 through R1 over the next 40 ns, so the first fb period was 1.6 ns long. The start state is the loop deck's operating point, and there fb stood high while the fb edge stage (xed in circuits/pfd.sp) still held its precharge node n1 high. In a running loop n1 is low whenever fb is high, because the reset that follows each edge pulls it down and it is only precharged again after fb falls. With n1 high and fb high the stage sees an edge not yet taken, and the first nanosecond of the transient takes it. Setting the PFD's outputs and reset to their cleared values at the start did not help, because the stage set them again at once.

The transient runs now start each edge stage in the state that matches its input: n1 and a1 low when the input is high, high when it is low (ketzo/benches/loop.py, tests/test_loop_start.py). The copy of the deck with that state kept vctrl at 0.9893 V, with DN and UP off, until the first fb edge. In the CI run of 5f5ae03 (schematic) the first three cycle errors of every transistor attempt were within 34 ps of zero at tt, ss and ff (against 1890 ps before), the re-preset attempts met the 200 ppm offset limit by the second attempt, and the loop held lock at all three.
