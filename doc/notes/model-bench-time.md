# Model bench over its share of the sign-off time

The model bench printed cpu_min = 7.57 at tt, 5.03 at ss and 9.60 at ff in the clean-clone CI
run of `signoff run signoff/cueva.toml`, where eight benches ran at once, and 6.86 at tt in the
same run's rerun of the pump bias fault under a lighter load. The sign-off allows it about 4.7 a
corner.

## 1. Cause

The CPU minutes that the bench printed after each part at tt in the CI run are given in the
following table.

| Part | CPU minutes |
|---|---|
| ring runs (ten transients) | 3.97 |
| pump, PFD, dividers, filter and preset | 0.59 |
| jitter budget, bands 7 and 8 | 2.51 |
| cold starts of the logic | 0.50 |

The ring runs spend about two thirds of their simulated time settling. The quiet run of bands 4 to
7 ran twice, because its windows were set from bands 0 and 3, which put the frequency of band 4
up to 19% high, and a window came out short. The lower levels took their step from the 0.7 vdd
points, about 20% faster than the fastest lower point. The jitter budget stepped its kick-free
run and its kicked run at 200 steps a cycle (1 ps).

A ring deck of `model/blocks.py` that held each step for 10 ns was run at tt and ff (run folders
not kept). After b0 was switched out at 0.25 vdd the ring ran 0.25% slow at 2.3 ns, 0.13% at
3.1 ns and 0.06% at 3.9 ns at tt. The error starts near 0.6% per 10.5 fF switched out and decays
with 1.15 to 1.3 ns at tt and 0.85 ns at ff, close to a plate resistor into its capacitor (1.225
ns at tt, 0.78 ns at ff with both spreads at 0.8). The larger bits now recover at the same rate
as the small ones, since their plate holders grow with the bit, so the former 9 ns for b2 to b4
left them near 0.005% against 0.1% for b0 and b1. A capacitor switched in settles to 0.07% within
1.4 ns.

The kicked run is sensitive to its step through the replica bias part, which rests on the cycle
mean of the ring's impulse sensitivity. Against 1 ps, budgets of band 7 at tt gave the following.

| Step | jitter_ps | jitter_bias_ps | CPU of the ring runs |
|---|---|---|---|
| 1 ps, 200 a cycle | 3.116 | 1.347 | 68.6 s |
| 1 ps less 0.005% | 3.125 | 1.356 | 72.4 s |
| 1.33 ps, 150 a cycle | 3.112 | 1.309 | 48.6 s |
| 2 ps, 100 a cycle | 3.053 | 1.194 | 33.1 s |

At 2 ps band 14 at ff lost 18% of its bias part. Timing the kicks by the fitted frequency instead
of a kick-free run put them 0.04% off at tt, which slid the four combs onto each other, so that run
stays.

## 2. Fix

- A capacitor switched out below 0.7 vdd settles for 2.5 plate time constants for b0 and b1 and
  4.6 for b2 to b4, the time constant being 1.225 ns times res_spread and cap_spread of the header.
- The lower levels are stepped at 50 steps a cycle of their own fastest estimate, with 5% to spare.
- The windows of a block's quiet run are set from the last two bands of the block before.
- A band whose estimate is out of reach with 10% to spare skips 0.75 vdd, since only its 0.7 vdd
  point enters the parameters of a band that serves no channel. The estimate runs high, and the
  bench fails if the band's 0.7 vdd point does not bear it out.
- The kick-free and the kicked runs of the jitter budget step at 120 steps a cycle, at most 1.7 ps.

## 3. Results

The figures before are those of the CI run. Those after come from `signoff sim signoff/cueva.toml
model -j 1 --corner tt --out build/model-tt3`, the same with `--corner ss --out build/model-ss3`,
and `--corner ff --out build/model-ff2`, on a machine shared with other runs (run folders not
kept). The ff run came before the skip at 0.75 vdd, which spares no band at ff, so its decks are
those of the final code. The load was similar before and after, and CPU minutes vary with it.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| cpu_min | 7.57 | 5.17 | 5.03 | 3.72 | 9.60 | 6.19 |
| blocks_cpu_min | 4.56 | 3.41 | 3.27 | 2.60 | 6.74 | 4.44 |
| bw_min_mhz | 5.962 | 5.959 | 8.045 | 8.026 | 5.303 | 5.325 |
| bw_max_mhz | 11.541 | 11.559 | 12.139 | 12.126 | 13.231 | 13.250 |
| peaking_db | 0.8155 | 0.8158 | 0.5211 | 0.5219 | 1.2384 | 1.2344 |
| rows | 98 | 98 | 67 | 67 | 137 | 136 |
| jitter_ps | 3.116 | 3.090 | 3.478 | 3.491 | 2.648 | 2.615 |
| jitter_ring_ps | 2.437 | 2.443 | 2.494 | 2.500 | 2.003 | 1.996 |
| jitter_bias_ps | 1.347 | 1.274 | 1.648 | 1.665 | 1.482 | 1.432 |
| jitter_pump_ps | 0.6019 | 0.6020 | 0.9579 | 0.9574 | 0.4886 | 0.4888 |
| jitter_resistor_ps | 1.2619 | 1.2622 | 1.4994 | 1.4985 | 0.7522 | 0.7526 |
| lock_us | 8.238 | 8.238 | 8.238 | 8.234 | 8.234 | 8.238 |
| ring_creep_pct | 0.120 | 0.120 | 0.153 | 0.154 | 0.115 | 0.102 |

The block figures other than ring_creep_pct (ring top, pump, PFD, dividers, filter and preset)
are unchanged, since their runs are. The worst rows keep their channel, band and code, except
bw_max_mhz at tt, which moves from N = 11 in band 18 to N = 19 in band 9 at 0.15% more. The bands
of the jitter budget are the same at every corner.

The bench stays above 4.7 CPU minutes at tt and ff. At tt the ring runs take 2.80, the other
blocks 0.60, the jitter budget 1.32 and the cold starts 0.44.
