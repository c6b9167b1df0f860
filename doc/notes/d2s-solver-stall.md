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

The replica's reference divider has since been decoupled (note "Time step stalls on the replica's
reference node"). Seeds 1 to 6 of the ff deck set of the last clean-clone CI run, rerun with a limit
of 1 / (55 f), stalled once (seed 3) and passed on the rerun at 0.9 of it. The settling runs now use
1 / (60 f), 3.3 ps at 5 GHz, with which the 30 seeds of `signoff sim signoff/cueva.toml d2s -j 1
--corner ff` ran without a stall (solver_retries 0). Their duties lay within 0.001% of those
settled at 2.7 ps in seeds 1 and 3 to 6, and 0.002% in seed 2.

