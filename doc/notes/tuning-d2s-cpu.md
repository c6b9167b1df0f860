# Tuning and converter benches over their CPU budget

The tuning bench printed 5.4 to 5.8 CPU minutes a corner and the converter bench 4.3 to 5.5 in the
last clean-clone CI run, against 4 and 3.3 for the sign-off to fit its 2-core CI. Neither bench had
a design fault. The time went into settling, not into measuring.

## 1. Where the time went

The CPU time of each run is recorded in `runs.csv` (tuning) and `d2s.json` (converter). The runs
hold their step at its limit. In a seed's settling run at tt, 93% of the time went into loading the
devices, at 3.6 Newton iterations a step. The split of the last clean-clone CI run at tt is given
in the following table.

| Bench | Run | CPU (s) | Share of the run spent measuring |
|---|---|---|---|
| tuning | top (code 0, vctrl at vdd) | 9 | 9% |
| tuning | codes 0 to 31 | 247 | about 15% |
| tuning | drift, 150 ns | 70 | 15% |
| d2s | band search, 7 runs | 16 | 50% |
| d2s | nominal settling and duty | 13 | 11% |
| d2s | 30 seeds, settling | 105 | none |
| d2s | 30 seeds, duty at 1 ps | 117 | 95% |
| d2s | cold run, 20 ns at 1 ps | 40 | 25% |
| d2s | top | 9 | 50% |

A code run settled for 5 ns from its operating point and for 2.8 ns after each of its two vctrl
ramps (at tt), and measured for 0.5 ns or 5 cycles at each level. The operating point holds op and
on 0.1 V apart, which latches the other stages. Once the ring runs, every node moves to its mean
near the middle of its swing, its off plates are knocked by up to 0.25 V, and the kick on op and on
moves the converter's self-bias by 30 mV through its coupling capacitors. The first level of code
15 at tt still read 0.025% low after 5 ns (a copy of its deck, run folder not kept).

## 2. Changes

### 2.1 Tuning bench

- Every code run and the top run start balanced. An operating point at the starting vctrl gives
  the common voltage of op and on, every stage is set to it by `.ic`, and only the second stage
  is pulled ±50 mV apart. With the same kick on op and on the self-bias still started 30 mV off,
  and the level read 0.013% high after 2.8 ns. With the kick on the second stage it read within
  0.011% after 1.6 ns and 0.005% after 2.4 ns. The first level now settles for 1.6 plate time
  constants, as after a ramp.
- A window holds 4 cycles of the expected frequency or 0.2 ns, where it held 5 cycles or 0.5 ns.
  Three cycles were tried, but the creep then took halves of 1.5 cycles, and every code at ss was
  repeated with longer windows.
- Each code's step and windows come from the ratio of the last two codes, level by level. The
  step serves a frequency 2% above the estimate and the windows one 3% below it, so a code no
  longer runs at the step of the faster code before it.
- The drift run is unchanged, since it measures the recovery from the unbalanced start.

### 2.2 Converter bench

- The duty runs take 100 steps a cycle (2 ps at 5 GHz), where they took 200. Seed 1 at tt,
  from the same settled state, read 50.1658% at 1 ps, 50.1647% at 1.5 ps, 50.1564% at 2 ps,
  50.1535% at 2.5 ps and 50.1472% at 3.3 ps.
- The cold run of the worst seed settles from the operating point at the step of the settling
  runs up to 17.9 ns, and is measured from 18 to 20 ns at the duty step from that state, where it
  ran 20 ns at 1 ps and was measured from 15 ns.
- The nominal netlist settles for 7 self-bias time constants (11.2 ns at tt, 16.1 ns at ss, 7.2 ns
  at ff), where it had 16 ns at every corner.

### 2.3 Tried and not kept

- KLU and a `.save` of the measured nodes alone left every frequency unchanged and saved no more
  than 2% of CPU time.
- Two seeds in one deck, each with its own replica, ring, converter and prescaler, took as long as
  the two decks apart, since the time goes into loading the devices.
- An operating point of each seed's converter did not predict its settled self-bias, which moved
  the other way on seed 19.
- Each seed settled and measured in one run at the settling step cut the bench to 2.9 CPU minutes
  at tt, but moved seeds by up to 0.045% of duty, and start_diff_pct to 0.1005% against its 0.1%
  limit.
- Duty runs at 80 steps a cycle moved seeds by up to 0.037% and made seed 17 the worst seed in
  place of seed 13.

