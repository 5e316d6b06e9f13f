# Servo fit stopped the coverage figures

In the first attempt at running the new benches in CI (`.ci/run` on a clean clone, schematic), the vco bench at tt stopped with "the record ends 3.7e-08 s after the step, too soon for its time constant (1.02e-08 s)". The servo step of one band has a slow tail of several nanoseconds on top of its fast part, which one pole fits with a 10 ns time constant, and the retry with a longer record was still too short. Because the servo steps ran inside the vco bench, the coverage and overlap figures of tt were lost with it.

The servo steps now run as a bench of their own (`python3 -m ketzo.benches.vco --servo`, bench servo), and the vco bench takes the middle of each band from a plain run at 1.0 V. A failed fit now fails only the servo_lag row, which is on the pending list.
