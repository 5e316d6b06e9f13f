# vmid followed temperature

vmid was one NMOS gate voltage plus half of iref through 3.8 kOhm, and it rose about 1.2 mV/K. A scratch operating point of the schematic at tt with vctrl on vmid gave 0.932, 1.008 and 1.131 V at -40, 27 and 125 C, and 0.916 to 1.075 V with ss devices at 1.71 V. The band search calibrates with vctrl preset to vmid, so a hot vmid started the search near the window's top and ate the room left for drift. vmid is now 5/9 of vdd from nine equal res_high_po units, which moves it by 1.7 mV from -40 to 125 C at tt (bias bench). It now follows vdd at 0.56 V/V on purpose, 0.946 V at 1.71 V and 1.046 V at 1.89 V, because the window's top end is set below vdd and its bottom end above vss.
