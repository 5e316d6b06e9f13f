# CI verdict check

A clean-clone run of `.ci/run` (schematic benches) ended with `SIGNOFF OPEN` and still exited 2. The `signoff` target of the Makefile compared the last verdict line with "SIGNOFF OPEN" as a whole string, but signoff follows the verdict with the design name and a summary on the same line. The target now matches the verdict as a prefix. Replaying that run's output through stand-in commands gives exit 0 for an open verdict and exit 2 for a failed or missing one.
