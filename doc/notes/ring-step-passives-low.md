# Band step rule missed at ss with passives -20%

The tuning bench at ss with res_spread and cap_spread at 0.8 (`signoff sim signoff/cueva.toml
tuning -j 1 --corner ss --at res_spread=0.8 --at cap_spread=0.8`) gave a step margin of -5.57% at
code 3 on the ring scaled by 3, and codes 0 to 17 all missed. The steps were 6 to 11%, as at the
other corners, but the top half of every band held only 7% of its frequency.

## 1. Cause

The resistors of the converter are 20% low at this crossing, so the vbn mirror asks for 25% more
current at every vctrl, while the slow devices at 0.665 V and 125 °C leave little headroom. A DC
sweep of replica and ring showed the input pair taking the tail node down to 0.093 V at
0.75 vdd. The tail then needed vbn at 0.58 V, which left Npm 0.086 V of source-drain voltage and
took it out of saturation. The mirror gave 2.26 mA into the vbn copy where its input asked for
3.55 mA, and the tail current rose by only 9% over the top half of the window. Since the
smaller half of the band span sets the rule, a smaller band step alone could not meet it: the
range at ss and ff leaves room for steps about a sixth smaller, where they had to halve.

## 2. Attempts

Each change was first run on codes 3 and 4 at this crossing with the tuning bench's own
functions, outside signoff, whose decks were not kept. The copies in the replica (Nbi, Nri, Nrc,
Nbd, Nrt, Nat) followed the ring's devices in every attempt. The results are given in the
following table.

| Change | Tail node at 0.75 vdd (V) | vbp at 0.75 vdd (V) | Margin at code 3 (%) |
|---|---|---|---|
| none | 0.093 | 0.178 | -5.58 |
| slvt tails | 0.086 | 0.154 | -4.84 |
| tails at 20 nm | 0.079 | 0.136 | -1.95 |
| input pair doubled | 0.117 | 0.136 | 2.64 |
| input pair doubled, slvt tails | 0.108 | 0.112 | 4.84 |
| input pair doubled, control loads 32 fins | 0.117 | 0.185 | 5.19 |
| input pair doubled, control loads 40 fins | | 0.227 | 6.25 |

A wider input pair raises the tail node, and the extra current then pulls vbp down, where the
replica's amplifier leaves its range (note "Replica amplifier out of range at the top of the
window"). With the pair doubled and 24-fin control loads the replica output sat 31 mV below vdd/2 at
the top of the window. The control loads were therefore widened with the pair. With 40 fins the
output rose 4 to 12 mV above vdd/2 at the bottom of the window at every corner, so 32 fins were
kept.

## 3. The change that met the rule, and why it was not kept

With the input pairs at 384 fins and the control loads at 32 fins (Nbi 1536, Nri 384 and Nrc 32
fins in the replica), over the window at tt, ss and ff the tail node stayed at 0.125 V or more, vbp
at 0.215 V or more, and the replica output within 12 mV of vdd/2. The tuning bench then gave the
figures in the following table, before and after, with the plate resistors halved at the same time
(note "Drift at ss cold and at ff with passives +20%").

| Run | step_margin_pct (code) | overlap_pct | f_low_ghz | f_high_ghz |
|---|---|---|---|---|
| tt | 7.05 (3) / 6.43 (0) | 79.4 / 82.9 | 1.163 / 1.166 | 12.38 / 11.73 |
| ss | 4.21 (3) / 12.56 (0) | 78.6 / 84.5 | 0.705 / 0.723 | 7.99 / 8.14 |
| ff | 4.27 (0) / 4.06 (0) | 78.7 / 81.0 | 2.137 / 2.138 | 19.37 / 17.44 |
| ss, passives -20% | -5.57 (3) / 4.08 (1) | 67.7 / 80.8 | 1.226 / 1.243 | 11.08 / 11.31 |
| ss cold | 1.51 (3) / 2.40 (0) | 72.0 / 77.0 | 0.734 / 0.734 | 8.11 / 7.96 |
| ff, passives +20% | 6.21 (1) / 4.23 (1) | 79.6 / 81.5 | 1.244 / 1.251 | 12.77 / 11.62 |

The model bench at tt (`signoff sim signoff/cueva.toml model -j 1 --corner tt`, trim constant
665, run folder not kept) then gave a least bandwidth of 4.13 MHz at N = 12 in band 12, against
4.95 MHz on the same ring with the former pair, and a jitter estimate of 3.43 ps at tt and 3.83 ps at
ss (2.62 ps of it from the ring). The trim constant of 760 raises the loop
gain by 760/665, which puts that least bandwidth near 4.7 MHz (an estimate, not run), still under the 5 MHz of
bandwidth_low at a corner. The change trades a row at tt for a row at one crossing, so it was taken
out again.

## 4. Where it stands

The ring keeps its 192-fin input pairs and 24-fin control loads, with the plate holders and plate
resistors of note "Drift at ss cold and at ff with passives +20%". The crossing
(`make crossings`, record `runs/crossings/tuning-ss-passives-low.txt`) gives a step margin of
-5.79% at code 3, with overlap 66.3%, range 1.226 to 11.32 GHz and drift -0.0001%. The row stays
pending with that figure. A fix needs headroom for the vbn copy's mirror at the top of the window
that leaves the ring's gain in the lower half where it is, for example a mirror whose output
device is held in saturation by a cascode bias taken from the tail node; none was run.
