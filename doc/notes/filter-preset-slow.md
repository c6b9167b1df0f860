# Filter preset too slow at ss with small tap switches

The first filter cut drove the R-C1 node through 8-fin tap switches. In a
first preset deck at ss (125 °C, res_spread and cap_spread 1.2), which was
not kept, neither node reached 0.5 vdd within 0.5% of vdd in 0.35 us,
because the switch resistance near mid-rail was about as large as the ladder's
own 0.4 kOhm. The switches on the R-C1 node were widened to 48 to 64 fins and
the ladder was given a switch at each end so that the middle tap holds across
the corners. The preset bench (`signoff sim signoff/cueva.toml preset --corner ss`)
now settles in 0.22 us at ss.
