# Jitter of 111.8 ps at ff with passives +20%, from a held cell's operating point

The model bench at the crossing ff with res_spread and cap_spread at 1.2 (`make fits`, record
`runs/fits/ff-passives-high.txt` on 4b02e4b) estimated 111.8 ps rms at the 5 GHz channel in band 2,
against 3.81 ps in band 3 of the same run. The ring's own term gave 111.76 ps of it.

## 1. Cause

The ring's noise is taken from `.noise` of one cell with its inputs and outputs held at 16 bias
points of the cycle, which leaves the tail as the cell's only free node. At point 13 of band 2
(vip 0.503 V, vin 0.625 V, vop 0.418 V, von 0.709 V) Newton settled on a solution with the tail at
0.514 V and 3.2e8 A through the held output. The noise of the input pair there was 3.7 nA/rtHz,
300 times the tail device's at every other point, and the devices still added up to the output, so
no check caught it. Points 1 mV either side gave the physical solution (tail 0.356 V, 75 uA).

## 2. Fix

The held cell's deck sets a nodeset of 0.1 V on the tail, which gives the physical solution at the
same point, and writes each point's operating point. The bench refuses a point that puts more than
10 mA through a held output (the tail carries 2.2 mA at most), so a nonphysical solution fails the
run rather than entering the estimate.
