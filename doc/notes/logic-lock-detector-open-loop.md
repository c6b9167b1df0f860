# Lock detector accepted an open loop

The first lock detector summed the feedback edges of each reference cycle less one, and declared
lock when the sum stayed within ±1 for 128 cycles. Any frequency error below 1/64 (1.56%) passes
such a window, and after lock a single slipped cycle from a baseline of 0 stays within ±1. The
design review (Review of the third landing, T1) found that with OVERRIDE trim 0, where the pump is
off and the loop open, `locked` rose and fell again and again, and because declaring lock cleared
the tries, `fail` never rose.

The logic bench's open, slip, direct and refused groups were run on that RTL and on the fits
committed with it (commit 64dd7f7, `python3 benches/logic.py --rtl DIR --params DIR --only
refused,direct,slip,open` with that commit's RTL and fits copied out). Feedback 1%, 0.2% and 0.1%
off in either direction from release was declared locked on the first try in every case, neither
an added nor a removed feedback edge after lock was reported, a 1% error after lock was reported
153 cycles later, and the OVERRIDE write of trim 0 was accepted.

The detector now declares lock after 1024 consecutive reference cycles of exactly one feedback
edge each, which no error of 1/1024 (0.098%) or more can give, and reports loss at the first cycle
after lock without exactly one edge. The tries are cleared only once lock has held 2048 cycles, and
the register block refuses a trim override of 0 with pslverr. In the logic bench on fits made by
`make fits` after the ring was scaled by 3, no open case locks and each ends in FAIL after three
tries, an added edge is reported as loss 3.4 cycles after it and a removed one 3.0 cycles after,
and a 1% error after lock 53 cycles after.
