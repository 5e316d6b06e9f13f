# Operating points stepped again after the vmid divider and the swing cascode's bias

Symptom: in a run of `.ci/run` on a clean clone of 21d3c2a on this machine (schematic) the vco bench stepped 35 of its operating points at ff and 36 at ss, against 2 and 1 in the CI run of 0487eea, and the model bench 60 at ff and 59 at ss. The vco bench at ff took 38 minutes of ngspice CPU against 13 in the run of 0487eea, the model bench at ff 66 against 28, and the project's CI run of 21d3c2a took 77 minutes.

Cause: the deck's first guesses (ketzo/held.py, bias_guess) were those of the bias before 5bc2fa9. That commit biased the swing cascode from a long diode fed from statdiode, a new line with an off state of its own, and moved vbs from about 0.75 V to 0.85 to 1.01 V. A copy of the ff oscillator deck (band 4 at 0.8 V) with bias_ref and ring_bias alone needed dynamic gmin stepping with the old guesses and none with a guess on the swing cascode's gate; with the whole deck the guess on vbs mattered most: of four guesses changed one at a time (vbn, vbs, vmid, vlow) only vbs at 0.85 V let plain Newton converge.

Fix: vbs is guessed at 0.87 V, the swing cascode's gate at 0.95 V and its source at 0.25 V. 35 decks of that run of 21d3c2a (vco, model, phases, pfdcp, cml2cmos, loop and pfdflag at tt, ss and ff, drawn with a fixed seed) were cut to their operating point and first time step and run with the benches' .spiceinit, 8 at a time, one thread each:

| Guesses | Decks that stepped | Source stepping | ngspice CPU, 35 decks |
|---|---|---|---|
| before (vbs 0.75 V, no swing cascode guess) | 34 | 3 | 31.9 min |
| after | 16 | 0 | 17.1 min |

A guess of 0.85 V on vbn instead of 0.95 V changed no deck for the better and made two step more, so vbn stays. Most of what remains is dynamic gmin stepping that completes; the phases deck at ff with mismatch still falls to true gmin stepping. The guesses only speed the simulator: the startup bench, which has none, shows every line coming up from power-on.
