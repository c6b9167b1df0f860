# Pump current at the locked vctrl

The model bench measured the pump's up and down current per code with vctrl held at 0.5 vdd, and
the linear model, the jitter budget and the SystemVerilog model took that current for every
channel. The channels lock between 0.34 and 0.63 vdd at tt, ss and ff, where the pump's source
cells have less or more headroom (CUEVA plan review, finding V6).

## 1. Change

The pump run now sweeps vctrl from 0.25 to 0.75 vdd in steps of 0.05 vdd for each code and
direction, which covers the fitted span of every band, so every locked vctrl lies inside it. The
linear model takes the mean of up and down at the row's locked vctrl, linear between the two
nearest levels, for the bandwidth, the peaking and the jitter budget, and a vctrl outside the
levels fails. `linear.pump_current` has no default vctrl. The SystemVerilog pump takes each
current at the model's own vctrl when up or dn changes, so a phase step about lock runs at the
locked vctrl's current.

The change of the mean current of code 16 against 0.5 vdd, from the runs of section 3, is given
in the following table in percent. Other codes differ from it by less than 0.4 of a point between
0.3 and 0.6 vdd.

| vctrl (vdd) | 0.25 | 0.3 | 0.35 | 0.4 | 0.45 | 0.55 | 0.6 | 0.65 | 0.7 | 0.75 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | +1.92 | +1.76 | +1.55 | +1.18 | +0.66 | -0.82 | -1.84 | -3.20 | -5.15 | -8.49 |
| ss | +3.22 | +2.72 | +2.22 | +1.62 | +0.90 | -1.14 | -2.68 | -4.83 | -8.06 | -13.14 |
| ff | +1.53 | +1.46 | +1.33 | +1.05 | +0.59 | -0.73 | -1.60 | -2.68 | -4.02 | -5.78 |

A tt deck of the same sweep at 0.025 vdd steps (run folder not kept) put the linear
interpolation over 0.05 vdd within 0.035% of the midpoints between 0.3 and 0.6 vdd and within
0.31% up to 0.75 vdd. Between 0.3 and 0.6 vdd, levels 0.1 vdd apart would err by up to 0.18%.

## 2. Cost

Every DC point of the former pump run went through gmin stepping, one for each of its 64 points
(four codes a sweep of t0 and t1). A DC sweep of vctrl steps gmin at its first point only, and
each later point converges from the one before. The new run therefore has the same 64 gmin
steppings, one per code and direction, and 640 plain points. The old and new decks, each run
alone in ngspice on the headers and cells of the runs of section 3, are compared in the following
table.

| Corner | Newton iterations, old | Newton iterations, new | CPU seconds, old | CPU seconds, new |
|---|---|---|---|---|
| tt | 36284 | 36749 | 9.5 to 11.3 | 10.1 to 13.8 |
| ss | 26306 | 29621 | 6.9 to 7.5 | 8.0 to 9.1 |
| ff | 38541 | 36219 | 9.9 to 13.6 | 9.7 to 11.2 |

The CPU seconds are the range of three runs each on a machine shared with other runs. The extra
levels cost at most about 2.5 CPU seconds a corner. Setting itl1 and itl2 to 400 did not avoid
the gmin stepping of the former run (note "Model bench over its share of the sign-off time").

## 3. Results

The figures after come from `signoff sim signoff/cueva.toml model -j 1 --corner tt --out
build/new-tt`, and the same with `--corner ss --out build/new-ss` and `--corner ff --out
build/new-ff` (run folders not kept). The figures before take every row's pump current at 0.5
vdd from the same runs' parameters. They equal the bandwidth and peaking figures of
`runs/fits/`, and the jitter figures before are those of `runs/fits/`.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bw_min_mhz | 5.9586 | 6.0543 | 8.0264 | 7.8212 | 5.3245 | 5.3794 |
| bw_max_mhz | 11.559 | 11.429 | 12.126 | 12.276 | 13.250 | 12.951 |
| peaking_db | 0.8158 | 0.8068 | 0.5219 | 0.5308 | 1.2344 | 1.2246 |
| pump_shift_pct | | -2.614 | | -2.386 | | -2.226 |
| pump_shift_vctrl_v | | 0.4395 | | 0.3924 | | 0.4612 |
| jitter_ps | 3.0895 | 3.0789 | 3.4907 | 3.4931 | 2.6148 | 2.6049 |
| lock_us | 8.238 | 8.238 | 8.234 | 8.234 | 8.238 | 8.238 |
| pump run, CPU seconds | | 10.8 | | 8.0 | | 10.4 |

The worst rows keep their channel, band and code at every corner. The largest change of pump
current is at N = 15 in band 13 at tt, N = 14 in band 8 at ss and N = 14 in band 25 at ff, each
near 0.6 vdd. At tt the new run's currents at 0.5 vdd agree with those of the former deck in an
unchanged bench run (`signoff sim signoff/cueva.toml model -j 1 --corner tt --out build/base-tt`)
within 0.001%. Every row passes with the current at the locked vctrl.
