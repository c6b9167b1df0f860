# Logic bench on the fits of the replica with the supply-independent reference

## 1. Failures

The fits committed with the replica with the supply-independent reference (4b02e4b, and ss-cold in
7a0d081) stopped the logic bench. Its range group raised "no corner has a fit for every band", since
band 31 at ff now serves no channel, like bands 20 to 31 at tt. The bench as committed in 4b02e4b
then missed cold_ss_n11, cold_ss_n15 and cold_ss_n19 on its counts, divider_drops, and the listed
case bandwidth_ff-hot-low_to_ff, which passed (`python3 benches/logic.py --params DIR --only
cold,refused,direct,open,slip,count,centre,span,divider,temperature,bandwidth,stop,drift,phase` on
that commit's code with these fits, run folder not kept).

## 2. Causes and fixes

The range bottom needs a fit of the slowest code. It now runs on the first fit of tt, ff and the
crossings whose every band has one, which is ff-hot-low.

cold_ss_n19 read C3 = 106 in band 4 against 104.93 of the fit. The gain window opens 90 cycles after
the ladder moves from 0.5 to 0.3 vdd, and with the filter and ladder of the ss fit vctrl is still
0.8 mV above the level on average over the window, which gives 105.09. The count expectation now
takes the ring at that mean, from the model's own filter equations, and the case passes with 0.91
edge.

divider_drops asked for C7 - C3 of 0 or less in every pair of gain counts. On these fits the first
pair in band 2 reads 100 and 123, whose high end is short, so the margin check moves the band to 1
and then to 0, where the pair reads 127 and 115 and the trim rule fails. The case now judges the last
pair of each of the three tries.

bandwidth_ff-hot-low_to_ff gives 11.70 MHz and 0.70 dB at worst and is no longer listed (note
"Bandwidth falls below 5 MHz after a change from ff-hot-low to ff", section 4).
