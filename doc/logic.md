# CUEVA logic

The logic is not built yet. It is listed in `signoff/pending` with its bench, its reset test and its
flow. This page holds the rules it must follow, including those that the second review of the plan
added, so that they are in place when the RTL is written.

## 1. Modules

The logic is synthesisable SystemVerilog on the 250 MHz reference clock, with an asynchronous reset
that is released synchronously. Feedback edges are counted in their own domain, passed over in Gray
code and sampled on the falling reference edge. The modules are listed in the following table.

| Module | Duty |
|---|---|
| cueva_ctrl | top: registers to sequencer to analog codes |
| sequencer | reset, preset, band search, gain measurement, band check, trim, release, lock watch, relock (3 tries, then fail) |
| band_search | 5-step binary search on 64-cycle counts at 0.5 vdd |
| pump_trim | counts at 0.3 vdd and 0.7 vdd over 128 cycles; code = round(K / difference) |
| lock_detect | cumulative count difference; lock within ±1 for 128 cycles, loss at ±2 |
| ref_watch | no reference edge in 8 feedback cycles clears lock and holds the PFD in reset |
| registers | APB3; P, S, overrides, status, results; a ratio outside 10 to 20 is refused |

## 2. Band choice

The binary search ends on the largest code whose count at 0.5 vdd still reaches the target. The
next slower code is then counted too, and the nearer of the two codes that bracket the target is
kept. A plain search can otherwise stop a whole band step from the target, which leaves too little
of the window for a 10% drift of ring frequency with temperature after calibration.

pump_trim extrapolates the counts at 0.3 vdd and 0.7 vdd to the window's ends. When less than 10%
frequency margin to either end remains for the target, the neighbouring band on that side is
preferred, and the band is moved at most twice before calibration fails.

The model bench must carry cases that drift the ring by +10% and -10% after lock on the worst
channel, and show that vctrl stays inside the window.

## 3. Lock detection

Until lock is declared, the count difference is zeroed and the 128-cycle count restarts whenever the
difference leaves ±1. Cycle slips during acquisition can otherwise leave the difference at -2 after
the loop has locked, and lock would never be declared. Once lock is declared the baseline is held
fixed, so a later slip shows as loss of lock.

The logic bench must sweep the release phase across a reference period at the largest frequency
error that pump_trim accepts, and declare lock in every case.
