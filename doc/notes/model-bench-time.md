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

## 4. Kicked run from the end state of the kick-free run

The jitter budget simulated the ring's start-up twice, for 5 ns in the kick-free run and for the
8 ns lead of the kicked run. The kick-free run now also writes every node voltage at its last
point, and the kicked run starts from these values by .ic, so that its operating point settles
only the nodes inside the devices. Its first kick comes 3 ns later, at the same time from the
start-up as before, and the kicked run is 5 ns shorter (36.9 ns in place of 41.9 ns in band 7 at
tt). A check deck of band 7 at tt, started from the state at 5 ns, put every rising edge of its
first 3 ns within 0.1 ps of a run that went on from the start-up, and each period within 1 fs
(run folder not kept). The state file holds every vector at every point (17 MB), so it is
removed once read.

The figures before are those of the clean-clone CI run of commit 369ffb3 and, at tt, of the
unchanged bench run the same day (`build/model-tt-before`). Those after come from `signoff sim
signoff/cueva.toml model -j 1` with `--corner tt --out build/model-tt`, `--corner ss --out
build/model-ss` and `--corner ff --out build/model-ff`, two runs at a time on a machine shared
with other runs (run folders not kept). The ring, pump, PFD, divider, filter and preset decks are
unchanged, and their CPU minutes show the load of each run.

| Figure | tt CI | tt before | tt after | ss CI | ss after | ff CI | ff after |
|---|---|---|---|---|---|---|---|
| cpu_min | 8.10 | 7.18 | 7.12 | 5.79 | 4.87 | 9.75 | 8.71 |
| blocks_cpu_min | 5.20 | 4.40 | 4.90 | 3.94 | 3.49 | 6.88 | 6.59 |
| jitter CPU, first band | 1.002 | 1.017 | 0.824 | 1.048 | 0.723 | 1.061 | 0.733 |
| jitter CPU, second band | 1.051 | 1.006 | 0.801 | | | 0.999 | 0.758 |
| lock_cpu_min | 0.84 | 0.76 | 0.59 | 0.80 | 0.66 | 0.81 | 0.64 |
| jitter_ps | 3.0895 | 3.0895 | 3.0897 | 3.4907 | 3.4912 | 2.6148 | 2.6143 |
| jitter_ring_ps | 2.4426 | 2.4426 | 2.4430 | 2.5000 | 2.4990 | 1.9956 | 1.9951 |
| jitter_bias_ps | 1.2740 | 1.2740 | 1.2736 | 1.6652 | 1.6676 | 1.4317 | 1.4313 |
| jitter of the second band (ps) | 2.5368 | 2.5368 | 2.5367 | | | 2.0058 | 2.0065 |
| jitter_kick_gap | 0.0326 | 0.0326 | 0.0326 | 0.0629 | 0.0629 | 0.0369 | 0.0368 |
| jitter_linearity_pct | 1.70 | 1.70 | 1.89 | 1.99 | 1.72 | 1.74 | 2.31 |
| jitter_kvco_isf_ghz_v | 8.059 | 8.059 | 8.084 | 8.925 | 8.927 | 5.407 | 5.422 |

The bands are 7 and 8 at tt, 4 at ss and 14 and 15 at ff, as before. The pump and resistor parts
are unchanged, since their runs are. The linearity check compares two large kicks with the small
ones and moves by up to 0.6 of a percentage point with any change of the ring's trajectory,
against its limit of 10%. The other figures of the budget move by as little (gamma_rms by 0.07% at
most, jitter_bias_vctrl_nv_1mhz by 0.4%, node_c_ff by 0.01%). Every figure outside the budget
(bw_min_mhz, bw_max_mhz, peaking_db and their channel, band and code, rows, trims, bands,
ring_creep_pct, the block figures and lock_us) is the same as in the CI run at each corner. The jitter budget takes about 0.2 CPU minutes a band less, or 0.4 at tt
and ff and 0.2 at ss at the CI run's load.

## 5. Limits of a cut by count

At the CI run's load the bench would take about 7.7, 5.6 and 9.4 CPU minutes with this change,
against a share of 15 over the three corners and 5.0 at tt. The CI run's parts are given in the
following table, in CPU minutes.

| Part | tt | ss | ff |
|---|---|---|---|
| ring runs | 4.31 | 3.13 | 5.88 |
| pump, PFD, dividers, filter and preset | 0.89 | 0.80 | 1.00 |
| jitter budget | 2.05 | 1.05 | 2.06 |
| cold starts of the logic | 0.84 | 0.80 | 0.81 |

The eight block runs of the ring at tt simulate 332 ns. Windows take 124 ns of it, and settling
takes the rest, 97 ns after a band change that switched a capacitor out, 47 ns after a change of
level, 40 ns after a band change that switched capacitors in only and 24 ns after the start of
each run. Ring decks run at tt
from the CI run's header and cells (run folders not kept) gave the following results.

| Deck | Result |
|---|---|
| bands 8 to 15 at the quiet levels, first 10 ns | 3.26 Newton iterations a time point, 95% of the CPU in device evaluation |
| the same with reltol 2e-3 or 5e-3 | 2 to 4% fewer iterations |
| the same with bypass=1, or with only op and on saved | no change |
| band 8 at 0.5 vdd, 100 and 50 steps a cycle | 4.8451 and 4.8381 GHz |
| the same at 35 steps a cycle (5.9 ps) | stalled on xrep.vref |
| pump with itl1 and itl2 of 400 | every point still stepped gmin, 3.5 times the CPU |

The error of each cycle against the settled frequency, in band 20 at tt with a 4 ps step, is given
in the following table.

| Change | Error |
|---|---|
| start from .ic at 0.25 vdd | -0.11% at 2.2 ns, -0.05% at 3.3 ns |
| 0.25 to 0.3 vdd | +0.12% at 2.5 ns, +0.06% at 3.0 ns |
| 0.3 to 0.5 vdd | +0.04% at 2.2 ns, +0.015% at 2.7 ns |
| b0 switched in at 0.5 vdd | +0.09% at 0.6 ns, +0.01% at 1.1 ns |
| b0 switched out at 0.5 vdd | -0.07% at 2.0 ns, -0.04% at 3.0 ns |
| b0 switched out at 0.3 vdd | -0.14% at 2.5 ns, -0.10% at 3.0 ns |

Each settling time of the schedule thus ends where the error is near 0.05 to 0.1%, the windows are
the shortest that hold two whole cycles when the estimate runs 15% high, and the slow blocks run at
the 4 ps bound. A shorter count in any of them would leave the ring points off by more than the
0.04 to 0.09% by which earlier runs agreed (note "Ring runs of the model bench spent most time on
bands that serve no channel"), so none was made.

Two further changes were considered and not made. Bands faster than every channel (0 to 5 at tt,
0 and 1 at ss, 0 to 11 at ff) enter only the band search, and their 0.25 vdd point bounds both the
search count and C3 from below. Skipping their 0.3 and 0.5 vdd points would save 0.66, 0.18 and
1.35 CPU minutes at tt, ss and ff, as estimated from the time points of the CI run's decks. Such a
band would carry no fit, however, and the logic bench takes the top of its range from the fit of
band 0 at tt and the bottom from the first corner at which every band carries a fit, which would
then be none. Starting each ring run from the end state of the run before saves nothing, since its
first change of band or level then needs as long to settle as a start from .ic. Even with the
first change the bench would stay near 21 CPU minutes over the three corners and near 7 at tt. The
share needs either less CPU a time point, which the device evaluation sets, or fewer ring points or
kicks, which would drop checks.
