# Feedback counter too slow for the feedback's top rate

The first pass of the logic through the stock flow (`flow/run.sh`, CORE_UTILIZATION 40,
PLACE_DENSITY 0.6) routed with no violation but left negative setup slack at the slow corner with
the 5% derate, read by `flow/slack.tcl` on the routed design. The fast corner met setup by 216 ps
and hold by 16 ps.

| Path at the slow corner | Slack (ps) |
|---|---|
| counter.binary[0] to counter.binary[7], feedback domain, 480 ps | -42.7 |
| counter.gray_sync[7] (falling refclk) to search.code[1] (rising refclk) | -35.7 |

## 1. Causes

The feedback clock is constrained at 480 ps, because band search can leave the ring at its top
(20.6 GHz at ff, code 0 at vdd) with N = 10. The 8-bit feedback counter was one increment, which
Yosys maps to a ripple of seven half adders, and its Gray copy was taken from the incremented value,
so the whole ripple and an XOR sat between two feedback edges.

The Gray count was synchronised by two flops on the falling reference edge, and the difference of
two samples fed the window counters of band search, trim and the lock detector directly. Their
adders, the saturation and the trial decision therefore had half a reference cycle (2 ns), less the
Gray-to-binary chain.

## 2. Attempts

1. The count was registered on the rising edge before it was differenced, and the Gray copy was
   taken from the count register, one feedback edge late. Both paths met, but every count reached
   the reference domain one reference cycle later, since at lock a feedback edge comes once a
   reference cycle. The logic bench (`signoff sim signoff/cueva.toml logic`, build/w10/logic) then
   missed three cases: slip_added and slip_removed reported loss of lock 4.375 and 4 cycles after
   the slipped edge (3.375 and 3 before), and cold_ss_n13 had a count 1.09 edges from its fit. The
   change was taken out.
2. The counter was split into two 4-bit halves, with the upper half stepping on a carry that is
   registered one edge ahead, and the Gray copy still follows the incremented value, so no
   feedback-domain path is longer than a 4-bit increment and a multiplexer. The second
   synchroniser flop now takes the falling-edge sample on the rising edge, so the count logic has a
   whole reference cycle, and the count reaches each consumer at the same edge as before. The logic
   bench ran 75 cases with no failure, one listed miss as before and a slowest cold start of 8.238 us
   (build/w10/logic2), and the reset test found no unknown output (build/w10/reset2).

The figures of the routed logic after the second change are those of the flow bench, recorded in
`runs/flow.txt` by `make flow`.
