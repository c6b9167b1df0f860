# Ring reads slow after a band capacitor is switched out

The first cut of the model bench's ring runs at tt, whose decks were not kept, stepped the band code
in Gray order at fixed vctrl and settled 0.8 ns after each step. Points reached by
switching a capacitor out read up to 0.77% slow at 0.3 vdd, while points reached by switching one
in had settled. A run of band 20 stepped to band 16 (b2 out) at tt, whose deck was not kept, showed
the cause. The ring ran 1.7% slow 1 ns after the step at 0.3 vdd and recovered with a time constant
near 2.3 ns, so it was still 0.2% slow 6 ns after the step. At 0.5 vdd it started 0.77% slow, and at
0.7 vdd it had settled to 0.02% within 1 ns. The plate of a switch turned off starts near 0 V and
charges through its holding resistor with a time constant of 1.75 ns, close to the recovery seen.

The logic waits two reference cycles after each band change and then counts for 64 or 128 cycles,
so its counts see less than 0.01% of this. No circuit change was made.

The model bench now measures each block of bands at 0.3 vdd in Gray order, returns through the
block at 0.7 vdd, and measures 0.5 vdd in Gray order again. A step that switches a capacitor out
below 0.7 vdd settles for 3.5 ns, and every other band step for 0.8 ns. The largest change over a
measurement window (ring_creep_pct of `signoff sim signoff/cueva.toml model`) was 0.32% at tt,
0.58% at ss and 0.08% at ff.
