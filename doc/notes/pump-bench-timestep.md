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

## Shorter settling

The spur runs settled for six reference cycles and the charge runs for two. In the last spur run of
`signoff sim signoff/cueva.toml pump -j 1 --corner tt` (N = 19 at 0.75 vdd), and in the same run of
the last clean-clone CI run at ss and ff, Vm over four cycles taken after three cycles lay 0.03% to
0.05% above Vm after six, which is under 0.005 dB of spur. Vm falls as the window moves later, so a
shorter settling reads the spur a little high. In the last charge run of each, the net charge of the
second zero-offset cycle was within 0.23 aC of the first, against 15 aC a picosecond of offset. The
spur runs now settle for three cycles and the zero-charge searches for one. The gain sweep keeps two,
since at ss one cycle moved gain_zero_ratio from 1.0589 to 1.0606, where the points at ±5 ps carry
only 0.07 fC.

