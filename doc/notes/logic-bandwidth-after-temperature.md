# Bandwidth falls below 5 MHz after a change from ff-hot-low to ff

## 1. Cause

The logic bench case `bandwidth_ff-hot-low_to_ff` (`python3 benches/logic.py --only bandwidth`,
run folder not kept) calibrates every channel on the ff-hot-low fits (125 °C, 0.665 V) and judges the
loop on the ff fits (-20 °C, 0.735 V). At N = 14 (3.5 GHz) calibration keeps band 19 with gain
counts 104 and 153, and codes 13 and 14 are reachable one edge either way. At ff the same band runs
about 9% faster at 0.5 vdd, so the loop settles at 0.33 vdd in place of 0.47 vdd. There the ff curve
of band 19 is flat, with Kvco of 2.4 GHz/V against 5.9 GHz/V at the calibration point. The loop gain
falls by 2.5 times, and the bench gives 3.81 MHz and 1.61 dB at code 13 and 4.07 MHz and 1.53 dB at
code 14 (K = 665). Seven of the eleven channels have a reachable code below 5 MHz.

The ring alone is the cause. With the ring of ff and the pump, filter, PFD and divider of ff-hot-low
the loop at code 14 gives 3.88 MHz, and with the ring of ff-hot-low and the other blocks of ff it
gives 9.86 MHz.

The trim constant can't mend it. At K = 760 the least bandwidth of the case is 4.32 MHz with 1.46 dB
(N = 14, code 15), while `bandwidth_ss-cold_to_ss` reaches 14.61 MHz (N = 13, band 7, code 19). The
ratio of 3.4 between the two is wider than the 3 between 5 and 15 MHz, so no single constant meets
both.

## 2. Fix

Not made. Either the ring's Kvco must vary less over the lower half of the window at the fast corner,
or the logic must trim again after lock, for example from a fresh pair of gain counts when vctrl
has moved by more than a set share of vdd since calibration. The case stays listed in
`LISTED_MISSES` until one of them is in place.

## 3. On the fits of the scaled ring

With the ring scaled by 3 and the trim constant at 760, the logic bench
(`signoff sim signoff/cueva.toml logic -j 1`, run folder not kept) gives 4.16 MHz and 1.50 dB at
N = 11, band 25, code 15 for this case, and 12.55 to 14.82 MHz for `bandwidth_ss-cold_to_ss`. The
case stays listed.

## 4. On the fits of the replica with the supply-independent reference

On the fits committed with that replica (the ff and ff-hot-low fits of 4b02e4b), the logic bench
(`python3 benches/logic.py --only bandwidth`, run folder not kept) gives 11.70 to 13.74 MHz with at
most 0.70 dB for this case (least at N = 18, band 14, code 16), so it passes and is no longer listed.
The fits changed, not the logic, which still does not trim again after lock, so a later fit can
bring the miss back.
