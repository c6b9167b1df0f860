# Converter bench against a 10-minute CPU share

The converter bench (`benches/d2s.py`) settles each of its 30 seeds from the nominal state for 3.5
self-bias time constants at 1 / (60 f), and then measures its duty over 2 ns at 1 / (100 f). The
clean-clone CI run of commit 369ffb3 printed 5.54, 6.45 and 4.85 CPU minutes at tt, ss and ff, 16.85
in all, against a share of 10. The bench was not changed, since no cut was found that keeps
start_diff_pct from rising and every seed within its numerical spread.

## 1. Where the time goes

The CPU time of each run is recorded in `d2s.json`. The split of the CI run is given in the
following table, in CPU minutes.

| Runs | tt | ss | ff | Sum |
|---|---|---|---|---|
| band search | 0.42 | 0.40 | 0.55 | 1.37 |
| nominal settling and duty | 0.24 | 0.29 | 0.16 | 0.69 |
| cold run of the worst seed | 0.31 | 0.29 | 0.38 | 0.98 |
| top run | 0.16 | 0.17 | 0.21 | 0.54 |
| 30 seeds, duty runs | 1.61 | 1.55 | 1.66 | 4.82 |
| 30 seeds, settling | 2.80 | 3.77 | 1.89 | 8.46 |
| bench | 5.54 | 6.45 | 4.85 | 16.85 |

Every run holds its step at the limit, so the time follows the count of time points. A 16 ns
settling run of seed 13 at tt took 4809 points and 15.2 CPU seconds, 3.2 ms a point. Without its
seeds' settling the bench would print 8.39 CPU minutes. The share leaves 1.6 minutes for the 90
settling runs, which at tt is about 0.66 time constants from the nominal state. About half of a
seed's offset from the nominal self-bias would then remain, where 3% remains now.

## 2. Slow state of a seed

A seed moves two groups of slow nodes away from their nominal state.

| Nodes | Resistor | Time constant | Mean voltage across the resistor over its distance from the settled mean |
|---|---|---|---|
| converter self-bias (biasp, biasn) | 1 MOhm to gainp, gainn | 0.9 to 1.6 ns at tt | 3.2 |
| band plates of the 8 ring nodes, 4 open switches each | 7.3 to 117 kOhm to the switch's complement | 0.7 to 1.3 ns at tt | 0.92 to 1.10 |

The ratios and time constants were fitted over a nominal settling run from the operating point at tt
(run folder `build/x13/chain/cal`, not kept). Seed 13, the start seed at tt, starts 31 mV from its
settled biasp and 9 mV from its settled biasn. After the 5.6 ns of the bench, its biasp is still 0.9
mV off, which accounts for the 0.0855% of start_diff_pct. Seeds 13, 19 and 24 at tt were settled for
16 ns (10 time constants) from the nominal state to give reference figures (run folders under
`build/x13/chain`, not kept). They are given in the following table, with the cold run of seed 13 in
the CI run.

| Seed | CI run (3.5 time constants) | 16 ns from the nominal state | Cold run, 18 ns from the operating point |
|---|---|---|---|
| 13 | 51.3929 | 51.3075 | 51.3074 |
| 19 | 48.7486 | 48.7500 | |
| 24 | 48.7340 | 48.7544 | |

Once a seed has settled, its cycles read within 0.003% of each other, and its drift is 0.0013% or
less.

## 3. Tried and not kept

Every trial below was run on the CI run's seed netlists at tt with ngspice directly (run folders
under `build/x13`, not kept). The errors are the duty less the 16 ns figure of section 2.

- A settling step of 6.7 ps or 10 ps stopped with "Timestep too small" at 0.02 to 0.3 ns, with trap
  and with gear, at replica nodes (xrep.vref, xrep.pvi, vbn). With the replica replaced by its two
  output voltages the run stopped at xring.s1n instead.
- A settling run at reltol 3e-3 or 1e-2 took the same 4809 points and 15.3 CPU seconds, and left the
  mean self-bias within 0.01 mV of the run at the default.
- The self-bias was set to the end value of an exponential, with its time constant free, fitted
  over a 1.6 ns run, and then settled for 0.8 ns. Biasp and biasn settle with different time
  constants (1.55 and 1.0 ns on seed 13), and a fit with two exponentials missed the settled biasp
  by up to 14 mV, with a sign that changed with the length of the fitted run.
- A correction of each slow node by its mean resistor voltage over the last two cycles of a 0.6 ns
  run, divided by the ratio of section 2, was repeated two or three times before the duty run. On
  the converter's nodes alone, seed 24 kept a 0.052% error from the band plates. On both groups it
  needed three runs, and seed 19 kept a 0.026% error.
- One such correction on both groups, followed by 2.4 ns of settling, moved seed 13 by 0.133%.
- Starting a run from saved node voltages leaves out the devices' internal nodes, which ngspice
  can't set. Seed 19, rerun twice for 0.6 ns from its 16 ns state with no correction, then read
  0.022% high, and its cycles fell by 0.012% through the 2 ns of the duty run. Every extra restart
  of a seed therefore moves its duty by up to about 0.01%.

The errors of the trials are given in the following table. CPU is that of one seed at tt, where the
bench's own settling and duty run take 10.0 s.

| Trial | Seed 13 | Seed 19 | Seed 24 | CPU (s) |
|---|---|---|---|---|
| CI run (3.5 time constants) | +0.0854 | -0.0014 | -0.0204 | 10.0 |
| exponential fit, 1.6 ns, then 0.8 ns | -0.0459 | -0.0670 | +0.1108 | 6.0 to 6.3 |
| converter nodes, 2 corrections | +0.0076 | +0.0057 | +0.0518 | 4.6 to 4.9 |
| both groups, 2 corrections | +0.0427 | | +0.0824 | 4.3 to 4.8 |
| both groups, 3 corrections | +0.0111 | +0.0257 | +0.0154 | 4.7 to 5.4 |
| both groups, 1 correction, then 2.4 ns | +0.1335 | -0.0365 | -0.0134 | 5.0 to 5.6 |

## 4. What is left

The duty runs and the runs outside the seeds take 8.39 of the 10 minutes by themselves. The bench
can fit the share only if each seed starts within a few percent of its own settled state on 34 slow
nodes, with no more than one extra restart. A correction that converges in one run on both groups,
such as one using the coupling between the converter and the band plates, was not found.
