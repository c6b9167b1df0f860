# Ring runs of the model bench spent most time on bands that serve no channel

## 1. Cause

The model bench ran every band of the ring at all five levels (0.25, 0.3, 0.5, 0.7 and 0.75 vdd),
in four transients by blocks of bands. At tt the ring runs took 4.65 of the bench's 6.33 CPU
minutes (`signoff sim signoff/cueva.toml model --corner tt`, run folder not kept).
The slow block (bands 16 to 31) alone simulated 308 ns at the 4 ps step cap and took 2.1 minutes.
Yet only bands 6 to 19 enter a row at tt, 2 to 11 at ss and 14 to 31 at ff. The slow bands were
also the ones with the longest windows and with the largest creep after a capacitor was switched
out (0.84% for band 28 at tt, 1.04% at ss).

## 2. Fix

Each block now runs its quiet levels (0.7 and 0.75 vdd) for every band first. A band is served only
where its counts keep 10% margin at both ends, and with C3 of zero or more the high end
C7 + (C7 - C3)/8 is at most 9/8 C7. A band whose 0.7 vdd point gives 9/8 C7 below 1.1 x 128 at
N = 10 therefore serves no channel whatever it does lower down (`linear.out_of_reach`). Such a band
is not run at 0.25, 0.3 and 0.5 vdd, gets no fit, and is listed in `ring.unserved` of params.json,
with its 0.7 vdd frequency in blocks.json. The remaining bands of the block run their lower levels
in a second transient, in the same order and with the same settling as before. Their windows are
set from the band's own 0.7 vdd point and the level ratio of the slowest band measured so far, and
their step from the fastest 0.7 vdd point among them.

The calibration model bounds the 0.5 vdd count of an unserved band by its 0.7 vdd point. That bound
is below 64 at every channel, so the binary search never keeps such a band. The bench fails with a
model error where the choice of the nearer band would depend on the unknown count, and where the
margin walk reaches an unserved band, which would have ended in failure anyway.

Running each lower level as a transient of its own, with a step from the level's own estimate, was
also tried at tt (signoff sim model, run folder not kept). It cut another 13% of time points, but the points at
0.3 vdd of bands 0 to 15 read up to 0.25% low against the earlier runs, so it was withdrawn.

## 3. Results

The following table compares the model bench before and after the fix, from `signoff sim
signoff/cueva.toml model -j 1` at each corner (run folders not kept).
The machine was shared with other benches, so CPU minutes vary with load by up to a factor of 1.7
between runs of identical decks. Time points of the ring runs do not.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| unserved bands | | 22-31 | | 13-31 | | none |
| ring time points | 170,893 | 128,477 | 192,911 | 97,490 | 210,283 | 194,510 |
| ring simulated (ns) | 519 | 379 | 700 | 338 | 430 | 433 |
| ring_creep_pct | 0.84 | 0.085 | 1.04 | 0.096 | 0.051 | 0.036 |
| bw_min_mhz | 5.293 | 5.290 | 7.392 | 7.443 | 5.178 | 5.179 |
| bw_max_mhz | 9.695 | 9.688 | 10.207 | 10.210 | 10.738 | 10.747 |
| peaking_db | 0.887 | 0.888 | 0.551 | 0.548 | 1.262 | 1.261 |
| jitter_ps | 4.523 | 4.532 | 5.232 | 5.228 | 4.055 | 4.046 |
| cpu_min | 6.33 | 5.43 | 6.75 | 4.51 | 7.02 | 8.40 |

The cpu_min after the fix at tt and ss is that of a second pair of runs of the same decks at a
lighter load (a first pair printed 6.93 and 6.00). At ff every band serves a
channel, so only the step of the lower levels changed, and the higher cpu_min there comes from the
load (the unchanged pump, PFD, divider, filter and preset runs took 1.17 times as long as before).
Every point that both runs measured agrees within 0.07% at tt, 0.09% at ss and 0.04% at ff.

With the pump bias resistor doubled (the planted fault, signoff sim model at tt on a patched copy)
the bench still gives bw_min_mhz = 2.96 and misses the bandwidth_low row.
