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

## Settling by corner

The self-bias time constant follows res_spread and cap_spread, so the 8 ns chosen for ss left a far
smaller residue at tt and ff. Each seed now settles for 3.5 time constants of 1.6 ns times both
spreads, which is 5.6 ns at tt, 8.1 ns at ss and 3.6 ns at ff. Its duty run starts 0.1 ns after
the settled state, where it had started 0.5 ns after it, and measures the same 2 ns. A run started
from the saved node voltages loses nothing but the integration history. Seeds 1, 17 and 19 at tt,
settled at 1 / (55 f) and measured from 0.3 ns, read within 0.001% of the earlier run.

The changes are given in the following table, from `signoff sim signoff/cueva.toml d2s -j 1` at
each corner against the runs before the change (the last clean-clone CI run at ss and ff). The
largest change is that of any one seed.

| Figure | tt | ss | ff |
|---|---|---|---|
| largest seed change (%) | 0.023 | 0.007 | 0.021 |
| duty_low_pct | 48.224 to 48.203 | 47.754 to 47.749 | 48.653 to 48.632 |
| duty_high_pct | 52.170 to 52.192 | 52.175 to 52.180 | 52.030 to 52.052 |
| drift_max_pct | 0.003 to 0.014 | 0.012 to 0.014 | 0.003 to 0.017 |
| start_diff_pct | 0.001 to 0.003 | 0.028 to 0.032 | 0.003 to 0.019 |

Every seed at tt and ff now settles about as far as it did at ss before, and start_diff_pct stays
below a third of its 0.1% limit.

