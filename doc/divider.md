# Programmable divider

The divider (circuits/divider.sp) divides the CMOS clock from converter tap 0 by N = 12 to 16 and gives the PFD its feedback clock fb. It is built from a 2/3 prescaler at the clock rate and a six-state Johnson counter at the prescaler rate. The prescaler divides by 3 in S of the six counter states and by 2 in the others, so N = 12 + S. Each rising edge of fb is launched by an output flip-flop clocked by clk, so its timing does not depend on the counter or the mode decode.

Every flip-flop is a true single-phase clock (TSPC) stage. These are dynamic and keep their state only while their clock runs, so clk must be running whenever en is high. The clock enters through divider_clkin, two inverters that are the only load on the clk port.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | CMOS clock from converter tap 0 |
| n0 to n4 | input | divide ratio N, bit 0 the least significant |
| en | input | high to count, low to hold the divider in reset |
| fb | output | feedback clock, one rising edge every N clk cycles |
| vdd, vss | supply | 1.8 V and ground |

divider_load (clk vdd vss) holds one divider_clkin and nothing else. You connect it to taps 1 to 9, so every tap carries the same load as tap 0.

## Divide ratio

Only n0, n1 and n4 are decoded. The control logic refuses codes outside 12 to 16, and other codes give no defined ratio.

| N | n[4:0] | S | Counter states with divide by 3 |
|---|---|---|---|
| 12 | 01100 | 0 | none |
| 13 | 01101 | 1 | 100 |
| 14 | 01110 | 2 | 110, 111 |
| 15 | 01111 | 3 | 100, 110, 111 |
| 16 | 10000 | 4 | 110, 111, 011, 001 |

fb rises on the clk edge that moves the counter from 110 to 111 and stays high for one prescaler cycle, which is 2 or 3 clk periods. The counter settles a whole prescaler cycle before the output flip-flop and the prescaler read it, so the only single-period paths are the prescaler's own loop and the inputs q1, jck and fb of the output flip-flop.

## Reset and start

While en is low, the counter clock jck is forced low by a NOR of q1 and the inverse of en, and the reset pull-ups set the counter flip-flops to 000. This holds with the clock stopped, which is the state that en leaves, because en low takes the ring's tail current away and tap 0 stops toggling. The first prescaler flip-flop's input is held high as well, so a clock that still runs brings q1 high and fb low within three clk edges. The first clk edge after en rises starts a prescaler cycle. In runs of the bench deck at 1.71 V (ss process at -40 C, ff process at 125 C), with the clock running through the reset, the first rising edge of fb followed the fifth clk edge after en for N = 12 and 16, and the sixth for N = 13. After that, every fb period is exactly N clk cycles.

## Testbench

The divider bench is a command, `python3 -m ketzo.benches.divider`, which fills in the deck template benches/divider.sp. You run it at one corner with

    signoff sim signoff/ketzo.toml divider --corner tt

The clock comes from a pulse source with 60 ps edges through two kit inverters, and en through the same kind of driver. fb drives one inverter the size of a PFD input. For N = 12, 14 and 16 at 800 MHz and 1.6 GHz, the bench raises en 6.3 clk cycles in, checks that fb stays low until then, and counts the clk edges in each of the last three fb periods. The load of the clk port is the extra supply charge of a driver loaded by the divider, or by divider_load, over an identical open driver, divided by the clk edges and vdd.

| Figure | Meaning |
|---|---|
| count_errors | fb periods, over all six runs, whose count differs from N |
| fb_delay_ps | clk rising edge to fb rising edge, 800 MHz, N = 16 |
| power_uw | power from the divider's own supply, 800 MHz, N = 16 |
| clk_cin_ff | switched capacitance of the divider's clk port |
| load_cin_ff | the same for divider_load |

## Results

These come from the schematic with estimated loads, by the divider bench at each corner (`signoff sim signoff/ketzo.toml divider --corner CORNER -j 1`), run on the divider with the counter clock gated by en.

| Corner | count_errors | fb_delay_ps | power_uw | clk_cin_ff | load_cin_ff |
|---|---|---|---|---|---|
| tt | 0 | 193.5 | 175.1 | 1.64 | 1.64 |
| ss | 0 | 260.4 | 163.8 | 1.712 | 1.712 |
| ff | 0 | 149.6 | 185.3 | 1.679 | 1.679 |

The divider holds 127 MOSFETs and divider_load holds 4. Runs of the same deck outside the bench, with the schematic, counted right for every N from 12 to 16 at 2.2 GHz at ss, and failed at 2.4 GHz. They also counted right at ss process at -40 C and at ff process at 125 C, both at 1.71 V, from 800 MHz to 2 GHz, and at 100 MHz at ff process and 125 C. With the clk edges slowed to about 240 ps by an extra 12 fF at ss, N = 16 still counted right at 1.6 GHz.
