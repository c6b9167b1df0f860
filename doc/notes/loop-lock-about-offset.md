# Lock judged about zero reads a held loop with an offset as unlocked

The loop bench judged lock when the last 20 reference cycles all lay within ±10 ps of zero. The
whole transistor loop at tt ended at +9.06 ps (`make loop-whole CORNER=tt`, last_error_ps in
runs/loop-whole-tt.txt before this change), and the phase error there had stayed between 9.1 and
9.8 ps for the last 18 cycles. The loop held its phase, but a static offset 1 ps larger would
have read as not locked. The offset comes from the pump's up and down mismatch and the ring's slow
drift, and it differs from corner to corner (+1.8 ps at ss and +6.3 ps at ff in the same records),
so no window about zero fits every corner.

The rule was also loose where the loop was still moving. At ss the run ended 20 cycles after the
error entered ±10 ps, while it was still falling from +7.7 ps by up to 0.8 ps a cycle.

## Fix

Lock is now judged about the static phase offset, the mean error over the last 12 reference
cycles. The loop is locked when each of those cycles lies within ±2 ps of that mean, and lock_us
is the first cycle of the final run within ±2 ps of it. The bench prints the offset as
static_offset_ps. A slip or ringing larger than the band within 12 cycles fails, and a steady drift
passes only below 0.36 ps a cycle (2 × 2 ps over 11 cycles). Known-answer tests cover a settled
loop with an offset, ringing, slipping, drifting, and missing or garbled input
(tests/test_loop_lock.py).

The closed-loop run ends at the first reference cycle that shows lock. Each checkpoint is the first
cycle at which the errors so far still allow it: the cycles still to come can move a window's mean
by at most the band times their count over the known count, and a window whose known errors can't
all lie within the band of any such mean is passed over. The model's phase step, which runs for
2 us, is judged at its own first lock in the same way, so that model and transistors are judged
alike.

With the new rule `signoff sim signoff/cueva.toml loop -j 1` locked at every corner. At tt the
loop showed lock at 0.062 us with a static offset of +13.5 ps, at ss at 0.094 us with
+2.4 ps and at ff at 0.078 us with +16.1 ps. The tt and ff offsets are read over the loop's
slow tail, which still falls by about 0.1 to 0.2 ps a cycle toward the +9 ps and +6 ps that the
longer runs above ended at. The run now ends 0.108, 0.140 and 0.123 us after its start,
where it ended at 0.236, 0.124 and 0.276 us before.
