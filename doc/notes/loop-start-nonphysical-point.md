# Loop bench at 2.5 GHz, ss: no initial time point with the reference held

`make loop-whole CORNER=ss N=10` on 7a0d081 stopped in the open-loop survey deck at band 11 and
vctrl 0.4655 V with "Timestep too small; initial timepoint: trouble with node xrep.x". The deck holds
the replica's reference loop at its own levels with .ic, from a short operating point of the
replica alone, and its operating point reported 252 A from vdd, a nonphysical solution of the
Newton iteration under those constraints. The same deck with the same levels given as .nodeset
found the physical point (7.7 mA from vdd) and ran to its end.

The loop bench now runs a deck that fails at its initial time point once more, with the
reference's levels as a nodeset, and prints the count of such reruns (start_retries). A stall
later in the run, or a second failure, still fails the bench.
