# Loop model

The loop model (ketzo/model.py) describes the KETZO loop once a reference cycle. The PFD and pump deliver one current pulse a cycle, as wide as the phase error, so the loop is a sampled system and its margin and transfers are taken in the z-domain. The model is pure Python with NumPy. Every parameter comes from block benches at the run's corner through five dataclasses, and the model holds no figure of its own.

Phase error is t_fb - t_ref in seconds, positive when fb is late, as `ketzo.measure.phase_errors` gives it. Frequencies are in Hz, currents in A and voltages in V.

## Parameters

| Class | Field | Unit | Meaning |
|---|---|---|---|
| Oscillator | vctrl | V | the three control voltages of the table (0.8, 1.0 and 1.2 V) |
| | hertz | Hz | for each band, the measured frequencies at those three points |
| | servo_hz | Hz | pole of the frequency response to a small vctrl step, the smallest over the bands |
| | kvdd | Hz/V | supply gain near 800 MHz |
| | drift | relative | change of frequency at fixed codes from the corner's temperature to -40 C and to 125 C: one number, or a table by band of the change at each of the three points |
| Pump | up, down | A | UP and DN currents |
| | reset | s | time for which UP and DN are both on after the later edge of a cycle (0 unless given) |
| Filter | r1, c1, c2 | Ohm, F | R1 in series with C1, C2 across, at the run's corner |
| Loop | band, n, fref | | band in use, divide ratio (need not be whole) and reference frequency |
| State | error, vctrl, vc1, offset | s, V, V | a run's own state at the first compared cycle (see Step response) |

The model bench (ketzo/benches/model.py) fills these at the run's corner. It finds the lock band as the loop bench does, runs the oscillator deck at 0.8, 1.0 and 1.2 V in the lowest band, the highest band, the lock band and the band in the middle of the wider gap between them, and at 1.0 V in the bands of the search and in band 6, and fits the rest of the table (see Band table). It fits the servo pole from a vctrl step, reads the pump currents with vctrl held at the vmid that the window deck measures at the corner's temperature, fits R1, C1 and C2 to the admittance of the loopfilter cell, takes kvdd at the lock point, and takes the drift at each table point of the lock band and of band 7 at each end of the range that is not the corner's own. The settling run and the transistor runs belong to the loop bench alone (doc/loop_timing.md). Each class checks its input and raises `ModelError` on a value that is missing, not a number, out of range, a band without a table, or a curve that does not rise over the table.

Beside the servo, pump and filter runs, the model bench runs benches/window.sp at the corner's temperature and at -40 and 125 C. The deck holds the ring's five cells in one switched state by construction and solves the operating point of bias_ref and ring_bias with fast high, moving vctrl onto vmid in two passes as the preset does. That vmid is the one the band search calibrates at. The deck then lets fast fall at 2 us and runs 400 us more, bounded by `stop after 20000`, and the bench fails unless the run reaches its stop time and the tail current has stopped moving (its mean over the last 20 us within 0.01% of the 20 us before).

## Band table

Every band scales the same split tail by a step of about 1.10, so the logarithm of the frequency is a smooth function of band and vctrl. `band_table` fits it by least squares with nine terms: a cubic in the band, a slope in vctrl that varies with the band to second order, and a curvature in vctrl that varies with the band to first order. A point that was run keeps its own value, and the fit supplies only the points that were not run. The lowest and highest bands must be run at every point, so that no band is extrapolated, and the fit needs twelve points or more in four bands or more. It raises when it passes further than 0.5% from any point that was run, and the bench prints that largest miss as band_fit_residual_pct.

The model bench run new_model_tt ran 14 points and fitted the other 10 within 0.082% of the same points in the 24-point run base_model_tt of the unchanged bench (both at tt, schematic). At ss the 15 points that the bench now runs were taken from the 24-point table of the model bench run r22_model_ss and fitted in Python, without a new simulation. Every figure that the table feeds moved by less than its tolerance.

| Figure | tt, 24 points run | tt, 14 points run | ss, 24 points | ss, 15 of them fitted |
|---|---|---|---|---|
| Largest miss of a fitted point (%) | | 0.082 | | 0.080 |
| pm_min_deg | 61.2302 | 61.2302 | 61.126 | 61.126 |
| cal_room_pct | -2.5168 | -2.5164 | -1.373 | -1.368 |
| temp_ramp_held | 0 | 0 | 0 | 0 |
| temp_ramp_vctrl_min (V) | 0.6512 | 0.6509 | 0.7261 | 0.7251 |