## 3. Results

The figures of `signoff sim signoff/cueva.toml tuning -j 1 --corner C` are given in the following
table, before (the last clean-clone CI run) and after (this change, run folders `build/tun3-tt`,
`build/tun3-ss` and `build/tun3-ff`, not kept). Steps counts the stop time over the step limit of
every run.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low_ghz | 1.16305 | 1.16305 | 0.70453 | 0.70453 | 2.13644 | 2.13644 |
| f_high_ghz | 12.5661 | 12.5659 | 8.11708 | 8.11710 | 19.6478 | 19.6481 |
| f_top_ghz | 13.0475 | 13.0472 | 8.32833 | 8.32706 | 20.5991 | 20.5989 |
| overlap_pct | 78.753 | 78.704 | 77.843 | 77.794 | 78.243 | 78.229 |
| step_span_max | 0.26246 | 0.26281 | 0.28675 | 0.28714 | 0.25474 | 0.25499 |
| step_margin_pct | 6.654 | 6.608 | 3.745 | 3.743 | 4.273 | 4.266 |
| settle_pct | 0.0201 | 0.0150 | 0.0232 | 0.0116 | 0.0185 | 0.0216 |
| drift_pct | +0.0005 | -0.0002 | -0.0020 | +0.0003 | -0.0013 | +0.0013 |
| steps (thousands) | 209 | 174 | 234 | 214 | 212 | 151 |
| cpu_min | 5.44 | 4.32 | 5.81 | 4.99 | 5.67 | 3.90 |

Over the 32 codes, no frequency moved by more than 0.065%, the largest at 0.25 vdd, where the first
level now reads settled. No code's overlap moved by more than 0.07 points nor its step margin by
more than 0.06 points. The drift run is the same deck as before at a vctrl up to 0.15 mV apart, and
its figure moved by up to 0.003 points, which is its numerical spread.

The figures of `signoff sim signoff/cueva.toml d2s -j 1 --corner C` are given in the following
table, before (the last clean-clone CI run) and after (run folders `build/d2s3-tt`, `build/d2s3-ss`
and `build/d2s3-ff`, not kept). The figures that the change leaves alone (band, vctrl, the
mismatch checks and the top run) are the same as before at every corner.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| duty_low_pct | 48.0661 | 48.0597 | 47.4566 | 47.4564 | 48.4111 | 48.4086 |
| duty_high_pct | 52.3819 | 52.3781 | 52.5388 | 52.5379 | 52.3116 | 52.2986 |
| duty_mean_pct | 50.2240 | 50.2189 | 49.9977 | 49.9971 | 50.3614 | 50.3536 |
| duty_sigma_pct | 0.7193 | 0.7197 | 0.8470 | 0.8469 | 0.6501 | 0.6483 |
| duty_nominal_pct | 50.0798 | 50.0736 | 49.8350 | 49.8305 | 50.2169 | 50.2146 |
| drift_max_pct | 0.0476 | 0.0467 | 0.0464 | 0.0511 | 0.0569 | 0.0532 |
| start_seed | 13 | 13 | 19 | 19 | 25 | 25 |
| start_diff_pct | 0.0855 | 0.0855 | 0.0110 | 0.0079 | 0.0547 | 0.0525 |
| freq_ghz | 5.0036 | 5.0018 | 5.0021 | 5.0006 | 5.0047 | 5.0026 |
| cpu_min | 5.01 | 3.41 | 5.55 | 4.00 | 4.33 | 2.90 |

No seed's duty moved by more than 0.018% at tt, 0.008% at ss and 0.057% at ff (seed 1), and the
worst seeds are the same. The rows move by 0.013% of duty at most, and start_diff_pct by 0.003%.

The CPU minutes were printed on a machine shared with other runs, with a load of 5 to 10 on 8 cores
(the CI run's own figures were also taken under load), so they vary by a few percent from run to
run. Repeats of both benches at tt (run folders `build/final-tuning-tt` and `build/final-d2s-tt`,
not kept) printed the same figures, with 4.35 and 3.50 CPU minutes. The tuning bench reaches 4 CPU minutes at ff only. At tt and ss its slow codes run at the 4 ps
limit (note "Tuning runs that stop early without an error"), 100 to 350 steps a cycle, and the
150 ns drift run alone takes about a minute. The converter bench at ss spends 2.4 CPU minutes in
the seeds' 8.1 ns of settling.
