# Reference start-up crawls behind the filter capacitor

With the filter bypass closed, vbn reached 1% of its final value 1.93 us after en at ss (`signoff sim build/dev/bias/ketzo.toml bias --corner ss`, figure bias_settle_fast_us, schematic), against the 1 us that the start sequence allows. tt took 1.22 us.

The bypass puts the 12 pF filter capacitor on the gate line of the reference's PMOS pair. The start-up kick let go as soon as the core drew a little current, and the beta multiplier then pulled that line from about 0.85 V to 0.6 V through its own slow regenerative climb, which took over 1 us at 125 C.

Two changes fixed it. The core runs at 50 uA a branch, with every device 2.3 times wider and the current-setting resistor 2.3 times shorter, so the overdrives are unchanged. The kick now holds on until the core carries most of its current, and two inverters turn it off sharply. A first version latched the kick off instead, which settled in 0.70 us at ss but kept the operating point of the vco deck at ff from converging (gmin and source stepping both failed), so the latch was removed. The same command now gives 0.38 us at tt, 0.81 us at ss and 0.25 us at ff.
