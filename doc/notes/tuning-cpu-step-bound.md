# Tuning bench CPU time at the 4 ps step bound

The tuning bench printed 6.80, 8.10 and 6.23 CPU minutes at tt, ss and ff in the clean-clone CI run
of commit 369ffb3 on the sign-off machine, 21.13 together, against a share of 12 minutes with at
most 4.0 at tt. At ss the code runs now take a step bound of a twentieth of the top period, 6.0 ps,
which brings that corner to 6.74 minutes with the same rows. The tt and ff corners keep the 4 ps
bound and every figure. The share of 12 minutes can't be reached while the bench keeps its 50 steps
a cycle, its settling and its 150 ns drift run, as section 4 shows.

## 1. Where the time goes

Each run's CPU time is written to `runs.csv`. The following table sums it by kind of run for the
CI run, with the thousands of time points (stop time over step bound) in brackets. A time point
costs 2.3 to 2.5 ms on this machine. In a copy of the code 31 deck at tt, 93% of it went into
loading the devices, at 3.1 Newton iterations a point.

| Runs | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| top run (code 0 at vdd, 0.8 ps) | 11 (4.3) | 13 (5.9) | 7 (3.1) |
| codes at 50 steps a cycle | 131 (52), codes 0 to 10 | 80 (31), codes 0 to 5 | 196 (79), codes 0 to 19 |
| codes at the 4 ps bound | 180 (78), codes 11 to 31 | 304 (137), codes 6 to 31 | 80 (30), codes 20 to 31 |
| drift, 150 ns at 3.81 ps | 85 (39) | 88 (39) | 91 (39) |

## 2. Step bound at slow corners

At each stalled point ngspice cut the step to about 1e-23 s and stopped with "Timestep too small",
with the trouble at xrep.vref or vdd. In the stalled code 31 deck at tt with 8 ps, whose every node
was written, the converter's midp, midn, gainp and gainn moved by 0.3 to 0.4 V over the last five
points, so the stall came at a converter edge. Copies of the CI run's decks with other bounds gave the results in the following table
(run in `build/`, not kept). Steps a top cycle counts the bound against that corner's f_top_ghz
(13.05 GHz at tt, 8.33 GHz at ss).

| Deck | Bound (ps) | Steps a top cycle | Result |
|---|---|---|---|
| code 31, tt | 5 | 15.3 | ran to the end |
| code 31, tt | 6 | 12.8 | stalled at 16.9 ns of 17.5 ns |
| code 31, tt | 8 | 9.6 | stalled at 3.6 ns |
| code 31, tt | 10.7 | 7.2 | stalled at 3.2 ns |
| drift, tt | 6 | 12.8 | stalled at 2.1 ns |
| drift, tt | 8 | 9.6 | stalled at 2.7 ns |
| code 31, ss | 6 | 20.0 | ran to the end, 0.004% to 0.011% below the 4 ps frequencies |
| code 31, ss | 8 | 15.0 | ran to the end, 0.010% to 0.025% below |
| code 31, ss | 12 | 10.0 | stalled at 3.1 ns |
| code 31, ss | 16 | 7.5 | stalled at 6.6 ns |

