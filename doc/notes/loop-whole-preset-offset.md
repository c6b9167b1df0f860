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

A 150 ns open-loop run of replica, ring and converter at the same vctrl (band 5, tt) confirmed the
drift and found its node. The results are given in the following table (means over each window).

| Window (ns) | Ring (GHz) | vbp (V) | Off plate, bit 4 (V) | Off plate, bit 3 (V) |
|---|---|---|---|---|
| 6 to 16 | 4.99993 | 0.30252 | 0.0095 | 0.0092 |
| 30 to 50 | 4.99566 | 0.30252 | 0.0404 | 0.0400 |
| 125 to 150 | 4.99461 | 0.30252 | 0.0695 | 0.0692 |

vbn and vbp stay put, while the bottom plates of the band capacitors whose switches are off charge
up slowly. Their switches conduct a little on every cycle in which the plate is pulled below vss, so
the off capacitors load the ring less at the start than they do later, and the frequency falls.

Not fixed yet. The fix is to hold every off plate at a defined level in the ring (for example a
small PMOS to vdd gated by the band bit, which also turns the off switch hard off), then to rerun
the tuning and the whole loop. The item stands in the pending list as loop-whole.
