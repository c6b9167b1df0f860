# Loop bench over its share of the CI's CPU time

In the clean-clone CI run of the sign-off, the loop bench printed 14.7, 9.3 and 17.0 CPU minutes at
tt, ss and ff (cpu_min of `signoff sim signoff/cueva.toml loop`), where the sign-off allows it
about 8 a corner. The whole transistor run took 10.5, 5.4 and 12.6 of them, because it went on
until 20 cycles were held within ±10 ps, which at tt and ff came only at the end of the loop's slow
tail (0.24 and 0.28 us).

## Changes

The following table lists what was cut.

| Part | Before | Now |
|---|---|---|
| Closed loop | until 20 cycles within ±10 ps | until 12 cycles within ±2 ps of their mean (note "Lock judged about zero reads a held loop with an offset as unlocked") |
| Divider range | band 0 run at five levels (0.2 to 0.55 CPU minutes, with a rerun at tt and ff) | one 8 ns open-loop run of band 0 at 0.75 vdd |
| Alignment run | 15 ns | one feedback period and 1 ns after 6.3 ns (11.3 ns) |

The divider's range is computed from the ring's top as before. The top now comes from one point,
measured at half the bench's step because band 0 runs near 12 GHz, and the divider was tried at
the same highest frequency as before at tt (15.29 GHz).

The alignment run was first merged into the closed loop. The run held the reference low, paused
just after the first feedback edge and moved the reference's first edge with ngspice `alter`.
That saved the whole alignment run and put the step within 0.1 ps of 100 ps, but the ff run
stalled twice with "Timestep too small" (at 91 ns on node ref, and at 22 ns on node en after the
holding pulse was changed), and the merge was taken out again (run folders not kept). The next ff
run, with the separate alignment run, stalled as well, 28 ns after its first resume, so the stalls
follow a resume of the closed loop and not the merge. Its earlier checkpoints are what is new: the
old rule first paused the ff run at 88 ns. The merge, with the rerun below, could save about
0.4 CPU minutes a corner more, and it was not tried again.

The table gives cpu_min of `signoff sim signoff/cueva.toml loop -j 1` before (the clean-clone CI run)
and after (runs on a machine shared with other runs, load average 8 to 10 on 8 cores).

| Corner | Before | After | Closed loop after | loop_retries |
|---|---|---|---|---|
| tt | 14.68 | 7.09 | 3.89 | 0 |
| ss | 9.33 | 7.86 | 4.74 | 0 |
| ff | 17.02 | 10.58 | 7.53 | 1 |

The ff corner stays over 8 minutes. Its first closed-loop run stalled with "Timestep too small" at
84 ns, 28 ns after its first resume, and the rerun with its checkpoints 0.3 of a period after the
reference edges locked, so about 3.3 CPU minutes went to the stalled run. Its cause and its fix
are given in note "Loop bench stall on node ref, and its CPU share".
