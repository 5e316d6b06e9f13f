# Run times

The table below comes from one run of `.ci/run` on a clean clone of commit 93f9a0b on an 8-core machine, where signoff ran up to eight bench runs at once. A bench's wall time is from its command's start to its last line of output, so it includes waiting for a shared core. The ngspice CPU time is what the bench itself printed: the vco bench prints all its runs, and the model and loop benches print the runs they make through the loop model's clock, which leaves out the jitter estimate's runs. A mismatch bench (phases, pfdcp) has one run a sample. The table was taken while the loop and servo benches at ff were still running, so their rows show the time up to then.

| Bench | Corner | Runs | Wall time (min), longest | Wall time (min), sum | ngspice CPU (min) |
|---|---|---|---|---|---|
| bias | ff | 1 | 0.3 | 0.3 | not printed |
| bias | ss | 1 | 0.2 | 0.2 | not printed |
| bias | tt | 1 | 0.2 | 0.2 | not printed |
| loop | ff | 1 | 25.0 | 25.0 | not printed |
| loop | ss | 1 | 25.7 | 25.7 | 25.7 |
| loop | tt | 1 | 25.9 | 25.9 | 25.9 |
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
| servo | ff | 1 | 29.9 | 29.9 | not printed |
| servo | ss | 1 | 14.4 | 14.4 | not printed |
| servo | tt | 1 | 13.0 | 13.0 | not printed |
| vco | ff | 1 | 35.2 | 35.2 | 35.1 |
| vco | ss | 1 | 11.2 | 11.2 | 11.1 |
| vco | tt | 1 | 19.0 | 19.0 | 18.9 |

The run started at 04:28 and its loop bench at ff was still in its transistor run at 05:40, so CI takes about 90 minutes on 8 cores, twice the 45 minutes the project aims at. The model bench at ff (49 minutes), the loop benches (26 minutes of ngspice each at tt and ss) and the 48 samples of the phases bench set the length, and the loop and servo benches only start once the phases samples have freed their cores. The ff to tt ratio of the vco bench is 35.2 / 19.0 = 1.85 and of the model bench 49.4 / 31.9 = 1.55, both over the 1.5 that the plan asks for.
