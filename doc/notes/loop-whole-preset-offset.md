# Whole transistor loop at tt not locked within 0.4 us

`make loop-whole CORNER=tt` ran the whole closed loop on transistors for 0.4 us (46 minutes of CPU).
It counted right and corrected the 100 ps step in the right direction, but the phase error
overshot to +49 ps at 0.1 us and was still +17 ps at 0.4 us, falling by about 0.3 ps a cycle, so
the bench printed locked = 0. The settling run of the two-run form at the same corner, with the
ring and dividers as stand-ins fitted to the same open-loop runs, overshot to +8 ps only and locked
at 0.06 us.

The clock frequency and the mean vctrl over windows of the two runs show the cause. Both start at
5.000 GHz with vctrl at the preset of 0.36221 V. The fitted run ends at 0.36223 V, while the whole
run ends at 0.36325 V: in closed loop the transistor ring needs 1.0 mV (about 0.18% of frequency)
more than the 16 ns open-loop check run found. The loop can only move C1 by that much through its
R-C1 tail, which is what the slow decay is. The open-loop check measures from 6 ns to 16 ns, so a
slower drift of the ring's frequency after that would be missed.

Not fixed yet. The fix is to find the slow part of the ring's settling with a longer open-loop run,
then either hold that node at its final level in the ring (for example the bottom plates of the
band capacitors whose switches are off, which float) or measure the preset after it. The item
stands in the pending list as loop-whole.
