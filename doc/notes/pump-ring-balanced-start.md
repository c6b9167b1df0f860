# Pump bench ring runs from a balanced start

The pump bench calibrates the 11 channels on the ring by the band search and trim rule of the logic,
then runs a zero-charge search and a spur run for every channel and for the three window levels of
the worst one. In the clean-clone CI run of commit 369ffb3 it printed 5.30, 4.75 and 5.95 CPU minutes
at tt, ss and ff (16.00 in all). Its share of the sign-off is 10 minutes over the three corners.

## 1. Where the time went

The following table sums the per-run CPU time of `pump.json` in that CI run by kind of run.

| Runs | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| ring (band search and trim points, with retries) | 153 | 122 | 192 |
| zero-charge searches, 14 runs | 58 | 59 | 57 |
| gain sweep | 18 | 15 | 16 |
| spur runs, 14 runs | 89 | 89 | 91 |

Every ring run held its step at the 4 ps bound (2391 time points over the 9.5 ns of the tt deck of
band 17 at 0.3 and 0.7 vdd) at 3.3 Newton iterations a point, and 90% of its time went into loading
the devices. A level cost 3.5 ns of settling and 1.2 ns of measurement. The charge and spur runs
spend most of their points on the clock edges.

## 2. Settling of the ring

The operating point of a ring run held op and on 0.1 V apart, so the other stages started latched
and the band plates were knocked as the ring started (note "Drift at ss cold and at ff with
passives +20%"). Copies of the bench's decks run 6 ns at a level, from `build/`, not kept, gave the
frequency over a 1.2 ns window against the settling ahead of it. The following table lists the
readings of a first level against the reading after 6 ns.

| Deck | Start | after 1.5 ns | after 2 ns | after 3.5 ns |
|---|---|---|---|---|
| tt, band 17, 0.3 vdd | op and on apart | -0.18% | -0.13% | -0.04% |
| tt, band 17, 0.3 vdd | balanced | +0.01% | +0.01% | +0.002% |
| ss, band 8, 0.3 vdd | op and on apart | -0.09% | -0.05% | -0.02% |
| ss, band 8, 0.3 vdd | balanced | -0.01% | -0.01% | -0.003% |

From a balanced start the level at 0.7 vdd of ss band 8 read within 0.004% of its value at 4.5 ns
from 0.75 ns on, and the level at 0.3 vdd of ff band 20 within 0.004% from 1 ns on. After the 0.1 ns
ramp from 0.3 to 0.7 vdd, the same ss deck still read 0.02% low after 3.5 ns, since the replica's
vbp loop is slowest there.

## 3. Changes

- Every ring level is a run of its own and starts balanced, as in the tuning bench. An operating
  point at the level gives the common voltage of op and on, every stage is set to it by `.ic`, and
  the second stage alone is pulled ±50 mV apart. The operating point is run once a level, with code
  0, since the plates hang on the ring nodes through capacitors alone. op and on must agree in it
  within 1 mV.
- A level settles for 1.5 ns, where it settled for 3.5 ns from its start or after its ramp. The
  window stays at 1.2 ns and the step bound at 4 ps.
- The first ring run of a corner starts at the step bound, where it planned for 12 GHz and ran at
  1.67 ps. A ring faster than 6.25 GHz is still rerun by the rule of 40 steps a cycle.

A level now costs 2.7 ns of simulated time and a corner three short operating points.

## 4. Tried and not kept

The following were run on copies of the bench's decks from `build/`, which were not kept.

- A ring step bound of 8 ps stopped with "Timestep too small" on `xrep.vref` at 0.47 ns (tt, band
  17). Held at 4 ps for the first 2.5 ns by corners of the vctrl source, bounds of 6 and 8 ps
  stopped the same way near 4 ns.
- `reltol=2e-3` in the ring runs saved 1% of the Newton iterations and left the frequencies within
  2e-8.
- Operating points with `gminsteps=0` took 240 iterations in place of 670 at tt, but failed on
  every charge and spur deck at ff, and the ff deck of band 31 found another operating point (0.38 V
  apart on one node). `noopiter` found the same other point there.
- A `.nodeset` from the operating point of a neighbouring channel's spur run left the gmin stepping
  in place (720 iterations).
- Skipping search codes that a frequency falling with the code would decide was not tried. In the
  CI run only codes 4, 6, 7, 20 and 24 at tt and 2, 3 and 16 at ss lay outside the chosen bands and
  their slower neighbours, 5 of 34 ring levels at tt and 3 of 28 at ss.

## 5. Step spread of the ring frequency

The first run of each corner now steps at 4 ps, where it stepped at 1.67 ps. Band 16 at 0.5 vdd then read 0.05% lower at tt, 0.02% at ss and 0.17% at ff, in runs of the
bench with that change alone (`build/pump-a-tt`, `build/pump-a-ss`, `build/pump-a-ff`, not kept).
The ring frequency at the 4 ps bound therefore carries a step error of up to 0.2% near 4.7 GHz,
which sets the spread of every figure derived from it. At ff, band 16 serves N = 18 and 19, and the
parabola of N = 19 had mixed a 0.5 vdd point at 1.67 ps with points at 0.3 and 0.7 vdd at 3.2 ps. Its
locked vctrl moved by 1.4 mV and spur_dbc rose by 0.59 dB in that run.

## 6. Results

The following table compares the CI run (before) with `signoff sim signoff/cueva.toml pump --corner C
-j 1 --out build/pump-c-C` of this change (after, run folders not kept), run two at a time while
other benches loaded the machine.

| Corner | Figure | Before | After |
|---|---|---|---|
| tt | spur_dbc, spur_window_dbc | -98.403, -87.528 | -98.414, -87.536 |
| ss | spur_dbc, spur_window_dbc | -101.701, -89.024 | -101.646, -89.026 |
| ff | spur_dbc, spur_window_dbc | -104.290, -87.971 | -103.737, -87.920 |
| tt, ss, ff | spur_channel | 20, 16, 19 | 20, 16, 19 |
| tt, ss, ff | gain_zero_ratio | 1.06667, 1.06350, 1.07901 | 1.06678, 1.06421, 1.07902 |
| tt, ss, ff | zero_offset_ps | 0.6611, 2.4635, 0.1972 | 0.6611, 2.4684, 0.1978 |
| tt, ss, ff | cal_failures | 0, 0, 0 | 0, 0, 0 |
| tt, ss, ff | ring_retries | 0, 0, 1 | 0, 0, 1 |
| tt, ss, ff | cpu_min | 5.30, 4.75, 5.95 | 3.61, 3.37, 4.82 |

The ring frequencies moved by +0.01% to +0.08% at 0.3 vdd, -0.16% to +0.01% at 0.5 vdd and -0.006%
to +0.03% at 0.7 vdd. Every band and trim code is unchanged at tt and ss, and unit_ua and every
printed charge moved by 0.73 aC or less. At ff band_N18 rose from 16 to 17 with trim 17 at both. The
64-cycle count of N = 18 at band 17 is 62.9993 in the CI run and 63.0022 now, so the nearest-code
choice went from a tie, which keeps band 16, to band 17. That channel's spur rose from -109.5 to
-104.4 dBc, 0.7 dB below the worst channel. The spur of N = 19 at ff rose by 0.55 dB, which is the
step spread of section 5. The spur rows stay more than 55 dB inside their -32 dBc limit.

The ring runs fell from 153 to 77 s at tt, from 122 to 62 s at ss and from 192 to 126 s at ff. The
runs that this change leaves alone (charge searches, gain sweep and spur runs) took 14% to 16% less
CPU time than in the CI run at tt and ss and the same at ff, so part of the cut at tt and ss comes
from a lighter load on the machine.

## 7. Open

The three corners print 11.80 CPU minutes, against 10 for the bench. The charge searches, the gain
sweep and the spur runs now take 140 to 160 s a corner, and their time points lie on the clock edges,
not on the step bounds. The ring runs are set by the 4 ps bound, since longer steps stall the
solver on `xrep.vref`, and by the 2.7 ns of a level.
