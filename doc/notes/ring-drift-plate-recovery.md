# Drift at ss cold and at ff with passives +20%

The tuning bench's drift run holds the ring near 5 GHz at a fixed vctrl and compares the frequency
from 130 to 150 ns with that from 9 to 11 ns. On the ring scaled by 3 it read +0.054% at ss cold
(`signoff sim signoff/cueva.toml tuning -j 1 --corner ss --at temp=-20`) and +0.034% at ff with
passives +20% (`--corner ff --at res_spread=1.2 --at cap_spread=1.2`), against ±0.03%.

## 1. Cause

The frequency was settled by 30 ns in both runs, so the drift is the tail of the start. The run
starts from an operating point with op and on held apart, where the other stages are latched, and
every band plate sits at vdd. Once the ring oscillates, each node settles to its mean near vdd/2,
and its off plates are knocked by up to 0.25 V and recover through their resistors. Copies of the
ss cold run, whose decks were not kept, showed the following.

- With every bit on, so that no plate is off, the ring settled within 5 ns.
- The plate holder of bit 4 (6 fins) returns the charge of eight plates through their 12.5 kOhm
  resistors, and its output fell by 21 mV and recovered with a time constant near 5 ns.
- The frequency error fell with a time constant near 4.4 ns, against 2.5 ns for a plate resistor
  into its capacitor at these spreads, and was still 0.04% at 10 ns.

## 2. Attempts

Each attempt was run at ss cold on the drift band of the bench, as 24 ns copies of its drift
deck. The frequency error is the shortfall from 10 to 12 ns against the settled frequency. The
results are given in the following table.

| Attempt | Band | Error at 10 ns (%) |
|---|---|---|
| none | 3 | 0.041 |
| pull-ups of 48, 24, 12, 6 and 6 fins for bits 4 to 0 | 3 | 0.019 |
| pull-ups of 96, 48, 24, 12 and 6 fins | 3 | 0.017 |
| 48 to 6 fins, with the wider input pair of note "Band step rule missed at ss with passives -20%" | 2 | 0.039 |
| 48 to 6 fins, input pair, plate resistors times 0.7 | 2 | 0.016 |
| 48 to 6 fins, input pair, plate resistors halved | 2 | 0.006 |

The stiffer pull-ups leave the plates' own time constant, and the wider input pair latches harder
at the start, which doubled the early error. The whole bench with the 48-fin pull-up and the wider
pair read +0.061% at ss cold. Lower plate resistors load each node more (the ring runs 3.5% faster
at 0.7 and 8% at 0.5 in band 2). At 0.5 a node sees 2.7 kOhm at tt with every bit off. The
pull-ups were then doubled once more with the halved resistors, to keep their share of the
holding resistance.

## 3. Fix

The pull-ups of the plate holders are 96, 48, 24, 12 and 6 fins for bits 4 to 0, and the plate
resistors are 0.7 of their former values (116.7 kOhm for bit 0 down to 7.29 kOhm for bit 4), a time
constant of 1.2 ns with their capacitors. The resistors were not halved as in the last row of the
table, since that row ran with the wider input pair of note "Band step rule missed at ss with
passives -20%", which was taken out again, and halving loads each node more. The ring keeps its
192-fin input pairs. The tuning bench gives the drift in the following table, before (the ring
scaled by 3 with its former holders and resistors) and after (`signoff sim signoff/cueva.toml
tuning --corner tt,ss,ff -j 3` for the corners, `make crossings` for the crossings, records in
`runs/crossings/`).

| Run | drift_pct before | drift_pct after |
|---|---|---|
| tt | +0.0064 | +0.0005 |
| ss | -0.0071 | -0.0020 |
| ff | +0.0019 | -0.0013 |
| ss cold | +0.0540 | +0.0114 |
| ff, passives +20% | +0.0341 | +0.0060 |
| ss, passives -20% | -0.0018 | -0.0001 |
| ff hot, 0.665 V | | +0.0002 |

The tuning bench still settles each level for 1.6 times the former 1.75 ns time constant, and the
model bench for 3.5 ns after a capacitor is switched out, so both now wait about 1.4 times as many
plate time constants as they were set for.