At ff, codes 23 to 31 stopped early at 4.6 to 5 ps (note "Tuning runs that stop early without an
error"), about 10 to 11 steps a top cycle. The converter's edges are slower where the ring is
slower, and the stalls set in at 10 to 13 steps a top cycle at each corner tried. The bound of the code runs is
now the longer of 4 ps and a twentieth of the top period (`step_bound` in `benches/tuning.py`),
which gives 4 ps at tt (3.83 ps) and ff (2.43 ps) and 6.0 ps at ss. The top run and the drift run
keep 4 ps, since they step at 0.8 ps and 3.81 ps.

## 3. Tried and not kept

- A corner every 4 ps over the first 4 ns (3.81 ps in the drift deck), with a longer bound after
  it, as in the preset bench. Code 31 at tt stalled at 4.5 ns with 10.7 ps and at 14.7 ns with
  8 ps. The drift deck stalled at 4.05 ns with 6 ps and at 5.2 ns with 8 ps. The stalls are
  therefore not confined to the start. Every corner also cost about four time points, because
  ngspice cuts the step after each corner to a tenth.
- Solver options on code 31 at tt with an 8 ps bound: gear, gear with maxord=2, itl4=100,
  reltol=1e-4, abstol=1e-10 with chgtol=1e-16, trtol=1, bypass=0, gmin=1e-10, klu, rshunt=1e12,
  and cshunt=1e-18 and 1e-17. Every run stalled, between 0.29 ns (trtol=1) and 16.3 ns
  (cshunt=1e-17).
- reltol=3e-3 and 1e-2 at 4 ps gave 3.07 and 3.04 Newton iterations a point against 3.10, so a
  looser tolerance saves nothing.
- Shorter settling after the start and after each ramp. It was judged on the CI run's waveforms by
  starting each window earlier, which understates the change, since the next ramp would also come
  sooner. The results are given in the following table.

| Settling (plate time constants) | 1.6 (kept) | 1.2 | 1.0 |
|---|---|---|---|
| settle_pct at tt, ss, ff (%) | 0.015, 0.012, 0.022 | 0.030, 0.052, 0.046 | 0.085, 0.106, 0.135 |
| largest frequency change at tt, ss, ff (%) | | 0.023, 0.060, 0.032 | 0.039, 0.140, 0.065 |
| code time saved | | 15% | 23% |

A window holds 4 cycles, the least in which each half of the creep is sure to hold a whole cycle
(note "Tuning and converter benches over their CPU budget"), so the windows were left alone.

## 4. What holds the bench above 12 minutes

The drift run takes 150 ns at 50 steps a cycle, 39,400 time points and 85 to 91 s at each corner,
which is 4.4 of the 12 minutes. The code runs measure 96 levels a corner, each settled for 1.6
plate time constants and measured over 4 cycles. With no step bound at all, every code at 50 steps
a cycle of its fastest level, the CI run's decks would still take 139, 132 and 144 thousand time
points, about 5.4, 5.0 and 5.9 CPU minutes at the CI run's cost per point, 16.4 together. A cut to
12 minutes would need fewer steps a cycle, shorter settling or a shorter drift run, each of which
changes what a row measures.

## 5. Results

The figures of `signoff sim signoff/cueva.toml tuning -j 1 --corner C` are given in the following
table, before (the CI run) and after (this change, run folders `build/tun-tt`, `build/tun-ss` and
`build/tun-ff`, not kept). The tt and ff runs are the same decks as before, and their figures are
equal to every printed digit.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low_ghz | 1.16305 | 1.16305 | 0.704529 | 0.704504 | 2.13644 | 2.13644 |
| f_high_ghz | 12.5659 | 12.5659 | 8.1171 | 8.1171 | 19.6481 | 19.6481 |
| f_top_ghz | 13.0472 | 13.0472 | 8.32706 | 8.32706 | 20.5989 | 20.5989 |
| overlap_pct (code) | 78.7042 (3) | 78.7042 (3) | 77.794 (3) | 77.794 (3) | 78.2291 (3) | 78.2291 (3) |
| step_span_max (code) | 0.262812 (3) | 0.262812 (3) | 0.287135 (3) | 0.287135 (3) | 0.254989 (3) | 0.254989 (3) |
| step_margin_pct (code) | 6.60843 (3) | 6.60843 (3) | 3.74258 (3) | 3.74258 (3) | 4.26638 (0) | 4.26638 (0) |
| settle_pct | 0.0150166 | 0.0150166 | 0.0116081 | 0.0165501 | 0.0215861 | 0.0215861 |
| drift_pct | -0.000171137 | -0.000171137 | +0.000277817 | +0.000277817 | +0.00125691 | +0.00125691 |
| drift_band, drift_vctrl_v | 8, 0.373794 | 8, 0.373794 | 4, 0.337368 | 4, 0.337368 | 15, 0.371223 | 15, 0.371223 |
| drift_ghz | 5.03868 | 5.03868 | 5.00966 | 5.00966 | 4.99765 | 4.99765 |
| retries | 0 | 0 | 0 | 0 | 0 | 0 |
| cpu_min | 6.80 | 6.92 | 8.10 | 6.74 | 6.23 | 6.19 |

At ss, codes 6 to 31 now run at 4.14 to 6.0 ps where they ran at 4 ps. Their time points fell from
137 to 94 thousand and their CPU time from 304 s to 224 s, since a longer step takes more Newton
iterations. The frequencies read up to 0.08% lower, at code 10, whose 0.75 vdd level now runs at 53
steps a cycle against 79. Neighbouring codes move together, so no code's step margin moved by more
than 0.032 points (code 8) nor its overlap by more than 0.037 points (code 6), and the worst codes
of every row are unchanged. settle_pct rose to 0.0166% (code 11), below the 0.0216% of ff. The
drift run is the same deck as before.

The CPU minutes of the tt and ff runs differ from the CI run's by 2% or less on the same decks,
which is the spread between runs on this machine (load average 6 to 7 on 8 cores). Together the
three corners print 19.8 CPU minutes.

The band bits fault still applies to the ring. With it applied in a scratch copy of the project,
the bench at tt (run folder `build/fault-tt` of that copy, not kept) printed overlap_pct -170.83
at code 15, so band_overlap_tt fails, with 4 retries and 7.78 CPU minutes.
