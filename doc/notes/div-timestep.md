# Divider runs abort with "Timestep too small"

The first tt run of the div bench (`signoff sim signoff/cueva.toml div --corner tt`) aborted in its
2.5 GHz run with "Timestep too small" 0.88 ns after the start, the step cut down to 1e-23 s. That run
had a 7.6 ps step limit, which is 50 steps a cycle at 2.5 GHz with the bench's 5% margin. The 5 GHz
run of the same bench, with a 3.8 ps limit, had counted every ratio right.

The abort moves or vanishes with the step limit and with the order of the subcircuits in the
netlist, and changes of reltol, abstol, gmin, rshunt, itl4 or the KLU solver did not cure it. Gear
aborted as well, so it is not trapezoidal ringing alone. The prescaler is needed for it. Without the
prescaler the ring and converter ran clean at 7.7 ps, and the prescaler alone, clocked at 2.5 GHz
through 200 ohm with 20 ps edges, aborted at every one of eight clock phases with a 6 ps limit at tt
and at none with 5 ps. The threshold was 7 ps at ff and above 7 ps at ss. The whole chain at tt
aborted in 1 of 6 runs at 5.5 ps and in none at 5 ps.

The bench was then given a 4 ps step limit (MAX_STEP in `benches/div.py`), which leaves the
50-step rule in force above 4.76 GHz and adds steps below it. With it the tt and ss runs passed, but
the ff run (`signoff sim signoff/cueva.toml div --corner ff`) aborted in its 3 GHz run at 72 ns with
the 4 ps limit, so no step limit found so far is safe at every point of a long run. The cause inside
the solver was not found.

A divider run that aborts this way is therefore run again from the start at 0.8 of its step, up to
twice. Every attempt keeps its deck and log, its CPU time is counted in cpu_min, and the bench prints
solver_retries and lists each abort in `div_aborts.txt` in the run folder. A run that still aborts
fails the bench. In the next ff run, 5 of the 12 divider runs aborted once (3.0, 3.75, 4.25, 4.5 and
5.0 GHz) and each passed on its first rerun, so the retries cost that corner about 5 CPU minutes.
No circuit change was made, since the same prescaler runs clean at a smaller step at every corner.

A copy of the kit's BSIM-CMG source was compiled with a print of every evaluation whose drain or
gate bias exceeded 1.2 V, and the aborting tt 2.5 GHz deck was rerun with it in plain
ngspice at an 8 ps limit. After
the initial transient solution the Newton iterates left the rails at the converter output, the
prescaler and the counter flops, and before the abort at 1.94 ns they reached several kilovolts. No
evaluation returned nan. The model has no voltage limiting, so the abort is a diverging Newton
iteration that a smaller step keeps from starting. Setting trtol to 1, which adds time points at
the counter edges, did not move the threshold (aborts at 6 and 8 ps within 6 ns, none at 4 ps). The copy was
used for this test only and the bench runs the kit's own model.

The divider runs now step the ratios on the feedback edges, so the ratios finished before an abort
are known. An aborted run keeps those cases and reruns only the ratios after them, from a fresh
operating point at 0.8 of the step. In `signoff sim signoff/cueva.toml div -j 1 --corner ff` 6 of
the 12 divider runs aborted once (2.5, 2.75, 3.0, 3.5, 3.75 and 4.25 GHz), every rerun passed, and
the corner took 26.7 CPU minutes against 33.4 for the same bench rerunning each aborted run whole.

In the clean-clone CI run with the replica scaled for noise, the 4 GHz run at tt failed three times
at its operating point ("trouble with node xpresc.x2a"), before any time step, so the smaller step
of each rerun could not help and the bench failed. x2a lies between the two pull-ups of the
prescaler's flop b and was left to the solver, while the deck already set a high and b low. With a
high, ab is low and N12 is on, so the deck now also sets x2a at vdd. The failing deck then found
its operating point at once. The next ss run failed the same way in its 3.75 GHz run at node ab,
and such failures turned out to move from deck to deck at random. A run whose operating point or
first time point fails is now rerun with a shunt conductance instead of a smaller step
(presc-dc-convergence.md).

## CPU time of a corner

Every ratio was first held for two feedback intervals, and only the whole interval between the two
code changes was judged. The counter reads the code at the end of the first counter cycle of an
interval, and the code changes when fb falls at the end of the second, so the interval in which the
code changes also counts the ratio that was settled at its start. Each ratio is now held for one
interval and judged on the interval that starts after its code has settled, while the next code
arrives inside it. The last ratio is held for one more interval, which ends its count before done
rises. A divider run then lasts about 182 ring cycles instead of 347, and the same 132 intervals
are judged. The decks also keep only the ten vectors that are written or tested (`.save`). Run side
by side on an otherwise quiet machine, the tt top deck of the last commit took 86.3 CPU seconds for
17263 time points and the new one 47.3 s for 9641, so nearly all of the saving comes from the
shorter run.

The table lists `signoff sim signoff/cueva.toml div -j 1` at each corner with this bench, run two
at a time while other benches loaded the machine (load average 6 to 7 on 8 cores). The tt run of
the last commit took 22.3 CPU minutes. From the top deck ratio above, the new bench should take
about 12.5 CPU minutes at tt on an idle machine.

| Corner               | div_errors | cases | solver_retries | cpu_min |
|----------------------|------------|-------|----------------|---------|
| tt                   | 0          | 132   | 0              | 17.4    |
| ss                   | 0          | 132   | 1              | 17.1    |
| ff                   | 0          | 132   | 1              | 14.4    |
| ff, passives +20%    | 0          | 132   | 3              | 14.6    |

The first ff run of this bench and the first run of the ff crossing each scored an error for a
ratio that a time step abort had cut short, since an fb edge had been written just before the
abort and the unfinished window was kept. An aborted run now never keeps the last window it
reached, and the reruns above counted every ratio right.

The step limit stays at 4 ps. It is set by the prescaler, which aborted alone at 6 ps, and the ff
runs above still aborted at 4 ps at times, so a larger limit would mostly buy reruns. The counter's
start count stays at 8. A tt top run started at count 4 (`divider_run` alone on the tt decks,
vctrl at vdd) counted 12 in its first interval, of P=6 and S=1, which began at 0.452 ns. At the tt
top each rising fb edge falls within about 1 ps of a rising ring edge. That first fb edge came 1 ps
after its ring edge and every later one 1 ps before, so the first count lost an edge. The count of
an interval therefore depends on the order of two edges 1 ps apart at that frequency, and the
count method should place the interval bounds between ring edges. START costs nothing, since a run
ends when done rises.


## Later changes

The figures above are those of the 132-case bench. The bench now counts 42 cases and starts the
counter at 3, with the first counted interval allowed to start two ring periods in, and its CPU
time is given in note "Divider bench CPU time at the 4 ps step bound".
