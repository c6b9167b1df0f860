# Quadratic band fit missed the S-shaped tuning curve

## 1. Cause

The loop model fitted each band as f = c0 + c1 x + c2 x^2 (x = v/vdd - 0.5) through the model
bench's points at 0.3, 0.5 and 0.7 vdd. The ring's tuning curve is S-shaped. Its gain peaks near
0.55 vdd (0.6 vdd at ff) and falls by a factor of 2 to 3 toward 0.25 and 0.75 vdd. On band 7 at tt
it rises from 3.7 GHz/V at 0.25 vdd to 9.4 GHz/V at 0.56 vdd and falls to 5.2 GHz/V at 0.75 vdd. The
gain of a quadratic changes linearly with vctrl, so the fitted gain was 13% to 18% low near the peak
and up to 2.4 times the measured gain at the ends.

The curve was measured by dense sweeps of 21 levels from 0.25 to 0.75 vdd in steps of 0.025 vdd, one
band per transient through `blocks.ring_run`, with the header and netlist written by `signoff sim
signoff/cueva.toml model` at each corner. Bands 0, 7, 16 and 31 were swept at tt and band 7 at ss
and ff. The decks are not kept in the repository. The reference gain at each level is the slope of a
quadratic through the five nearest levels.

## 2. Fix

The model bench measures every band at 0.25, 0.3, 0.5, 0.7 and 0.75 vdd and fits a quartic
(`blocks.tuning_fit`, degree `FIT_DEGREE`). With five points the quartic passes through every one,
so the trim counts at 0.3 and 0.7 vdd are unchanged. A band that serves no channel is
run at 0.7 and 0.75 vdd only and gets no fit (note "Ring runs of the model bench spent most time
on bands that serve no channel"). `ring.fit` holds 1 to 6 coefficients per band
(f = sum c_k x^k). The linear model takes the operating vctrl as the lowest rising crossing of the
fit. `phase_step.py` pads every band to 6 coefficients in params.svh, where coefficient j of band k
is word 6k + j of `CUEVA_FIT` and `CUEVA_FIT_TERMS` gives the count.

The levels run in rising order, so that no step of vctrl exceeds 0.2 vdd. An earlier order that stepped
from 0.75 to 0.25 vdd left 0.45% creep in the following window at tt. Below 0.7 vdd a step that
turns out b2, b3 or b4 settles for 9 ns, because band 16 read 0.85% slow at 0.3 vdd 3.5 ns after b3
was turned out.

## 3. Fit against the dense sweeps

The following table gives the largest error of the fitted frequency and gain against the dense
sweeps. The old fit is that of `signoff sim signoff/cueva.toml model --corner tt` (ss, ff) before
the fix, and the new fit that of the same runs after it. Gain errors are given over 0.25 to 0.75 vdd
and over 0.325 to 0.675 vdd, which holds every operating point of the served bands.

| Corner | Band | Old f (%) | Old gain (%) | New f (%) | New gain (%) | New gain, 0.325-0.675 (%) |
|---|---|---|---|---|---|---|
| tt | 0 | -1.36 to +2.00 | -17 to +139 | -0.42 to +0.26 | -15.1 to +8.4 | -5.2 to +8.4 |
| tt | 7 | -1.35 to +2.36 | -13 to +116 | -0.16 to +0.19 | -9.7 to +4.8 | -1.3 to +4.8 |
| tt | 16 | -1.52 to +2.43 | -16 to +132 | -0.33 to +0.19 | -11.9 to +6.7 | -2.9 to +6.7 |
| tt | 31 | -1.69 to +2.60 | -18 to +144 | -0.41 to +0.48 | -14.6 to +7.7 | -4.9 to +7.7 |
| ss | 7 | -3.80 to +2.10 | -17 to +110 | -0.25 to +0.55 | -13.2 to +7.1 | -4.4 to +7.1 |
| ff | 7 | -0.53 to +1.53 | -10 to +56 | -0.34 to +0.18 | -7.7 to +4.8 | -7.7 to +4.8 |

The aim of 0.2% in frequency and 5% in gain over 0.25 to 0.75 vdd is not met. Fits made from the
dense points themselves show what each form can reach, as listed below (worst of the six sweeps).

| Fit through | Coefficients | f (%) | Gain (%) | Gain, 0.325-0.675 (%) |
|---|---|---|---|---|
| 0.3, 0.5, 0.7 vdd | 3 | 3.69 | 144 | 38.6 |
| 0.25, 0.3, 0.7, 0.75 vdd | 4 | 1.99 | 30 | 29.6 |
| 0.25, 0.3, 0.5, 0.7, 0.75 vdd | 5 | 0.47 | 15.7 | 9.0 |
| 0.25, 0.3, 0.4, 0.5, 0.7, 0.75 vdd | 6 | 0.17 | 20.2 | 4.4 |
| 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75 vdd | 7 | 0.06 | 18.1 | 3.7 |

The cubics tried left 15% to 30% in gain even inside 0.325 to 0.675 vdd. The gain error of every
form is largest at 0.25 and 0.75 vdd, where the reference slope is also least certain. In fits from
the dense points a sixth level at 0.4 vdd brings the frequency within 0.2% and the gain within 5%
inside the operating range, at a further rise in run time.

## 4. Run time and open points

The ring runs grow from 3 to 5 levels and from 293 ns to 520 ns simulated at tt. The block
measurements took 5.47 CPU minutes at tt, 4.69 at ss and 6.66 at ff, against 3.20, 3.18 and 3.63
before the fix and an aim of about 4.5 at tt.

Band 28 reached from band 20 (b3 turned in) still creeps by up to 0.92% at 0.3 vdd at tt, and band
22 reached from band 18 (b2 turned in) by 1.09% at 0.25 vdd at ss. A large capacitor turned in below
0.7 vdd therefore settles more slowly than the 0.8 ns it is given. Neither band is covered by the
dense sweeps.

## 5. Model bench figures

The model bench gave the following figures before and after the fix. At ss the jitter budget moved
from band 4 to band 3, the band in which calibration ends at N = 20.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bw_min_mhz | 5.71 | 5.29 | 6.75 | 7.36 | 5.34 | 5.18 |
| bw_max_mhz | 9.18 | 9.56 | 10.68 | 10.08 | 10.51 | 10.73 |
| peaking_db | 0.84 | 0.89 | 0.58 | 0.55 | 1.23 | 1.26 |
| jitter_ps | 8.52 | 8.17 | 9.10 | 9.42 | 7.38 | 7.29 |
| jitter_kvco_fit_ghz_v | 7.35 | 8.26 | 6.32 | 9.23 | 5.56 | 5.81 |
| jitter_kvco_isf_ghz_v | 8.81 | 8.89 | 7.75 | 9.94 | 5.93 | 5.99 |
| blocks_cpu_min | 3.20 | 5.47 | 3.18 | 4.69 | 3.63 | 6.66 |
| cpu_min | 4.32 | 6.67 | 4.28 | 5.77 | 4.72 | 7.79 |
