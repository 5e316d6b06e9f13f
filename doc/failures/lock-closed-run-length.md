# Whole-transistor closed run too short

`make lock` on a clean clone ran the closed loop for 110 reference cycles and printed lock_held = 0. The last 50 errors still spanned 30.5 ps (final error 3.3 ps), because the loop's slow mode, with a time constant of about 21 reference cycles, had not died away. The settling run of the two-run form needs about 150 cycles at tt to come within 5 ps and already lasts 185 (loop-settle-length.md).

The closed run now lasts 185 cycles as well, and it is judged as the settling run is: cycles between falling edges of ref, one fb edge in every cycle, and the last 50 errors within 250 ps and spanning less than 5 ps. Its earlier verdict allowed each of the last 50 errors 20 ps from their mean. The iteration budget that keeps a slow corner from starting the run is now set a reference cycle (7,300 iterations), so that the longer run at tt is not refused. The 185-cycle run in a clean checkout of 7df7edc held lock at tt, with its last 50 errors spanning 0.12 ps (doc/loop_timing.md).
