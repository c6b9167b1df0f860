# Converter duty read short of its settled value at ss

The first cut of the d2s bench (`benches/d2s.py`) ran each seed for 5 ns at the 1 ps duty step,
started from the last state of the nominal run, and measured the duty from 3 ns. At ss it read
48.02% for seed 19, the lowest seed. The same seed settled at 48.217% after 25 ns from that state,
and at 48.218% after 40 ns from a cold operating point, so the short run read 0.2% low.

The converter's self-bias (1 MOhm into the coupling capacitor and the gate) settles with a time
constant near 1.5 ns at tt and 2.3 ns at ss. A seed's offsets move the settled bias by several
millivolts, which is about 0.9% of duty at the start of the run, and 3 ns at ss leaves a quarter of
that. Running every seed for 10 ns at the duty step would have cost about 7 CPU-minutes a corner.

Each seed now settles for 8 ns at the coarser step of the frequency runs and is then measured over
10 cycles of a 2.5 ns run at the 1 ps step, started from that settled state. Seed 19 at ss, settled
at a 4 ps step and measured this way, read 48.214%. The settling at the coarser step was checked on
that seed alone, so the bench reruns its worst seed from a cold operating point for 20 ns at the
duty step and prints the difference as start_diff_pct. The drift between the two halves of each
measured run is printed as drift_max_pct.
