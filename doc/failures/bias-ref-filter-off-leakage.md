# Tail current fell after fast fell at 125 C

The window deck of the model bench (benches/window.sp), run alone through `window_centre` on the schematic of commit c3bfb7f at 125 C, found a ring tail's current 2.16% lower at tt and 7.34% lower at ff 400 us after fast fell than just before, against 0.50% at ss and under 0.11% at -40 and 27 C.

The shift came from bias_ref's output filter. Its en hold-off PMOS on the filtered gate line vpbf (0.42 um by 0.15 um, from vdd) was off in normal operation, but its subthreshold leakage at 125 C flowed through the 2 MOhm filter once the bypass opened. vpbf then rose 3.7 mV at tt and 14.5 mV at ff above vpb, and every current that bias_ref makes fell with it. With that device left out of a copy of the netlist, the ff deck at 125 C gave -0.025%. The filters of ring_bias dropped under 0.1 mV each.

bias_ref now holds vpbf off through its closed bypass (commit 557a93d), and the same decks run alone on that commit gave -0.107% at tt and -0.465% at ff at 125 C. The shift enters the model's cal_room row (doc/loop_model.md) as its fast-fall term.
