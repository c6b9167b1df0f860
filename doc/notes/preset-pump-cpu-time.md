# Preset and pump benches within their CPU time

In the clean-clone CI run of commit e0c79fe, the preset bench printed 5.9 to 6.1 CPU minutes a
corner and the pump bench 4.4 to 7.4. Both benches now print the same figures within the shares
given below, at a fraction of that time.

## 1. Where the time went

The preset bench ran both of its 0.6 us decks at a 5 ps step bound, which is 120,000 steps a deck
for a filter whose fastest time constant after the first nanosecond is several nanoseconds.

The pump bench writes each run's CPU time to `pump.json`. The following table sums it by kind of
run for the CI run.

| Runs | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| ring, first attempts | 110 | 88 | 130 |
| ring, retries after a stall | 0 | 0 | 95 |
| zero-charge searches and gain sweep | 55 | 53 | 67 |
| spur runs | 135 | 125 | 155 |

A spur run spent about 1 s on its operating point and the rest on seven reference cycles at a
40 ps bound. A PFD run spends most of its Newton iterations on the clock edges, where the
truncation error sets the step, so a coarser bound between the edges saves less than its ratio.

## 2. Preset runs

With a 0.5 ns or a 50 ps bound over the whole run, one of the two decks at each corner stopped with
"Timestep too small" on node cal, 72 ps (ff, from 0 V), 89 ps (tt, from vdd) and 104 ps (ss, from
0 V) into the run, so the stall comes from the cal edge and the decode behind it. The cal source
now carries a corner every 5 ps up to 1 ns. ngspice never steps past a breakpoint, so the step stays
at 5 ps or less there, and the 0.5 ns bound holds for the rest. Every deck at the three corners
then ran clean, and preset_us and preset_err_pct came out equal to the CI run's to four digits
(0.09240 against 0.09241 us at ff). These trial decks were run from `build/` and were not kept.

## 3. Pump runs

The changes and their effect at the worst channel, taken from single decks of the CI run at tt and
ss, are the following.

- Spur runs settle for one cycle and measure two, at a 200 ps bound. Vm of N = 20 at tt read
  0.81755 uV against 0.81658 uV over four cycles after three (+0.12%), and Vm of N = 16, the most
  sensitive channel tried, read +0.42%. The bound alone moved Vm by 0.05% or less against 40 ps.
- The zero-charge search starts at its first offset. The first cycle's charge at zero offset
  differs from the second's by 0.13 aC, against about 20 aC a picosecond of offset. The first clock
  edge now comes at 1.1 ns, so that the charge window of the -4 ps cycle starts inside the run.
- The search and the gain sweep keep their 20 ps bound. At 100 ps the charge of the zero-offset
  cycle moved by 1.5 aC (N = 16 at tt), which moved that channel's zero-charge offset by 0.03 ps
  and its Vm by 21%. At 50 ps it still moved by 0.5 aC.
- A ring level is measured over 1.2 ns instead of 2 ns after the same 3.5 ns settling. The
  frequency moved by 0.005% at tt and by 0.01% at ss.
- After a stalled ring run has run clean at 0.8 of its step, every later ring run of the corner
  starts from that step.

Three further cuts were run at whole corners and dropped.

- A 100 ps bound in the zero-charge searches. It moved the zero-charge offsets by up to 0.03 ps.
  In the ff run with it, the offset of N = 19 moved by 0.014 ps and spur_dbc read 0.7 dB high.
- A 2 ns settling after each vctrl ramp. At tt the 0.7 vdd level read within 0.005% of its 3.5 ns
  value, but at ss it read 0.3% low, because the replica's vbp loop is slowest there, and the trim
  codes of N = 15, 16 and 17 rose by one.
- Spur runs over the first two cycles, with no settling cycle. The tt run printed 2.91 CPU minutes
  with spur_dbc 0.035 dB lower, but at ff Vm of N = 19 read 6.4% high and spur_dbc 0.54 dB high.

The ring stalls at ff are not mended. The stalled deck of band 24 at 0.5 vdd stopped at 1.857 ns
with "trouble with node xrep.vref" after the step had been cut to 5e-24 s, and it stopped at the
same time with `itl4=40`, `abstol=1e-10` and `rshunt=1e9`, and earlier with gear, `xmu=0.45` and the
KLU solver. At 3.2 ps it ran clean. Since no step is too short for it, the Newton iteration itself
fails at that time point. These decks were not kept.

## 4. Results

The following table compares the CI run (before) with `signoff sim signoff/cueva.toml preset -j 1
--corner C` and `signoff sim signoff/cueva.toml pump -j 1 --corner C` of this change (after), each
run two at a time while other benches loaded the machine (load average 6 to 10 on 8 cores).

| Bench | Corner | Figure | Before | After |
|---|---|---|---|---|
| preset | tt | preset_us | 0.1499 | 0.1499 |
| preset | ss | preset_us | 0.2258 | 0.2258 |
| preset | ff | preset_us | 0.09241 | 0.0924 |
| preset | tt, ss, ff | preset_err_pct | 0.02996, 0.06191, 0.08163 | the same |
| preset | tt, ss, ff | cpu_min | 6.03, 5.88, 6.06 | 0.099, 0.098, 0.101 |
| pump | tt | spur_dbc, spur_window_dbc | -98.420, -87.538 | -98.403, -87.528 |
| pump | ss | spur_dbc, spur_window_dbc | -101.653, -89.039 | -101.701, -89.024 |
| pump | ff | spur_dbc, spur_window_dbc | -104.297, -88.035 | -104.290, -87.971 |
| pump | tt, ss, ff | spur_channel | 20, 16, 19 | 20, 16, 19 |
| pump | tt, ss, ff | gain_zero_ratio | 1.06686, 1.06354, 1.07984 | 1.06667, 1.06350, 1.07901 |
| pump | tt, ss, ff | cal_failures | 0, 0, 0 | 0, 0, 0 |
| pump | tt, ss, ff | ring_retries | 0, 0, 17 | 0, 0, 1 |
| pump | tt, ss, ff | cpu_min | 5.01, 4.44, 7.45 | 3.17, 2.72, 3.77 |

Every band and trim code is unchanged at tt and ss. At ff two codes moved, each from a count that
lay within 0.01% of a whole number. The count of N = 18 at band 17 fell from 63.0004 to 62.9993,
which makes the nearest-code choice a tie that keeps band 16. The 128-cycle count of N = 17 at 0.7
vdd rose from 153.994 to 154.004, which gives trim 17 instead of 18. Their spurs (-109.5 and
-106.1 dBc) stay below the worst channel's. The charge points of the gain sweep moved by 0.6 aC at
most.

The pump bench still prints more than 3 CPU minutes at tt and ff. The rest is spent as follows at
ff: 123 s in ring runs, now all at a 3.2 ps step after the first stall, 47 s in charge runs and 56 s
in spur runs. The ring runs are set by their 4 ps step limit and by the 3.5 ns that each level
needs to settle.
