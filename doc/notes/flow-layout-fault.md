# Layout fault that stops the flow fails no row

The first layout fault set the flow's core by hand to a 14 um square, smaller than the logic's
cells. Global placement stopped at 196% utilisation, and the flow bench exited with an error. In the
clean-clone CI run on 9d5ef61 the sign-off's fault check failed it: no item of spec:route went from
pass to fail, because a bench that exits with an error gives no value at all. A layout fault must
therefore let the flow finish and leave a routed design whose figures miss a row.

## 1. Attempts

Each was run with `python3 benches/flow.py --out RUN` on a copy of the project with the slip in
`flow/config.mk`, or in a copy of the constraints that the flow alone reads (run folders not kept).

| Slip | violations | setup slack (ns) | hold slack (ns) |
|---|---|---|---|
| CORNERS, SLOW_LIB_FILES and FAST_LIB_FILES left out, so the flow repairs the slow corner alone | 0 | +0.0286 | +0.0049 |
| CORNER = WC left out, so synthesis maps on the fast Liberty | 0 | +0.0590 | +0.0158 |
| SKIP_CTS_REPAIR_TIMING and SKIP_INCREMENTAL_REPAIR set, so no timing repair follows the clock tree | 0 | +0.0546 | +0.0041 |
| SKIP_CTS_REPAIR_TIMING set alone | 0 | +0.0548 | +0.0151 |
| the flow's constraints without the feedback clock, since the logic runs on the reference | 0 | +0.0142 | +0.0017 |
| the flow's constraints naming the reference by the analog top's pin, ref | 0 | +0.0644 | -0.1845 |

None of the first five misses a row. The repairs after synthesis close both corners from either
start, and the 68 hold buffers that the repair after the clock tree inserts in the product's flow
are there for the 20 ps hold margin, not for a miss. The feedback left unclocked is buffered by
the flow as a net of 55 loads, which still holds +1.7 ps of hold. The first attempts also showed
that the flow bench took its Liberty lists from the flow's CORNERS settings, so that a slip there
would have stopped the timing as well. `flow/run.sh` now reads the kit's own slow and fast lists
(WC_NLDM_LIB_FILES and BC_NLDM_LIB_FILES), whatever the flow was told.

## 2. Fix

The planted slip is the last of the table (`tests/faults/flow_reference_pin_name.patch`). The
flow reads a copy of the constraints that calls the reference ref, the analog top's pin, so it
finds no reference clock and builds no clock tree for the 306 registers on it. Timed against the
logic's own constraints, the routed design then misses hold by 185 ps at the slow corner and
105 ps at the fast one, and the row hold_slack fails. The fault costs a whole flow run (10.95 CPU
minutes in the attempt above).
