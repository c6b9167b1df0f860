# Estimated jitter above the limit at tt

The jitter budget (`model/jitter.py`, function `budget`) was run at tt outside signoff, on band 7 at
vctrl = 0.329 V with trim code 12, with the corner header that `signoff sim` writes and the leaf
netlists of `blocks/`. Its loop parameters were a development set rather than the model bench's own
measurements: a quadratic through three 6 ns runs of band 7 at 0.3, 0.5 and 0.7 vdd (7.43 GHz/V at
the operating point), 1.25 uA of pump current per code, 6 kOhm, 48 pF and 1.2 pF in the filter, a 40
ps PFD reset and a 45 ps divider delay. The run folder was not kept. The estimate came to 8.5 ps rms
from 100 kHz to 100 MHz at 5 GHz, against the specification's 5 ps. Its parts are given in the
following table.

| Source | rms (ps) | Share of variance (%) | Plan (ps) |
|---|---|---|---|
| replica bias | 7.32 | 74.1 | 0.6 with the pump |
| ring devices | 4.09 | 23.2 | 1.2 |
| filter resistor | 1.28 | 2.3 | 0.6 |
| pump | 0.56 | 0.4 | 0.6 with the bias |
| PFD and divider | not estimated | | 0.3 |
| total | 8.50 | | 1.5 |

The same budget at ss (band 3, vctrl 0.298 V) and ff (band 14, vctrl 0.339 V) gave 9.4 ps and
8.0 ps, with the replica's bias noise at 75% and 78% of the variance. Those runs took straight
tuning lines through the operating points and gains of the whole transistor loop runs in `runs/`,
and the development loop set with the corner's passive spread.

## Cause

The replica's noise referred to vctrl is 45 nV/rtHz at 1 MHz. The vbn mirror (Npd, Npm) and the tail
replica Nbd give 58% of its power, and the two 40 kOhm resistors of the vref divider 33%. By its ISF
the ring moves 18.0 GHz/V with vbn and 1.6 GHz/V with vbp. Three 6 ns transient runs of ring and
converter on ideal bias sources, one at the operating point and one with each bias raised by 3 mV,
gave 17.3 and 2.1 GHz/V. The vbn term, which carries most of the bias noise, is therefore within 4%.
The bias noise enters the loop as oscillator noise, and the loop suppresses it only below its
bandwidth of about 7 MHz.

The ring itself reaches -76 dBc/Hz at 1 MHz free-running, 8 dB above the -84 dBc/Hz of the plan
(CUEVA Architecture, section 5). White noise dominates above 100 kHz, from the input pair (42%), the
loads (41%) and the tail (17%). Flicker noise, mostly from the diode loads, adds only 3 dB at 100
kHz, because the cycle average of the ISF nearly cancels it. The kit's model cards carry no noise
parameters, so the BSIM-CMG defaults set both the thermal and the flicker noise of every device.

## Fix

No fix is made here, since the replica and the ring lie outside the budget's own files. The
replica's noise must fall by about 10 dB to meet 5 ps with the ring as it is. A larger capacitor on
vref, a vbn mirror with source degeneration or a lower gm/Id, and a bandwidth toward the top of the
5 to 15 MHz row each reduce it. Any change must keep the replica loop ten times faster than the PLL.

The replica was then changed for noise (note "Replica bias noise"), which brought the estimate to 4.73 ps at tt.
