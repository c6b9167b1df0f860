# Loop's static offset is the slow tail of the phase step

The loop bench reads the static phase offset as the mean error over the 12 held cycles at the first
lock, 0.06 to 0.09 us after the 100 ps step. At that time the error still lies on the loop's slow
tail, which belongs to the closed loop's real pole just above the filter zero 1/(R C1). The offset
of +13.5 ps (tt), +2.4 ps (ss) and +16.1 ps (ff) in the clean-clone CI run is therefore mostly a
decaying transient. The circuit's own static offset is the pump's, at most 2.45 ps (note "Static
phase offset of the PFD and pump").

## 1. Terms of the model

The model's phase step was run in Icarus on the parameters and presets of the CI run's loop bench at
each corner, for 2 us, with the band fit moved to the preset's measured frequency as the loop bench
moves it. One term at a time was then set to its ideal value. The leakage was set to zero, the up
and dn currents to their mean, the reset pulse to 1 fs and the divider delay to zero, each alone at
tt and all four together at every corner. The start frequency error was removed by moving the fit so
that the preset vctrl gives exactly 5 GHz, and the step by starting the reference on the first
feedback edge. Each figure is the mean error over the same 12 cycles as the held window of the
unchanged run (cycles 14 to 25 at tt, 13 to 24 at ss and 16 to 27 at ff). The run folders were not
kept.

The following table gives the mean error over that window in ps.

| Corner | As fitted | Step alone | Start error alone | Neither | Leakage, mismatch, reset and delay ideal |
|---|---|---|---|---|---|
| tt | +14.09 | +6.69 | +7.34 | -0.05 | +14.13 |
| ss | +2.08 | +7.44 | -5.57 | -0.20 | +2.26 |
| ff | +15.59 | +8.81 | +6.76 | -0.03 | +15.61 |

Two terms make the offset, and they add. One is the 100 ps step itself. The other is the preset's
start frequency error (start_err_pct -0.039%, +0.027% and -0.037%), which gives 1.8 to 2.1 ps of
tail for every 0.01% of error, positive when the ring starts slow. At ss the preset starts fast, so
the two terms nearly cancel there. The leakage, the pump's up and dn mismatch, the reset pulse and
the divider delay move the offset by less than 0.2 ps at every corner (at tt alone by -0.01, +0.08,
+0.07 and -0.03 ps).

## 2. Cause and decay

The C1 of the loop filter holds the loop's frequency. The pump corrects the step within a few cycles
through the drop across R, and the charge that it leaves on C1 on the way has to be taken back
afterwards. A start frequency error means that C1 lacks the charge, or holds too much of it, that
puts vctrl at the operating point (0.23 mV, or about 11 fC, at tt). Either charge can only be moved
by a phase error that drives the pump, and because the zero lies far below the loop bandwidth, that
error is small and lasts as long as the slow pole.

The tail decays. A fit of the error less its final value from 0.15 to 0.9 us of the model runs gave
the following time constants, beside the slow pole of a linear loop model from the same fits (pump
current, ring gain at the preset, R, C1 and C2) and the filter's own R C1.

| Corner | Tail time constant (ns) | Linear model pole (ns) | R C1 (ns) | Within 1 ps of the end after (us) | Error at 2 us (ps) |
|---|---|---|---|---|---|
| tt | 264 | 265 | 288 | 0.78 | -0.04 |
| ss | 383 | 393 | 415 | 0.09 | -0.19 |
| ff | 158 | 157 | 184 | 0.55 | -0.02 |

At ss the error comes within 1 ps of its end so early only because the two terms cancel, and the
step term alone takes 0.68 us. What stays at 2 us is the pump's mismatch over the reset pulse and
the leakage, which the model puts at 0.2 ps or less.

## 3. Transistor check

The transistor loop follows the model's tail. Over the last 12 cycles of the CI run's transistor
record (step_compare.csv of the loop bench) the transistor reads -0.43 ps (tt), +2.14 ps (ss) and
+0.37 ps (ff) from the model. The longer whole-loop records of the same presets from before the lock
rule changed (runs/loop-whole-tt.txt, -ss.txt and -ff.txt at commit e0c79fe) ended at 0.236, 0.124
and 0.276 us at +9.06, +1.76 and +6.26 ps. The model at the same time after the first reference edge
reads +8.19, -0.45 and +5.94 ps, so the transistors lie +0.88, +2.21 and +0.32 ps above it. That is
the pump's zero-charge offset at the locked points (+0.67, +2.45 and +0.20 ps) within 0.25 ps. The
ring's slow creep after its start is not in the model, and the agreement leaves it no more than
about 1 ps here.

## 4. Removal

The tail is the normal response of this loop and no circuit change is needed for it. The start term
goes with the preset. The bench accepts the preset when the open-loop check run lies within ±0.05%
of the target (or at its third try), which allows up to about 10 ps of tail, and a limit of ±0.005%
would keep the term near 1 ps. The step term is set by the test, and only a higher zero (a smaller R
C1) would shorten it, which would cost phase margin. A held window after three time constants (0.8
us at tt, 1.2 us at ss) would read the static offset directly, but the transistor run costs about 65
CPU minutes a microsecond at tt. The transistor offset less the model's over the same cycles already
reads the circuit's own offset at the present run length (section 3). Neither change to the bench is
made here.
