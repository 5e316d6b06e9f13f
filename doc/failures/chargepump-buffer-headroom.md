# Dump buffer could not reach 1.2 V

To raise the gain of the unity-gain dump buffer, its PMOS mirror load was lengthened to W = 8 um, L = 4 um. In the hand-written DC deck (schematic, pump idle, vctrl swept 0.8 to 1.2 V), the dump node then fell 126 mV below vctrl at 1.2 V at tt and 218 mV at ss (1.71 V, 125 C), against 7 and 19 mV before. The long load needs about 0.4 V of overdrive, so the output device left saturation near the top of the window.

The load is now W = 24 um, L = 1 um, which runs near weak inversion. The same deck gives a dump error of 3 to 11 mV over the window at every corner. Note that each millivolt of dump error puts about 0.04 fC a cycle into the filter through the source nodes, which is about 2 ps of static phase error.
