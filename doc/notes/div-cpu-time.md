# Divider bench CPU time at the 4 ps step bound

The div bench printed 5.91, 5.48 and 6.29 CPU minutes at tt, ss and ff in the clean-clone CI run
of the last commit before this change. Nearly every time point of a divider run lay on the step
bound. The tt top run of that bench wrote 9654 points over 14.0 ns at a 1.46 ps bound, and only 63
of its steps were shorter than 1.4 ps. The cost of a run is therefore its simulated time over its
step, at about 4.6 ms a time point for the ring, converter, prescaler and counter at tt. The
survey runs hold only the ring, replica and converter and cost about a third of that.

## Where the time went

The tt deck times of the CI run are given in the following table, taken from the dates of each
deck and its log (wall seconds on a loaded machine, about equal to the 5.91 CPU minutes in sum).

| Runs                        | Seconds | Share |
|-----------------------------|---------|-------|
| survey_top, survey_bands    | 39      | 11%   |
| 2.5 GHz, 11 ratios          | 93      | 26%   |
| nine channels, own ratio    | 120     | 33%   |
| 5 GHz, 11 ratios            | 55      | 15%   |
| top, 11 ratios              | 54      | 15%   |

A channel run spent about 13 ring cycles counting down from 8 before its first feedback edge, and
about 5 more after its last interval, until the falling feedback edge that raised done. With one interval of N ring cycles to judge, that was more than half of each
channel run.

## Changes

1. Each divider run takes 25 time points a ring cycle under the 4 ps bound, instead of 50. The
   bound sets the step of every channel run, so only the top run changes. Its step at tt went from
   1.46 ps to 2.92 ps, it counted the same 11 ratios right, and the top frequency it measured fell
   from 13.03 GHz to 12.955 GHz. The top survey takes 1.6 ps instead of 0.8 ps, and the band survey
   25 points a cycle of the fastest band.
2. The counter starts at 3 instead of 8, so the first feedback edge comes about three ring cycles
   in. The ring runs at full swing from the first cycle (tt 2.5 GHz deck, clock 0 to 0.71 V in each
   of its first six cycles) and its period settles by the second (409.0, 396.5 and 395.9 ps), so
   the first window now opens two ring periods in instead of at 0.5 ns.
3. The sequencer holds the last ratio in a final state, and a flop sets done on the rising feedback
   edge that ends its interval. The XSPICE flop has a 1 ns output delay unless it is set, which at
   the ff top judged the last ratio on a second interval in a first run (intervals 43), so the flop
   is given the 1 ps of the other logic.
4. `div_runs.csv` in the run folder lists the CPU time and time points of every ngspice run.

## Step bound

The 2.5 GHz deck of the CI run at tt, with all 11 ratios, was rerun by hand with only its step
changed. At 4 ps it took 83.0 CPU seconds for 18041 points and at 5 ps 64.4 s for 14446, both
counting every ratio right. At 6 ps it aborted at 0.49 ns and at 8 ps at 0.76 ns. At 8 ps it
aborted at the same point with KLU and with `itl4=100`, and earlier with Gear (0.35 ns) and with
`chgtol=1e-16` (0.49 ns). With `reltol=1e-4 chgtol=1e-16` the 8 ps run did not abort, but it wrote
about 155 points a ring cycle, against 100 at the 4 ps bound. A whole ff bench run with a 5 ps
bound aborted in its 2.5 GHz run at 1.30 ns and was stopped there (`build/div-ff5`, not kept). The
bound therefore stays at 4 ps.

A `.nodeset` of every node from the tt 3 GHz run's operating point was tried on the tt 4.5 GHz
deck, which has another band, vctrl and code. Its operating point still needed gmin stepping (552
Newton iterations against 878 without it), which would save about 0.3 s a run, so every run still
finds its own operating point.

At 4 ps the 2 CPU minutes a corner can't be reached. The 2.5 GHz and 5 GHz runs each count 165
ring cycles (66 ns and 33 ns), and each of the nine channel runs counts one reference period (36 ns
in all). Those 135 ns are about 34000 points at the bound, or 2.6 CPU minutes at tt before any
start-up, top run or survey.

## Results

The bench after these changes (`signoff sim signoff/cueva.toml div -j 1 --corner C`, run two at a
time, folders `build/div-tt4`, `build/div-ss4` and `build/div-ff4`, not kept) is given in the
following table against the CI run before them.

| Corner | cpu_min before | cpu_min after | div_errors | cases | solver_retries |
|--------|----------------|---------------|------------|-------|----------------|
| tt     | 5.91           | 3.46          | 0          | 42    | 0              |
| ss     | 5.48           | 3.40          | 0          | 42    | 0              |
| ff     | 6.29           | 3.61          | 0          | 42    | 0              |

