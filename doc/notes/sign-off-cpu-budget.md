# Sign-off CPU minutes against the 2-core budget

The sign-off must print at most 110 CPU minutes for today's benches and faults, with the tuning,
pump and div benches at most 35 together, so that the flow, its fault and the 0.3 fF reruns of those
three benches fit within 170 on a 2-core CI machine. The clean-clone CI run on 2cb990b printed
118.5 and 41.0. Both stay in the pending list (row sign-off-cpu).

## 1. Figures

The following table gives the CPU minutes of the clean-clone CI runs before (369ffb3) and after
(2cb990b) this round of cuts, both on the same day and machine.

| Bench | 369ffb3 | 2cb990b | Change |
|---|---|---|---|
| loop | 43.10 | 28.3 | ff stall on node ref mended, calibration and model step shortened |
| model | 23.64 | 18.9 | jitter budget's kicked run starts from the kick-free run's state |
| tuning | 21.13 | 15.4 | step bound at ss a twentieth of the top period |
| div | 17.22 | 15.2 | none |
| d2s | 16.85 | 12.9 | none |
| pump | 16.00 | 10.4 | ring levels from a balanced start, 1.5 ns settling |
| logic | 6.64 | 1.6 | Icarus loop model reads real arrays, count cases at a 200 ps tick |
| preset, reset | 0.43 | 0.4 | none |
| faults | 21.47 | 15.5 | logic fault follows its bench |
| Sum | 166.5 | 118.5 | |

The decks of the div and d2s benches did not change, and those of the tuning bench at tt and ff
neither, yet they printed 11 to 24% less in the second run. The tuning bench at tt printed 6.88
alone on a quiet machine between the two runs, so the figures move with the machine's speed over
the day and not with the load of the sign-off's own jobs.

## 2. Attempts

Every bench was cut by count in this round, and the attempts that were run and dropped are
recorded in the bench's own note.

| Bench | Note | What held it |
|---|---|---|
| div | "Divider bench CPU time at the 4 ps step bound", section "Larger steps after start-up" | every bound above 4 ps aborted with "Timestep too small", after start-up as well, with Gear, looser tolerances, clamp diodes and source corners over the start |
| tuning | "Tuning bench CPU time at the 4 ps step bound" | code runs stall above about 13 steps a cycle of the top frequency at a converter edge, and the 150 ns drift run defines its row |
| d2s | "Converter bench against a 10-minute CPU share" | the 30 seeds' settling sets start_diff_pct (0.0855% at tt against 0.1%), and every shorter settling or corrected restart moved seeds beyond their spread |
| pump | "Pump bench ring runs from a balanced start" | the charge searches and spur runs sit on the clock edges, not on the step bound |
| model | "Model bench over its share of the sign-off time", sections 4 and 5 | ring runs end where the frequency has settled to 0.05 to 0.1%, and 35 steps a cycle stalled on the replica's vref |
| loop | "Loop bench stall on node ref, and its CPU share" | the closed loop runs on the 4 ps bound for the length that the lock rule needs |
| faults | this note | see below |

The band bits fault was also tried on the pump bench at tt (3.3 CPU minutes against 7.0 for the
tuning bench), in a scratch copy of 4ee63ee with the patch applied (run folder not kept). The
pump bench calibrated every channel (cal_failures 0, spur -101.4 dBc), because the band search
and the trim rule replay on the same swapped bank, so the fault stays on band_overlap_tt.

## 3. What is left

The common limit is the solver: every bench whose runs hold the ring and converter stalls with
"Timestep too small" above about 4 ps, so those runs cost their simulated time over 4 ps at about
3 to 7.5 ms a point. Without a larger step, the remaining 8.5 minutes over 110 and 6 minutes over
35 can only come from checks that the rows define (seeds, ratios, settling), which are not cut.

## 4. The flow

The flow bench printed 11.6 CPU minutes on 04ab0df (`signoff sim signoff/cueva.toml flow`, and
`make flow` beside it). Detailed routing takes about 8 of them on one thread, pin access 1 and
global routing with its repairs 1. Three floorplans were routed beside each other
(CORE_UTILIZATION 40, 30 and 25 with PLACE_DENSITY 0.45, 0.40 and 0.35, run folders not kept), and
printed 11.2, 11.4 and 11.5 CPU minutes with no violation, so the router's time follows the cells'
pins and not the core area. More threads shorten the wall time only: on four threads the same flow gave the same figures in 5.6 minutes of wall time and 12.21 CPU minutes, against 11.2 on one, and `flow/run.sh` uses four so that the layout fault's rerun does not set the length of the faults' phase. The layout fault must let
the flow finish (note "Layout fault that stops the flow fails no row"), so it reruns the whole flow
for about 11 minutes. In the clean-clone CI run on 9d5ef61 the spec benches printed 162.9 CPU
minutes, the 0.3 fF reruns and the flow (11.1) included, and the three other faults 13.6, so the
sign-off comes to about 187 CPU minutes, against 170. The release run on a clean clone of 072a74b,
later the same night on a slower machine, printed 175.3 and 27.5, 203 in all.
