# PFD runs stopped on a too-small time step

The first PFD and pump transients of the pump bench (`benches/pump.py`, run by
`signoff sim signoff/cueva.toml pump --corner tt`) stopped with "Timestep too small"
whenever the maximum step was 10 ps or more. Two causes were found. The DC operating point
left both PFD flip-flops at a metastable midpoint (rst at 0.36 V, qu and qd at 0.39 V),
which resolved about 0.1 ns into the run. With the flip-flops preset, the run still stopped
about 50 ps after the first reference edge, during the reset pulse. The default charge
tolerance (chgtol, 10 fC) is far above the charge on any PFD node, so the truncation-error
control let the step grow across the reset.

A first preset held rst high with qu and qd low, which the reset gate can't hold with en
high. The charge runs passed with it, but the spur run at ff (PFD, pump, filter and replica,
-20 °C) found no operating point. The bench now presets the idle state that the gates agree
with (qu, qd and rst low) and runs every PFD transient with
`reltol=1e-4 chgtol=1e-16` at a 20 ps maximum step (200 steps a reference cycle). The
tighter reltol matters for the charge sweep too. At the default reltol the net charge per
cycle moved by 0.02 to 0.03 fC between maximum steps of 2.5, 5 and 20 ps, which is 1.5 ps
of pulse width at code 16. At `reltol=1e-4` the charges at offsets of 0, 2, 5 and 50 ps
agreed within 1 aC between maximum steps of 1 ps and 20 ps, and the spur amplitude at the
5 GHz channel agreed within 0.1% between 5 ps and 20 ps and with ten settling cycles
instead of six.
