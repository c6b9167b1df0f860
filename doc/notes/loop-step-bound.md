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

RESULTS
