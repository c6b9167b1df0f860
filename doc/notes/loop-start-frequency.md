# Closed loop misses lock after a 0.6% starting frequency error

The loop run with the transistor ring and the divider stand-ins (tt, band 5, trim 10, 0.4 us) did
not lock. The phase error went from -101 ps to +243 ps and was still 79 ps at the end of the run.
The open-loop search had put vctrl at 0.358 V for 4.999 GHz, but the 14 ns check run at that vctrl
gave 4.971 GHz, so the closed loop started 0.58% slow and had to pull in a frequency error as well
as the 100 ps step.

The search runs lasted 4 ns and measured from 1.5 ns, while the replica's vbp node, the band
switches and the converter's self-bias were still settling, and the ring ran 0.56% fast there. The
search runs now last 8 ns and measure from 5 ns, the check run lasts 16 ns and measures from 6 ns,
and the check run corrects vctrl from its own frequency up to twice until the error is under 0.05%.
The PFD is enabled at 6 ns, after the same settling, so that the closed loop starts from the
frequency that the search measured.
