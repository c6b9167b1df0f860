# Converter bench stalls the solver at ff with a 4 ps step

At ff the settling runs of the d2s bench (`benches/d2s.py`, `signoff sim signoff/cueva.toml d2s
--corner ff`) ran with trap and a 4 ps step limit, which is 50 steps a cycle at 5 GHz. The nominal
run and 24 of the 30 seeds stopped with "Timestep too small", nearly always on the replica's vref
node, at times between 15 ps and 8 ns. Most of them failed again at 3.6 ps. The same decks ran at
2.5 ps and 3 ps. An abstol of 1e-10 or a chgtol of 1e-16 also let the nominal run through, but
abstol 1e-11 and chgtol 1e-15 did not, so the stall moves with the step and the tolerances rather
than with the circuit. This is the same kind of failure as the one recorded for the filter preset
bench (filter-timestep-edges.md).

The settling runs now use the step limit of the search runs, 50 steps a cycle at 1.5 times the
target (2.7 ps at 5 GHz), which had run at every corner. A run that still stalls is repeated at 0.9
and then 0.8 of its limit before the bench fails, and the bench prints the number of repeats as
solver_retries.
