# Replica bias noise

## 1. Design

The replica's bias noise set most of the estimated jitter at tt (7.3 of 8.5 ps). It came from the
vbn mirror (Npd, Npm), the tail copy Nbd and the two 40 kOhm resistors of the vref divider. The
mirror works in moderate inversion (gm/Id near 18 /V) and can't be moved to a lower gm/Id, because
Npm must stay saturated with vbn near 0.55 V. The noise was therefore cut with current and with a
stiffer reference, and the transfer from vctrl to vbn and vbp was kept as it was.

The converter (Nvi, Rdeg, Rfix), the mirror and the tail copy now run at 16 times their former
current. Every width in that path is 16 times larger and every resistor 16 times smaller, so the
copy is two ring stages instead of one eighth of a stage. Their noise falls by 12 dB against the
signal. DC sweeps of vctrl over the whole supply at tt, ss and ff, with four ring tails as the load
on vbn, gave the same vbn, vbp and tail current as before, to within 0.01 mV and 0.04 uA. The
replica half cell and the common-mode amplifier are twice their former size (half a stage), and Cbp
is doubled to 100 fF along with the amplifier's transconductance. Section 5 gives the resulting
settling. The divider is now 2 kOhm on each side (1 kOhm at vref) and is decoupled by 10 pF to each
rail. The 20 ns time constant filters the divider's noise above 8 MHz. Half of the capacitance is
returned to vdd, so vref follows vdd/2 on a fast supply step as it does at DC.

The cost is supply current. The replica alone draws 1.64 mA at tt with vctrl at 0.3256 V (the 5 GHz
point of band 7), against 0.19 mA before, and 3.02 mA against 0.33 mA with vctrl at vdd. At 5 GHz
this adds about 1.0 mW to the 1.25 mW of the loop. The loop bench, which judges the power row, was
not run with the new replica.

## 2. Noise and jitter

The budget was run at tt on band 7 at vctrl = 0.3256 V with trim code 12. Its parameters, header
and netlists came from the model bench (`signoff sim signoff/cueva.toml model --corner tt`) run
with the former replica, and the same set was used for every attempt below, with only the replica
swapped. The results are given in the following table (rms over 100 kHz to 100 MHz at 5 GHz).

| Figure | Before | After |
|---|---|---|
| Replica noise referred to vctrl at 1 MHz (nV/rtHz) | 45.3 | 12.1 |
| Replica bias (ps) | 7.32 | 1.81 |
| Ring devices (ps) | 4.13 | 4.14 |
| Filter resistor (ps) | 1.27 | 1.27 |
| Pump (ps) | 0.57 | 0.57 |
| Total (ps) | 8.52 | 4.73 |

The bias noise is 11.5 dB lower at 1 MHz and its jitter 12.1 dB lower. The model bench run with the
new replica, with its own block measurements, gave 4.73 ps at tt with 12.1 nV/rtHz and 1.81 ps from
the bias, so the jitter row is met at tt. The ring is now 77% of the variance.

The model bench at ss and ff gave the figures in the following table, each with its own band and
vctrl. At ss the bench chose band 4 with the former replica and band 3 with the new one, because
its ring fit moved slightly, so those two columns are not at the same operating point.

| Corner | Band and vctrl before | Total before (ps) | Bias before (ps) | Band and vctrl after | Total after (ps) | Bias after (ps) |
|---|---|---|---|---|---|---|
| ss | 4, 0.366 V | 9.10 | 7.69 | 3, 0.291 V | 5.37 | 2.37 |
| ff | 14, 0.338 V | 7.38 | 6.50 | 14, 0.338 V | 4.13 | 2.19 |

The jitter row is still missed at ss, where the ring alone gives 4.45 ps and the filter resistor
1.66 ps. At ff the bias jitter fell by only 9.4 dB. The ring there moves 6.7 GHz/V with vbp, against
2.1 GHz/V at tt, and a .noise run of the replica alone with the ff gains puts about two thirds of
its remaining noise power at 1 MHz in the amplifier and half cell, which were only doubled. A
larger amplifier and half cell are the next step at ff.

