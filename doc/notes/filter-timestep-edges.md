# Timestep too small on control edges

Several runs aborted with "Timestep too small" right on an input edge, with
the step cut down to 1e-23 s. The filter preset bench failed at ff on the cal
edge with trap and a 0.5 ns step limit, and again with gear and a 10 ps limit
after an unrelated change of switch sizes. A PFD and pump deck failed at tt on
a feedback edge with gear and a 2 ps limit. Neither deck was kept. The failures move or vanish with small
changes to the netlist or the solver options, so they come from the solver
rather than from the circuits. The preset bench now runs with gear and a 5 ps
step limit and passes at tt, ss and ff. The PFD and pump bench passes with
`abstol=1e-9` or a 1 ps step limit. A level check at ff with lvl=01 from vdd
still failed with gear and a 10 ps limit. That deck was not kept either, and no
bench presets to lvl=01 yet.
