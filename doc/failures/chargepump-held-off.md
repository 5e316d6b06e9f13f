# chargepump held off

In the first pump schematic, a hand-written DC deck (kit tt, ss and ff sections, up or dn held high by DC levels, vctrl swept from 0.8 to 1.2 V) showed only picoamperes into vctrl at every corner. Two slips caused it. The iref port was not connected to the NMOS reference diode, so the mirrors had no current, and the enable NOR drove the net named actb, so the series switches of both sources were off while the pump was enabled.

The diode drain and every mirror gate are now the iref net, and the NOR output is act with actb made by an inverter after it. The same deck then gave 19.0 uA UP and 19.5 uA DN at tt.
