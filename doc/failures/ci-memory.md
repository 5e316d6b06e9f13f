# CI out of memory with every bench's runs at once

The CI run of ccf69fa (`.ci/run` on a clean clone, schematic, 2026-12-23, 8 cores and 24 GB) ended red after 28.8 minutes: the model bench at tt and at ss stopped with "isf.sp: exit -9", and the kernel's log named the kicked-ring deck of the jitter estimate as killed for want of memory, once at each corner. Its phase_margin, temperature_ramp, jitter and op_fallbacks_model rows gave no value at tt and ss.

Cause: every ngspice run that loads the kit's models holds about 1.05 GB, whatever its deck, and the kicked-ring deck 1.6 GB (the kernel's list of processes at the kill). Each bench bounds only its own runs. After the model bench began to make its settling run, its first 60 ns transistor run, its supply and drift runs and its jitter estimate side by side (ci-time-held-start.md), 25 runs of all benches were alive at once at the start of CI: 25 GB on a 24 GB machine. The CI run of 6606527 had about 20 at its start.

Mend: the runs of every bench of a checkout share slots, one for each 1.5 GB of the machine's memory (16 here), as file locks under build/slots (`ketzo.spice.slot`). A run waits for a free slot before ngspice starts; the kernel frees the lock of a process that ended, so a killed bench leaves no slot taken. A run killed by a signal now says so in its error.

Later: 16 slots let 16 single-thread runs share 8 cores, and the CPU time each run printed rose under that load. There is now one slot a core, and no more than one for each 1.7 GB of memory, the kicked-ring deck's 1.6 GB with a little room, so that 8 slots hold here and 2 on a 2-core machine.
