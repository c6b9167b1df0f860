# Estimated jitter above the limit at ff with passives +20%

The model bench at the crossing ff with res_spread and cap_spread at 1.2 (`make fits`, which runs
`signoff sim signoff/cueva.toml model -j 1 --corner ff --at res_spread=1.2 --at cap_spread=1.2`)
estimated 6.29 ps rms at the 5 GHz channel, against the specification's 5 ps. The jitter row is
judged at tt, ss and ff only, so no sign-off run shows it. The other three crossings gave 3.68 ps
(ff hot, 0.665 V), 4.04 ps (ss, passives -20%) and 4.68 ps (ss cold).

## 1. Cause

The ring's own noise sets 70.6% of the variance (5.28 ps), against 3.31 ps at ff with nominal
passives. The channel sits in band 8 instead of band 14, because the larger band capacitors reach
5 GHz with fewer of them switched in. The figures of the two runs are given in the following table.

| Figure | ff | ff, passives +20% |
|---|---|---|
| band, vctrl (V) | 14, 0.340 | 8, 0.340 |
| ring alone (ps) | 3.31 | 5.28 |
| replica bias (ps) | 2.13 | 3.25 |
| free-running ring at 1 MHz (dBc/Hz) | -77.9 | -74.7 |
| largest node charge (fC) | 4.38 | 2.75 |
| node capacitance (fF) | 33.1 | 30.7 |

The node charge falls by 37% while the node capacitance falls by 7%, so the swing on the ring's
nodes is smaller in band 8, and the same device noise moves the edges further.

## 2. Fix

The ring was scaled by 3 and the trim constant raised to 760 (note "Jitter above 5 ps at ss, set by
the ring's own devices"). The model bench at this crossing (`make fits`, record
`runs/fits/ff-passives-high.txt`) now estimates 3.68 ps in band 8, the worse of bands 8 and 9, with
3.05 ps from the ring and 1.75 ps from the bias. The smaller swing of the lower band codes is not
changed.
