# Jitter above 5 ps at ss, set by the ring's own devices

## 1. Cause

After the replica was changed for noise (note "Replica bias noise"), the model bench
(`signoff sim signoff/cueva.toml model --corner ss`) still estimated 5.23 ps rms at the 5 GHz
channel against the specification's 5 ps, and 6.29 ps at ff with passives +20% (note "Estimated
jitter above the limit at ff with passives +20%"). At ss the ring's own devices gave 4.33 ps of it,
the replica bias 2.31 ps, the filter resistor 1.62 ps and the pump 0.58 ps. The budget was also run
in one band, while the 5 GHz channel at ss lies on the boundary of bands 3 and 4, where the logic can
keep either.

The ring's thermal phase noise falls as 1/k when every fin of its delay cells and band switches and
every band capacitor is multiplied by k and the plate resistors divided by k, since swing, frequency
and Kvco stay while the node charge grows k times. The power row allowed it: the whole loop used
2.3 of the 12 mW at tt.

## 2. Fix

- The ring is scaled by 3: input pairs 192 fins, tails 144 fins, control loads 24 fins, diode loads
  30 fins, band capacitors and switches times 3, plate resistors over 3 and then times 0.7 for the
  drift (note "Drift at ss cold and at ff with passives +20%"). The replica's vbn copy, half cell and
  amplifier follow it, since its noise reaches the tails through vbn.
- The trim constant is 760 in place of 665, which raises the loop bandwidth and cuts the ring's
  share of the jitter inside it.
- The model bench runs the budget in every band that the logic can choose for the 5 GHz channel at
  the corner, and jitter_ps is the worst band's figure, printed with its band.

The estimates before and after are given in the following table. The figures after are from
`make fits` (records in `runs/fits/`), which runs the model bench at each corner and crossing.

| Run | Before (ps) | After (ps) | Worst band after |
|---|---|---|---|
| tt | 4.53 | 3.09 | 7 (of 7 and 8) |
| ss | 5.23 | 3.49 | 4 |
| ff | 4.05 | 2.61 | 14 (of 14 and 15) |
| ss cold | 4.68 | 3.46 | 3 |
| ff hot, 0.665 V | 3.68 | 2.46 | 13 |
| ss, passives -20% | 4.04 | 2.54 | 8 |
| ff, passives +20% | 6.29 | 3.68 | 8 (of 8 and 9) |

At tt the ring gives 2.44 ps of the 3.09 ps, the bias 1.27 ps, the resistor 1.26 ps and the pump
0.60 ps. The whole transistor loop at tt draws 6.13 mW at 5 GHz
(`make loop-whole CORNER=tt`, `runs/loop-whole-tt.txt`), against 2.28 mW before and the 12 mW of
the power row. Every run meets the 4 ps stretch row.