## Loop gain

Each band's frequency is the quadratic through its three points, so the tuning gain Kvco(vctrl) follows the measured curve. The filter impedance from the pump to vctrl is

    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs)),   Cs = C1 C2 / (C1 + C2)

and the servo pole is P(s) = 1 / (1 + s / (2 pi servo_hz)). The continuous loop gain is Lc(s) = Icp Kvco Z(s) P(s) / (s N), with Icp the mean of UP and DN.

The pump is taken as one charge Icp e at each reference edge. The kernel Icp Kvco Z(s) P(s) / (s N fref) maps that charge to the fb time error, and its samples at n T (n = 1, 2, ...) give the sampled loop gain L(z) by impulse invariance. The kernel is zero at t = 0, so a charge first shows at the next edge. The model sums the samples in closed form from the partial fractions (the double pole at zero, the filter pole and the servo pole). `open_loop` returns L at z = exp(j 2 pi f / fref), and it equals the alias sum of Lc over every multiple of fref.

`phase_margin` finds every crossing of |L| = 1 below fref / 2 and returns the least margin with its crossover. A loop whose sampled closed loop has a pole outside the unit circle, or whose gain does not fall below 1 before fref / 2, gets 0 degrees. `margin_sweep` runs every band at 0.8 V, at vmid and at 1.2 V with n equal to that frequency over fref and returns the least margin, its band and its control voltage. The bench gives it the vmid measured at the corner's temperature, and it raises on a vmid outside the window. This is the phase margin row.

## Transfers

The loop corrects the oscillator only at reference edges, so the output phase between edges is the free phase less the continuous response to the sampled corrections. The transfers give the term at the signal frequency.

| Function | Transfer | Low-frequency limit |
|---|---|---|
| error_transfer | \|1 - Lc / (1 + L)\|, output phase over free-running oscillator phase | 0 |
| reference_transfer | N \|Lc / (1 + L)\|, output phase over reference phase | N |
| pump_transfer | 2 pi Kvco \|Z P / s\| times the error transfer, output phase in rad over pump noise current in A | about 2 pi N / Icp |

Well below fref these tend to the familiar 1 / (1 + L) and N L / (1 + L). The pump term falls a few percent below 2 pi N / Icp at low frequency, because the ripple between edges moves the continuous output. `integrate` sums a noise density over frequency piece by piece as a power law, for the jitter estimate.

`supply_jitter` takes a supply sine of amplitude A at f_m. It moves the free frequency by kvdd A, so the free phase swings by kvdd A / f_m cycles. The error transfer at f_m shapes that swing, and the peak-to-peak time jitter is twice the shaped amplitude over the output frequency. This is the supply jitter row with A = 20 mV and f_m = 1 MHz.

## Step response

`step_response` follows the loop edge by edge for a given number of reference cycles. The PFD is tri-state. UP runs from a ref edge to a late fb edge, and DN from an early fb edge to the ref edge, each with its own current, and both stay on for `Pump.reset` after the later edge. Between edges the filter follows its exact response to the constant pump current. The oscillator frequency follows the band's quadratic through the servo pole, and an fb edge falls where its phase has gathered n cycles. The frequency and phase are integrated by RK4 with at least 64 steps a cycle, finer where the servo pole or the third pole needs it, and each fb edge is placed by Newton steps. Every loop has a fixed count.

The run starts from a State, which the bench measures in its own transient:

| Field | Meaning |
|---|---|
| error | t_fb - t_ref of the first compared cycle, before the step |
| vctrl, vc1 | vctrl and the C1 voltage at the earlier of that cycle's ref and fb edges |
| offset | (f_fb - fref) / fref, positive when fb runs fast |

The band's curve is scaled so that it passes through n fref (1 + offset) at the measured vctrl. A fit error of a few millivolts is a frequency step of its own, so the measured frequency is used in place of the fitted one. ref_step delays every ref edge from cycle 0 on, so the first returned error is error - ref_step.

For small steps the edge-by-edge run agrees with the sampled linear loop to better than 0.01 ps in 10 ps (`test_step_matches_linear_loop`). For large steps it carries what the linear model leaves out: the curvature of the tuning curve, unequal UP and DN currents, and a frequency that moves while a pulse is still on.

## Calibration

