# Loop model loses its gain at low frequency

The first loop model took L(z) from the state-space form, solving (z I - Ad) against the pump's charge input at each frequency. With the plan's first-cut values it gave an error transfer of 3.4e-3 at 1 kHz where it should be near 1e-6, and a pump transfer 2070 times 2 pi N / Icp (model, `python3 -m pytest -q tests/test_model.py`, tests `test_pump_transfer_low_frequency` and `test_transfer_limits`).

The loop has a double pole at z = 1, so the matrix is nearly singular at low frequency and the solution kept only a few correct digits. The error transfer is the small difference 1 - Lc / (1 + L) of two large terms, so it took the whole error.

L(z) is now summed in closed form from the partial fractions of the kernel, with z - 1 written through the half angle so that it stays exact near z = 1. Both tests pass, and the new form equals the alias sum of Lc to 1e-4 (`test_open_loop_is_the_alias_sum`). The state-space form is kept only for the closed-loop pole radius, where no such difference is taken.
