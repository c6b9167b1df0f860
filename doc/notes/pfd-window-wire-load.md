# PFD window runs failed with the wire loads doubled

`make wires` on 4c26eaa ran the model bench and the loop bench at 0.3 fF on every local net. Both
stopped in the PFD's window measurement before any row was measured: at tt, win was read at
0.391 V at the end of a slot, and at ss a pair 0 ps apart left win low. The same runs at 0.15 fF
had passed in the sign-off.

The window's delay chain is built of one-fin long-channel stages, so the doubled wire load slows
it by a large share. At ss its output needs up to 0.5 ns to fall again after an expired pair, and
the fine run, which placed a pair every 0.5 ns, sampled the next pair against a chain that was
still high. From then on every pair read as outside the window. At tt win was still moving when
the slot was read. In the loop a pair comes every 4 ns, so the circuit recovers long before the
next one, and the fault was in the measurement's spacing.

The coarse and fine runs now use slots of 1.2 and 1.0 ns. With them the measurement at 0.3 fF
(`blocks.measure_pfd` on the local corner headers with cwire = 0.3 fF) gives windows of 89.9 and
86.0 ps at tt, 121.7 ps on both sides at ss and 78.4 ps at ff, and costs about 5 CPU seconds more a
corner. The window at ss with doubled wire loads lies above the 110 ps for which the logic bench
runs its cases (pending row wires-pfd-window).
