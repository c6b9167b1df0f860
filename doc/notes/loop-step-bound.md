# Loop bench at 2.5 GHz aborts with "Timestep too small"

The loop bench stepped every run by 50 steps a cycle of the output frequency, which is 4 ps at the
5 GHz channel and 8 ps at the 2.5 GHz channel. A copy of the bench set to N = 10 aborted at tt, ss
and ff with "Timestep too small" at the replica's vref, and the same copy at 100 steps a cycle
(4 ps) locked at every corner (run folders not kept). The divider runs had shown the same kind of
abort above 5 ps on the prescaler (note "Divider runs abort with Timestep too small").

## Fix

The step is now the smaller of 50 steps a cycle and 4 ps (MAX_STEP in `benches/loop.py`), so the
5 GHz channel runs as before and every slower channel runs at 4 ps. The open-loop runs, the
calibration's points and the closed loop all take the same step, which keeps the ring of the search
and of the loop alike (note "Loop model settles sooner than the transistor loop"). The channel is
chosen with `--n` and with `make loop-whole N=10`, which records runs/loop-whole-n10-CORNER.txt.

`make loop-whole CORNER=C N=10` then ran at tt, ss and ff with the 4 ps step, and no run aborted.
Each locked, as the following table gives (runs/loop-whole-n10-CORNER.txt).

| Corner | locked | lock_us | static_offset_ps | band | trim | power_mw |
|---|---|---|---|---|---|---|
| tt | 1 | 0.067 | 6.0 | 17 | 15 | 5.53 |
| ss | 1 | 0.095 | 1.3 | 11 | 17 | 4.48 |
| ff | 1 | 0.071 | 9.5 | 31 | 17 | 8.29 |

At ss and ff the logic's code differs from the calibration rule applied to the same transistor
counts (cal_agrees 0). At ss the rule gives trim 16 against the logic's 17, and at ff band 30
against the logic's 31, the slowest band.
