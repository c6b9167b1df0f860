# Time step stalls on the replica's reference node

Open-loop runs of replica, ring and converter stopped with "Timestep too small" on `xrep.vref`
at maximum steps of 4 to 9 ps, at ff above all. The tuning, converter and div benches each met it
(`signoff sim signoff/cueva.toml div --corner ff`, the 4.5 GHz run, stopped at 17.3 ns). The
tuning and converter benches repeated such a run at a shorter step, which cost CPU time and left
the div bench failing at ff.

The node is the midpoint of two 40 kOhm resistors, so it sees 20 kOhm and nothing but its wire
load. The gates of the replica's input devices couple the ring's and the amplifier's fast edges
onto it, and the solver can't follow the resulting steps. A reference divider with no decoupling
is also a poor reference, since the same kickback moves the trip point that the replica holds.

A 200 fF capacitor now decouples vref (4 ns with the divider). The same 4.5 GHz div run at ff then
finished without a stall. The DC level of vref does not change.

The reference divider is now 2 kOhm and 2 kOhm with 10 pF to each rail, for noise (note "Replica bias noise"), which also keeps vref steady against the ring's kickback.