A .noise run of the replica alone at the tt point, with each device's spectrum shaped by the same
closed loop as in the budget, splits the remaining 1.8 ps as follows: mirror 1.15 ps, divider
0.82 ps, tail copy 0.75 ps, amplifier and half cell 0.68 ps, and Nvi with Rdeg and Rfix 0.48 ps.

## 3. Attempts

Sizes between attempts were chosen with .noise runs of the replica alone. Each attempt was then
judged by the budget with the parameter set of section 2. The attempts are given in the following
table.

| Attempt | Change against the former replica | Noise at 1 MHz (nV/rtHz) | Bias (ps) | Jitter (ps) |
|---|---|---|---|---|
| 1 | converter, mirror and copy at 8 times the current (copy one stage), divider 4 + 4 kOhm, 2 pF to each rail | 17.0 | 2.64 | 5.10 |
| 2 | as 1, with half cell and amplifier doubled, Cbp 100 fF, 5 pF to each rail | 16.3 | 2.45 | 5.01 |
| 3 | converter, mirror and copy at 16 times the current (copy two stages), half cell and amplifier doubled, Cbp 100 fF, divider 2 + 2 kOhm, 10 pF to each rail | 12.1 | 1.81 | 4.73 |

Attempts 1 and 2 missed 5 ps, so their tuning was not run. Attempt 3 is the design in `blocks/`.

## 4. Tuning, converter and pump

The tuning bench (`signoff sim signoff/cueva.toml tuning --corner C`) gave the figures in the
following table, before and after, at each corner.

| Corner | range_low (GHz) | range_high (GHz) | band_overlap (%) | step_margin (%) | ring_drift (%) |
|---|---|---|---|---|---|
| tt | 1.162 / 1.162 | 11.930 / 11.931 | 78.57 / 78.57 | 6.435 / 6.428 | 0.0153 / 0.0152 |
| ss | 0.704 / 0.704 | 7.729 / 7.730 | 77.85 / 77.87 | 3.844 / 3.644 | -0.0081 / -0.0086 |
| ff | 2.134 / 2.134 | 18.595 / 18.594 | 77.54 / 77.54 | 4.328 / 4.316 | 0.0005 / 0.0021 |

The step margin at ss fell by 0.2 points. The largest frequency creep inside a measurement window
fell there from 0.156% to 0.023%, since the new replica settles faster, and the three frequencies of
each band are now read closer to their settled values.

The converter and pump benches were run at tt before and after, with the results in the following
table.

| Row | Before | After |
|---|---|---|
| duty_low (%) | 48.227 | 48.224 |
| duty_high (%) | 52.169 | 52.170 |
| d2s_top (flag) | 1 | 1 |
| d2s_start (%) | 0.0013 | 0.0011 |
| d2s_offsets (devices) | 0 | 0 |
| spur (dBc) | -98.07 | -98.09 |
| pump_gain_zero (ratio) | 1.043 | 1.062 |
| pump_calibration (channels) | 0 | 0 |

## 5. Replica settling

The settling of vbn and vbp was measured in a transient of the replica, the ring on band 7 and the
converter, with a 2 ps step. Each bias was averaged over every ring cycle, and the time was read from
the vctrl step until the average stayed within 1% of its final change. The results are given in the
following table.

| Corner and vctrl step | vbn before (ns) | vbn after (ns) | vbp before (ns) | vbp after (ns) |
|---|---|---|---|---|
| tt, 0.3256 to 0.3456 V | 2.26 | 0.11 | 2.84 | 1.47 |
| ss, 0.3256 to 0.3456 V | 3.99 | 0.29 | 5.12 | 3.12 |
| ff, 0.3256 to 0.3456 V | 1.12 | 0.07 | 1.47 | 0.88 |
| tt, 0.25 to 0.5 vdd | 2.02 | 0.05 | 2.60 | 1.57 |

The replica settles within 3.2 ns at every corner, well inside the 20 ns that ten times the loop's
8 MHz bandwidth allows. After the first nanosecond vref moved by at most 2.5 uV peak to peak in these
runs, against 151 uV with the former divider in the large step.
