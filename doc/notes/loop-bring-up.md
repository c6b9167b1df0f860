# Loop bring-up with stand-ins

The loop was closed first with every leaf as its behavioural stand-in, and the transistor blocks
were then swapped in one at a time at tt. Each run is `benches/loop.py --form whole --standin ...`
at tt for 0.4 us (`make loop-standin`). The runs are given in the following table, in the order
they were made.

| Transistor blocks | Result | Bench version |
|---|---|---|
| none | locked at 0.19 us | DC operating point |
| d2s | locked at 0.15 us | DC operating point |
| d2s, pfd | locked at 0.15 us | DC operating point |
| d2s, pfd, pump | locked at 0.23 us | DC operating point |
| d2s, pfd, pump, filter | error held near +13 ps, not locked | DC operating point with `rshunt=1e9` |
| d2s, pfd, pump, filter, replica | error near +12 ps, not locked | DC operating point with `rshunt=1e9` |
| d2s, pfd, pump, filter, replica, ring | not locked, started 0.58% slow | DC operating point with `rshunt=1e9` |
| all eight | see loop-operating-point.md | |

The three runs with `rshunt=1e9` were made while the prescaler's operating point was being worked
on, and the bench changed after them (loop-start-frequency.md, loop-operating-point.md). They were
not repeated one at a time. The runs with every block on transistors that followed are the
settling and transistor runs of the two-run form at tt, ss and ff, which lock, and the whole run at
tt (loop-whole-preset-offset.md), which does not yet lock within 0.4 us.
