# Loop model settles sooner than the transistor loop

The loop bench (`signoff sim signoff/cueva.toml loop --corner tt`, run folder not kept) first set the
transistor run's length from the model's phase step: the model's settling within ±10 ps, then 20
held cycles, a margin of a fifth of the settling and five cycles. The model settled in 16 reference
cycles (0.06 us), so the transistor run lasted 0.18 us. The transistor loop crossed zero at cycle 12,
overshot to +12.2 ps at cycle 24 and was still +9.5 ps at the end, so it showed no lock
(lock_typical 0), although `make loop-whole` at tt had locked at 0.17 us on the same presets. The
phase-step difference was 19.0% of the step (agreement row, 20%), largest at cycle 11.

## Cause

The model's first errors trail the transistor's (-32 ps against -13.5 ps at cycle 9), and its
overshoot is 2.3 ps against 12.2 ps. Its ring gain came from a quadratic band fit that reads
7.35 GHz/V at the operating point, where the open-loop secant of the same bench gave 8.42 GHz/V
(note on the band fit's shape). Rerunning the model's step in Icarus with the fit's slope set to
8.42 and 8.8 GHz/V at the preset moved its settling only to 13 cycles, with the same small overshoot,
so the gain explains the early part but not the transistor's slow +12 ps tail, which decays with
R.C1.

## Fix

The transistor run keeps 0.4 us as its longest length. The model's settling, printed as
model_settle_us beside the transistor's lock_us, decides only the form: the whole run where the
model puts lock and 20 held cycles within 0.4 us, else the two-run form.

With the quartic band fit (note on the band fit's shape) the same bench at tt, ss and ff locked at
0.170, 0.274 and 0.294 us in the whole form, with the model settled at 0.056, 0.040 and 0.056 us and
a phase-step difference of 13.1, 15.8 and 18.9% (signoff sim loop at each corner).

## Cause of the slow tail

The open-loop presets were found at a 1 ps step and the closed loop ran at 2.5 ps. Trap at a
coarser step runs the ring slower at the same vctrl. With every run at 4 ps (50 steps a cycle of
5 GHz), the search put vctrl 1.07, 0.84 and 1.93 mV above its 1 ps value at tt, ss and ff, which is
0.16 to 0.21% of frequency at the measured gain. The closed loop therefore started below the target
by part of that shortfall, and pulling it in through R-C1 gave the slow positive tail.

Open-loop, alignment and closed-loop runs now all use the same step, set from the output frequency.
The transistor run also ends at the first point where lock and 20 held cycles show, so its length
follows the loop. The following table gives the figures of `signoff sim signoff/cueva.toml loop`
at each corner (run folders not kept).

| Corner | lock_us | model_settle_us | step_err_pct (cycle) | sim_us | cpu_min |
|---|---|---|---|---|---|
| tt | 0.070 | 0.052 | 4.3 (33) | 0.148 | 12.9 |
| ss | 0.050 | 0.040 | 2.4 (9) | 0.128 | 10.3 |
| ff | 0.070 | 0.056 | 3.7 (10) | 0.148 | 13.0 |

The transistor errors now follow the model's within 4.3 ps of the 100 ps step. The CPU figures
were taken on a loaded machine (load average 6 to 8 on 8 cores).
