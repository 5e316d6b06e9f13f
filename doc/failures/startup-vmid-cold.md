# vmid starts late at ss and -40 C

The startup bench found vmid within 1% of its final value only 2.62 us after en from power-on, and 2.62 us after lf_preset rose with vctrl at 0 V, at ss devices, 1.71 V and -40 C (`signoff sim sweeps/crossings.toml startup --corner ss_cold -j 1`, schematic). startup_settle allows 2 us. Every other line started within 1.73 us there, and tt, ss and ff met the row (1.11, 1.44 and 0.82 us, vmid again the slowest).

vmid holds the pump's preset, which charges the loop filter's 30 pF through R1 from 0 V, so vmid dips and recovers at the rate its source can drive that load. Earlier runs of the same bench on the tree before the preset switch of circuits/chargepump.sp was widened from 2 to 32 um showed vbn at 2.37 us at ss and vbn and vpl still moving 8 us after en at ss and -40 C, because vctrl then crept up to vmid through the weak switch. Nothing was changed for this note. The row is open at the crossing.

A scratch deck of the bias blocks from power-on (build/wd/pre, not committed, schematic) showed where the dip sits at ss and -40 C. vmidraw, the divider's own node, was within 25 mV of its final value 0.1 us after en, while vmid, behind the bypass of the vmid filter, sat 110 mV low. Both bypass devices are near their threshold at mid-rail at 1.71 V and -40 C, so the bypass, not the divider, carries the preset's current badly. A bypass at W = 96 brought vmid within 1% in 1.74 us there, but four times the switch injects about four times the charge onto vmid when fast falls, which moves the lock point after calibration. Taking the preset from vmidraw instead would keep the filter out of the preset's path, and needs a port of ring_bias of its own.
