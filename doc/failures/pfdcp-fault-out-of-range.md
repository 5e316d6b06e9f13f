# The pump fault moved the zero-charge point outside the bench's offsets

In the CI run of commit 5839767 the fault check failed: with tests/faults/pump_dn_length.patch applied (DN source at L = 1 um), the pfdcp bench at ss sample 1 exited with "the charge does not change sign", so six of the 24 runs gave no static phase error and signoff could not see the row go from pass to fail (build/signoff/ketzo/faults/pump_dn_length, schematic).

The bench measured the filter charge only with fb 300 ps early, aligned and 300 ps late. The faulty DN current is far from UP, so the charge kept one sign over that whole span and the zero lay outside it. The bench had no way to say how far outside.

The bench now repeats the run with fb 2 ns and then 6 ns early and late when the charge keeps one sign at any control voltage, and only a run that still keeps one sign at 6 ns is an error. The healthy design changes sign within 300 ps at every corner, so its first run and its figures are as before. With the change, `signoff run signoff/ketzo.toml --only faults` on this machine gave a static phase error in all 24 runs of the patched copy, 178 to 380 ps against the row's 100 ps (build/signoff/ketzo/faults/pump_dn_length, schematic), so the row fails as it should. That command as a whole ended in error, because its clean reference run (faults/clean-spec) had not finished in 60 minutes; the full `signoff run`, which judges faults against the spec run it has just made, was not rerun after the change.
