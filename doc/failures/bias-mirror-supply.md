# Band mirror and vmid follow the supply

With the bias blocks' supply moved alone by +/-50 mV, the ring tail current moved by 10.5%/V at tt and 12.5%/V at ss (`signoff sim build/dev/bias/ketzo.toml bias --corner tt`, figure bias_supply_pct_per_v, schematic). vmid moved by 0.055 V/V at tt and 0.086 V/V at ss.

The band mirror outputs drive vbn directly, so their source-drain voltage follows vdd while the PMOS diode's stays fixed. The vmid sink had the same fault, its drain sitting on a PMOS diode that rides on vdd.

One PMOS cascode, with its gate one large PMOS gate voltage below vdd, now holds every mirror output at about 0.3 V below vdd. The vmid sink has an NMOS cascode whose gate is vbn, because a gate on vmid itself would never start. With the final sizes and the present ring the same figure is 1.6%/V at tt, 0.8%/V at ss and 2.0%/V at ff, and vmid moves 0.016, 0.055 and 0.008 V/V.
