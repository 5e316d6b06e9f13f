# vbn and vpl start late at ss and -40 C

Once vmid came within 1% in 1.47 us at ss devices, 1.71 V and -40 C (doc/failures/startup-vmid-cold.md), vbn and the replica servo's vpl became the slowest lines there, and the startup bench's row (startup_settle, 2 us) is met or missed by a few tenths of a microsecond depending on the reference. All runs below are `signoff sim sweeps/crossings.toml startup --corner ss_cold` on the schematic, or the same bias decks run as scratch decks.

| Reference | vbn (us) | vpl (us) | startup_settle (us) |
|---|---|---|---|
| an eighth of the current from the constant-gm core, vg with 0.8 pF to vdd | 1.918 | 1.935 | 1.935, met |
| 0.42 from the core, vg with 0.8 pF to vdd | 2.000 | 2.111 | 2.111, missed |
| 0.35 from the core, vg with 0.8 pF to vdd (scratch decks) | 1.968 | 2.123 | 2.123, missed |
| 0.42 from the core, Miller compensation (the design) | 1.964 | 2.194 | 2.194, missed |

The cause is outside the bias blocks. While lf_preset is high, vctrl charges the loop filter's 30 pF from vmid through R1 and the pump's preset switch, and at ss and -40 C that path has a time constant near 1 us (vctrl - vmid was -50, -27 and -12 mV at 0.8, 1.8 and 2.8 us after en in the power-on deck), which puts the preset switch near 15 kOhm there. vbn reads vctrl - vmid through the V-to-I, and vpl follows vbn through the replica with a 1% band of only 3.7 mV, so both settle with vctrl. The share of the constant-gm current moves the figure by about 0.2 us because it lowers the current at -40 C, but the drift at fixed codes needs it. A stronger preset switch in circuits/chargepump.sp, or a servo whose vpl depends less on vbn at ss and -40 C, would mend it. Neither block belongs to the bias, and neither was changed.

With Rdeg halved to 0.6 kOhm for the calibration room, the tail moves twice as much for the same vctrl - vmid, and make crossings on 7df7edc gives vbn at 2.319 us and vpl at 2.180 us at ss_cold (doc/crossings.md). The row stays pending there.
