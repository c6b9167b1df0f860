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

The search counts feedback edges over 64 reference cycles with vctrl preset to 0.5 vdd. A ring
exactly on the channel gives 64 counts, so the target count is 64 for every channel. Code 0 is the
fastest band. The search starts from code 0 and tries the bits from b4 down to b0, keeping each bit
whose trial code still counts 64 or more. It therefore ends on the slowest code that still reaches
the target. The next slower code (one higher) is then counted too, and the code whose count lies
nearer to 64 is kept, the faster one on a tie. A plain search can otherwise stop a whole band step
from the target, which leaves too little of the window for a 10% drift of ring frequency with
temperature after calibration.

pump_trim then counts feedback edges over 128 reference cycles at 0.3 vdd (C3) and at 0.7 vdd (C7),
and extrapolates both to the window's ends, 0.25 vdd and 0.75 vdd:

    E_low  = C3 - (C7 - C3) / 8
    E_high = C7 + (C7 - C3) / 8

A band must leave 10% of frequency margin to either end for the target count of 128. When
E_high < 1.1 x 128 the band is moved one code faster, and when E_low > 0.9 x 128 one code slower. The
counts are then taken again. The band is moved at most twice, and calibration fails when the margins
are still short, or when both are short at once.

The model bench must carry cases that drift the ring by +10% and -10% after lock on the worst
channel, and show that vctrl stays inside the window.

## 3. Trim rule

The pump code comes from the difference of the two gain counts of the chosen band:

    D    = C7 - C3
    code = round(K / D),   K = 665

The difference scales with Kvco/N, since D = 128 x Kvco x 0.4 vdd / (N x fref), and the loop gain
scales with the pump current times Kvco/N. A code proportional to 1/D therefore holds the loop
gain across bands and channels. K puts code 16 at the design point of the loop (Kvco = 5.8 GHz/V
at N = 20 and 0.7 V, where D = 41.6). Calibration fails when D is 0 or less, or when the code falls
outside 1 to 31. The benches that need a trim code (pump, loop), the model and the RTL all follow this
rule, with counts that are whole numbers (edges counted, fractions dropped).

## 4. Lock detection

Until lock is declared, the count difference is zeroed and the 128-cycle count restarts whenever the
difference leaves ±1. Cycle slips during acquisition can otherwise leave the difference at -2 after
the loop has locked, and lock would never be declared. Once lock is declared the baseline is held
fixed, so a later slip shows as loss of lock.

The logic bench must sweep the release phase across a reference period at the largest frequency
error that pump_trim accepts, and declare lock in every case.
