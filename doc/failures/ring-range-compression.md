# Long input pair narrows the tuning range

A ring with its LVT input pair at W = 50 um and L = 0.5 um reached 614 MHz at band 0 and vctrl = 0.8 V at ff (over the 600 MHz that coverage needs) and only 872 MHz at band 7 and 1.2 V at ss. Its fine ratio at tt was 1.23. It was seen on a scratch ring deck at the three corners (`signoff sim` with `--at band=...`, schematic).

The frequency rose only as about the 0.7 power of the tail current, so the same current span gave a narrower frequency span. The pair now has L = 0.375 um at the same or a larger W. With the other sizes unchanged the same deck gave 588 MHz at ff and 967 MHz at ss, and a fine ratio of 1.30 at tt.
