# The band search can keep the farther code when the target lies near the middle of a step

## 1. Cause

The logic bench case `band_centre` (`signoff sim signoff/cueva.toml logic --corner tt`, run folder
not kept) puts the target 0.48 of a band step below the centre of band 7 at tt, for N = 20
(reference 246.5 MHz, target 4.931 GHz, step 10.1% at 0.5 vdd). Band 7 is then the
nearer code, and the calibration model keeps it. The logic kept band 8.

The fits give counts of 67.27 for band 7 and 60.46 for band 8 over 64 reference cycles, so band 7
lies nearer to 64 by 0.27 of an edge. A window counts whole edges, and which of the two whole
numbers it reads depends on the phase of the ring at the window's start. In the run the logic read
68 and 61, so band 8 was nearer by one edge. One edge is 1/64 of the target, or 0.15 of a 10% step,
so the choice of the nearer code can only be trusted where the target lies more than about 0.2 of a
step from the middle between the two codes.

The loop still locked in band 8 with trim code 13, and vctrl stayed between 0.42 and 0.56 vdd after
release.

## 2. Fix

Not made. The RTL follows the rule as written (nearer of the two 64-cycle counts, the faster code on
a tie). Telling 0.48 from 0.52 of a step needs the two bracketing counts to differ by more than the
two edges of rounding, which takes counts of about 512 reference cycles for the here and above
trials (about 1.8 us more per calibration). The other way is to keep 64-cycle counts and restate the
case as the largest distance from the middle that the counts resolve. Either one changes the
calibration rule, so the choice is left to the owners of the rule.

## 3. On the fits of the scaled ring

On the fits written by `make fits` for the ring scaled by 3 and the trim constant 760, the logic
bench (`signoff sim signoff/cueva.toml logic -j 1`, run folder not kept) puts the target at
4.645 GHz, 0.48 of a step below the centre of band 8 at tt, and the logic keeps band 8 and locks.
The case was taken off the listed misses, since a listed case that passes counts as a failure. The
resolution of one edge is unchanged, so the case passes because of where this target's counts fall
against the whole edges, not because the rule now resolves 0.04 of a step.
