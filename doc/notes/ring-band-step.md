# Band step too large for the step rule at ss and ff

The first tuning bench runs (`signoff sim signoff/cueva.toml tuning --corner tt`, and `--corner ss`)
used a band bank of 4.5 fF units on 3-fin switches (4.5 to 72 fF, 3 to 48 fins). The band step
rule (CUEVA Architecture, section 2) held at tt, with a least margin of 1.8% at code 1, but failed at
ss. Shorter runs of codes 0 to 4 at ff, with 8 ns of settling after each vctrl step, failed there
too. Those decks were not kept. The margins S/2 - 1/64 - A - step are given in the following table
(%).

| Run | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|
| ss, tuning bench | 0.54 | -1.04 | 0.18 | -0.13 |
| ff, 8 ns settling | 0.46 | -0.17 | 1.28 | 0.09 |

A run of codes 1 and 2 at ss with 12 ns of settling put code 1 at -1.31%, so the bench's shorter
settling had not hidden a pass. The steps of the fastest codes were 9 to 16% at 0.5 vdd, against a
half span of 15 to 20% less the count error and the asymmetry. S/2 - A is the smaller half of the
band. It is the top half at ss, where the tail headroom compresses the curve, and the bottom half at
ff, where Nvi hardly conducts at 0.25 vdd.

A fixed load of 16 fF in place of 12 fF lowered the steps of codes 1 to 3 but left the step from
code 0 to code 1 at 11.6% at ss, and code 1 still had no margin. At these frequencies the switch
resistance hides part of each capacitor, and a larger load slows the ring until more of it is seen
again. A 3.5 fF unit on the same 3-fin switches gave only 0.1% at code 1 at ss.

The unit is now 3.5 fF on a 2-fin switch (3.5 to 56 fF, 2 to 32 fins). The plate resistors are
unchanged, so their time constant falls from 2.25 ns to 1.75 ns, and each stays 4 times above its
off switch's reactance at 5 GHz. A 3 fF unit on 2 fins gave margins of 3.8 to 5.4% over codes 0 to
3 at ss and ff, but put code 31 at 0.25 vdd at 2.43 GHz at ff, above the 2.25 GHz of the range
budget. The 3.5 fF unit lies between the two. The tuning bench results with the new bank are given
in the following table.

| Figure | tt | ss | ff |
|---|---|---|---|
| step_margin_pct (code) | 6.43 (3) | 3.85 (3) | 4.32 (3) |
| overlap_pct | 78.6 | 77.9 | 77.5 |
| f_low_ghz | 1.16 | 0.70 | 2.13 |
| f_high_ghz | 11.93 | 7.73 | 18.59 |
| f_top_ghz | 12.40 | 7.94 | 19.53 |
| drift_pct | +0.015 | -0.008 | +0.004 |

Code 0 at 0.75 vdd at ff rose from 18.2 GHz to 18.6 GHz, since the smaller off switches load the
ring less, and the top at vctrl = vdd is now 19.5 GHz. The dividers must count there.