The three corners sum to 10.5 CPU minutes against 17.7. The tt run splits into 18 s of survey,
72 s for the 2.5 GHz run, 54 s for the nine channel runs, 40 s for the 5 GHz run and 23 s for the
top. The ff figure moves with the time step aborts. An earlier ff run of the same step rules, with
the counter started at 4, aborted once in its 2.5 GHz run (38.8 ns) and once in its 5 GHz run
(2.7 ns), counted every ratio right on the reruns and took 4.52 CPU minutes.

## Top survey at ff hot, 0.665 V

With the top survey at 1.6 ps, the div bench at ff, 125 °C and 0.665 V (`make crossings`, run
folder not kept) aborted its top survey with "Timestep too small" at 6 ns, at the vctrl edge
between its two points. The top survey is back at 0.8 ps, and the same crossing
(`runs/crossings/div-ff-hot-low.txt`) then counted every case right in 3.63 CPU minutes.

## Larger steps after start-up

The clean-clone CI run of commit 369ffb3 printed 5.89, 5.73 and 5.60 CPU minutes at tt, ss and
ff on the machine that now runs the sign-off, which takes about 7.5 ms a time point for a divider
deck. At the 4 ps bound the tt divider runs write about 40,600 points (16,653 at 2.5 GHz, 8,467 at
5 GHz, 4,519 at the top and about 1,200 for each channel run), which is about 5 CPU minutes before
the 34 s of survey. Ten CPU minutes over the three corners would need about 22,000 divider points
a corner, so a mean step near 8 ps at 2.5 to 4.75 GHz. Nearly all of a point's time is spent
loading the device models (17.4 s of 19.1 s over the first 10 ns of the tt 2.5 GHz deck, at 3.5
Newton iterations a point), so only the number of points can bring the bench down that far.

The following trials were run on the tt 2.5 GHz deck of that CI run (all 11 ratios), cut to
10 ns where a time is given, with only the step settings changed. The ff trials used the ff deck.

| Settings after start-up                                   | Result                                    |
|-----------------------------------------------------------|-------------------------------------------|
| 15 ps bound, a source corner every 4 ps up to 2 ns         | aborted at 2.29 ns (ff 2.11 ns)           |
| 15 ps bound, a corner every 4 ps up to 6 ns                | aborted at 6.25 ns                        |
| 8 ps bound, a corner every 4 ps up to 2 ns                 | aborted at 2.72 ns, on a rising clk edge  |
| 8 ps bound, Gear                                           | aborted at 0.76 ns                        |
| 8 ps bound, trtol 1                                        | aborted at 0.49 ns                        |
| 15 ps bound, chgtol 1e-16                                  | aborted at 0.31 ns                        |
| 15 ps bound, chgtol 1e-17                                  | aborted at 5.45 ns                        |
| 15 ps bound, chgtol 1e-16, reltol 3e-4                     | clean, 2,466 points in 28.7 s             |
| 15 ps bound, chgtol 1e-16, trtol 1                         | clean, 3,359 points in 33.2 s             |
| 8 ps bound, a clamp diode to each rail at every cell node  | aborted at 1.66 ns                        |
| 4 ps bound (the bench), for comparison                     | clean, 2,514 points in 20.6 s             |

The aborts do not come from start-up. With corners over the start, every run aborted within
0.7 ns of the last corner, whatever the span. A corner also costs about four time points, because
ngspice cuts the step after a breakpoint to a tenth of the spacing, so the 6 ns span wrote 6,658
points against 1,560 at the 4 ps bound. Tighter truncation settings keep a 15 ps bound from
aborting, but they place as many points as the 4 ps bound or more and add Newton iterations. The
whole bench with a 5 ps bound (`build/div5-tt` and `build/div5-ff`, stopped after the first
abort and not kept) aborted its 2.5 GHz run at 1.16 ns at tt and at 30.6 ns at ff. The CI run at
the 4 ps bound itself aborted twice at ff (59.2 ns at 2.5 GHz and 2.76 ns at 3 GHz).

Every abort ran the step down to about 1e-23 s, so once an iteration diverges no shorter step
recovers it. ngspice's OSDI load takes its node voltages from the last Newton iterate and has no
prediction step for a rejected time point, so each retry is likely to start from the diverged
voltages rather than from the last accepted point. This was not confirmed inside the solver. The
bench keeps its 4 ps bound.

Two smaller cuts were tried and dropped. The top survey split into two 3 ns runs at 1.6 ps, with
no vctrl edge between its points, took 12.7 CPU seconds at ff against 17.4 s and ran at ff, 125 °C
and 0.665 V without an abort, but it read the top and band 0 at vdd/2 0.45% low (20.506 and 16.368
GHz against 20.600 and 16.440 GHz at 0.8 ps). Looser Newton tolerances (vntol 1e-4, abstol 1e-9)
saved 8% of the iterations. KLU took 21.8 s against 20.6 s for the same 10 ns. These trial decks
were run from `build/` and were not kept.
