# Divider bench operating point fails without a shunt conductance

Two divider decks, at tt with P=6 and S=0 and at ss with a mismatch copy of the prescaler, aborted before the first time
point with "Timestep too small" after gmin and source stepping had both failed. With ck low at DC,
the output nodes of the two TSPC flops (a and b in `presc`) are held only by leakage, and the OSDI
devices add no gmin across the channel, so the Newton matrix is close to singular. The benches
now set `.option rshunt=1e9`, which gives every node 1 nS to ground. Neither deck was kept. All 62 divider decks then
reached an operating point at tt, ss and ff. A value of 1e10 was not enough for every deck. Any
bench that contains the prescaler needs the same option.

The loop bench does not use the shunt. It holds the clock net and the prescaler's two dynamic nodes
by `.ic` during its operating point instead (loop-operating-point.md).