The logic's band search presets vctrl to vmid and counts fb edges over a 64-cycle reference window in each band it tries. `window_count` gives that count as the whole number of fb periods in 64 reference periods at the band's frequency at vmid, floor(64 f / (N fref)). Depending on the window's phase against fb, the logic can count one edge more, so `window_count(..., most=True)` gives that largest count, ceil(64 f / (N fref)). `band_search` then follows the logic. A binary search sets each bit of the band from the top while the count stays at 64 or below, and the band found is compared with the one above it. The band whose count is nearer 64 is kept, and a tie keeps the lower band. Because the count is a whole number, the band kept can differ from the one whose frequency is nearest N fref. With band 3 at 788 MHz and band 4 at 812.4 MHz, for example, band 3 is nearer 800 MHz in frequency, but the counts are 63 and 64, so band 4 is kept. `band_search(..., most=True)` takes every count at its largest, and the two searches can keep different bands. With band 3 at 780 MHz and band 4 at 815 MHz the least counts are 62 and 65, which keep band 4, and the largest are 63 and 66, which keep band 3.

## Calibration room

After calibration the lock point can lie above or below vmid by half a band step, and a count that is off by one in 64 moves it by a further 1.5625% of frequency. When fast falls, the filtered lines (vbs, vlow, vmid and bias_ref's output filter) leave their bypasses and settle to slightly different levels, which shifts the frequency at a fixed vctrl again. Every one of these must fit within the tuning from vmid to the window end on that side, or the lock point lands outside 0.8 to 1.2 V. `calibration_room` returns the least room in percent of the frequency at vmid:

    room = tuning from vmid to the window end - half the step to the neighbouring band - 100 / 64 - |fast-fall shift|

| Term | How it is taken |
|---|---|
| tuning | f(band, 1.2 V) / f(band, vmid) - 1 above vmid, 1 - f(band, 0.8 V) / f(band, vmid) below |
| half step | half of \|f(neighbour, vmid) / f(band, vmid) - 1\| for the neighbouring band on the same side. An end band mirrors the ratio to its one neighbour |
| one count | 100 / 64 = 1.5625% |
| fast-fall shift | the largest relative change of a ring tail's current from just before fast falls to the end of the window deck, over the temperatures run |

The room is taken for every band on both sides of vmid at -40 C and at 125 C, each with the vmid measured there, and the least of them is the cal_room row (`model.cal_room_pct`, at least 0). The side with less tuning, usually the window end nearer vmid, sets it. The tail current stands in for the frequency, which grows more slowly than the tail current, so the shift is an upper bound. Note that vlow moves too when fast falls, which changes the swing and so the frequency, and the figure leaves that out. At 125 C the shift is set mostly by leakage onto bias_ref's filtered gate line (doc/failures/bias-ref-filter-off-leakage.md). The oscillator at each end is the corner's table with each point moved by the drift measured at that point, so the tuning in percent at the ends is not the corner's own: the ring drifts several times more at 0.8 V than at 1.2 V (doc/failures/model-drift-one-figure.md).

The bench prints each of these:

| Figure | Meaning |
|---|---|
| cal_room_pct | least room over every band, side and temperature end (%) |
| cal_room_band, cal_room_temp_c | band and temperature that set it |
| vmid_cold_v, vmid_v, vmid_hot_v | vmid at -40 C, at the corner's temperature and at 125 C |
| fast_shift_cold_pct, fast_shift_pct, fast_shift_hot_pct | tail shift after fast falls at the same three temperatures (%) |
| fast_shift_used_pct | the largest of them in size, used in the room |

## Temperature ramp

`temperature_ramp` calibrates the loop at -40 C and at 125 C in turn, then moves the die to the other end and back. Calibration is `band_search` at the vmid of the start temperature, taken on a straight line between the temperatures at which vmid was measured. Each end is searched twice, once on the least counts and once on the largest, and the case whose vctrl comes nearer a window edge is the one judged. Die temperature moves over milliseconds and the loop settles in about half a microsecond, so the loop is taken as quasi-static. At each temperature vctrl sits where the band runs at n fref. Lock is held when that voltage stays inside 0.8 to 1.2 V over the whole ramp.

You give it a table of oscillators by temperature and a table of vmid by temperature. `over_temperature(oscillator, celsius)` makes the first from the corner's oscillator and its drift table, moving each point of every band by its drift at each end (`Oscillator.drifted`). The bench measures the drift at the three points of the lock band and of band 7; a band between them takes the straight line between the two, point by point, and a band below the lock band takes the lock band's, because at -40 C the ring of the low bands at 0.8 V swings less than the vco bench's full-swing check. Between entries each table point follows a straight line in temperature, so a corner at 27 C with both ends slow still sees its fastest point in the middle of the ramp. At ss and ff the corner itself sits at one end of the range, and the table holds the corner and the far end.

| Key | Meaning |
|---|---|
| held | true when vctrl stays inside the window in both cases |
| vctrl_min, vctrl_max | extremes of vctrl over both cases |
| margin_v | least distance from vctrl to a window edge, negative when outside |
| worst_case | the case nearest a window edge, with its vmid, band and the voltage reached, and the search that kept the band where the two differ |
| cases | each calibration with its vmid, the band of each search (bands), the search judged, its band, vctrl extremes and least phase margin at them |

The figures below come from the model bench in one run of `.ci/run` on a clean clone of 21d3c2a (vmid a 5/9 divider of vdd), model on schematic measurements.

| Figure | tt | ss | ff |
|---|---|---|---|
| vmid at -40 C and 125 C (V) | 0.9945, 0.9951 | 0.9446, 0.9453 | 1.0440, 1.0449 |
| tail shift after fast falls at -40 C and 125 C | -0.099%, -0.102% | -0.102%, -0.004% | -0.107%, -0.453% |
| calibration room, least | -0.06%, band 7 above vmid at 125 C | -1.27%, band 7 below vmid at -40 C | -0.74%, band 7 above vmid at 125 C |
| temperature ramp | lost: calibrated at 125 C in band 5 at 1.040 V, vctrl reaches 1.264 V | held, vctrl 0.819 to 1.008 V | held, calibrated at -40 C in band 4 at 1.127 V |

At tt the ring drifts -6.50% from 27 to -40 C and +0.69% from 27 to 125 C at fixed codes, more than the fine range carries from a lock point that the band search leaves up to half a step and a count from vmid. doc/failures/model-temperature-ramp-tt.md gives three circuits tried for it.

The ramp holds at ss, but the room does not. vmid sits 0.145 V above the window's bottom end at ss, over which band 7 tunes 4.47% of its frequency, while half the step to band 6 (4.08%), one count (1.56%) and the shift (0.10%) need 5.74%. Bands 4 to 7 are short below vmid in the same way (doc/failures/model-calibration-room-ss.md).

A scratch run of the model bench at tt on b0c8d54 (`signoff sim signoff/ketzo.toml model --corner tt`, model on schematic measurements), with both searches, the pump and the margin at the measured vmid, gave these figures.

| Figure | tt |
|---|---|
| vmid at -40, 27 and 125 C (V) | 0.9945, 0.9947, 0.9951 |
| Pump UP and DN at 0.9947 V (uA) | 19.20, 19.69 |
| pm_min_deg | 61.23 (band 7 at 1.2 V) |
| Calibrated at -40 C | band 5 on the least counts, band 4 on the largest; band 5 needs 0.651 to 0.929 V |
| Calibrated at 125 C | band 4 on the least counts, band 3 on the largest; band 3 needs 1.142 to 1.268 V |
| temp_ramp_held, vctrl_min, vctrl_max (V) | 0, 0.651, 1.268 |
| cal_room_pct | -2.52 (band 7 above vmid at 125 C) |
| jitter_rms_ps | 10.86 |

On the least counts alone vctrl reached at most 1.090 V over both cases (run new_model_tt in doc/loop_timing.md). The largest counts add a loss from the hot end, 68 mV past the window, beside the cold end's 149 mV.

## Figures with the first-cut values

The figures below come from the model with the plan's first-cut values (Icp 20 uA, R1 17 kOhm, C1 30 pF, C2 0.75 pF, Kvco / f 0.75 per V at 800 MHz, N = 16). They are not measured figures. You print them with `python3 -m pytest -q -s tests/test_model.py -k first_cut`.

| Case | Phase margin | Crossover |
|---|---|---|
| continuous loop, closed form | 72.25 degrees | 2.0 MHz |
| sampled loop, no servo pole | 70.48 degrees | 1.999 MHz |
| sampled loop, servo pole at 60 MHz | 69.50 degrees | 1.991 MHz |

Sampling costs about 1.8 degrees here, not the 7 degrees of a half-cycle delay. The third pole at 12.8 MHz spreads each pump charge over most of a cycle, so much of the delay of the sample is already in the continuous loop's phase. For a ref step of 1 ns, the error first crosses zero at cycle 8 and overshoots to 109.6 ps.

## Limits of the model

The model leaves out the PFD's dead zone, charge sharing and injection in the pump, leakage, and the pump's change of current with vctrl. Only the term of each transfer at the signal frequency is given, and noise folded from the images of fref is not. The temperature ramp holds the pump and the filter constant over temperature.
