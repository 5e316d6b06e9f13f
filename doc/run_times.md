# Run times

The table below comes from one run of `.ci/run` on a clean clone of commit 93f9a0b on an 8-core machine, where signoff ran up to eight bench runs at once. A bench's wall time is from its command's start to its last line of output, so it includes waiting for a shared core. The ngspice CPU time is what the bench itself printed: the vco bench prints all its runs, and the model and loop benches print the runs they make through the loop model's clock, which leaves out the jitter estimate's runs. A mismatch bench (phases, pfdcp) has one run a sample.

| Bench | Corner | Runs | Wall time (min), longest | Wall time (min), sum | ngspice CPU (min) |
|---|---|---|---|---|---|
| bias | ff | 1 | 0.3 | 0.3 | not printed |
| bias | ss | 1 | 0.2 | 0.2 | not printed |
| bias | tt | 1 | 0.2 | 0.2 | not printed |
| loop | ff | 1 | 12.9 | 12.9 | not printed |
| loop | ss | 1 | 13.3 | 13.3 | not printed |
| loop | tt | 1 | 13.1 | 13.1 | not printed |
| model | ff | 1 | 49.4 | 49.4 | 40.6 |
| model | ss | 1 | 20.5 | 20.5 | 12.6 |
| model | tt | 1 | 31.9 | 31.9 | 23.1 |
| pfdcp | ff | 8 | 1.0 | 7.4 | not printed |
| pfdcp | ss | 8 | 1.0 | 7.3 | not printed |
| pfdcp | tt | 8 | 0.9 | 6.8 | not printed |
| pfdflag | ff | 1 | 1.0 | 1.0 | not printed |
| pfdflag | ss | 1 | 0.8 | 0.8 | not printed |
| pfdflag | tt | 1 | 0.9 | 0.9 | not printed |
| phases | ff | 16 | 4.3 | 45.1 | not printed |
| phases | ss | 16 | 2.4 | 25.8 | not printed |
| phases | tt | 16 | 10.0 | 47.3 | not printed |
| servo | ff | 1 | 16.2 | 16.2 | not printed |
| servo | ss | 1 | 14.4 | 14.4 | not printed |
| servo | tt | 1 | 13.0 | 13.0 | not printed |
| vco | ff | 1 | 35.2 | 35.2 | 35.1 |
| vco | ss | 1 | 11.2 | 11.2 | 11.1 |
| vco | tt | 1 | 19.0 | 19.0 | 18.9 |

The loop and model benches at ff and the 48 samples of the phases bench set the length of CI. CI_LINE
