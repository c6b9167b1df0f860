# Divider bench operating point fails without a shunt conductance

Early divider decks at tt with P=6 and S=0, and at ss with a mismatch copy of the prescaler, aborted
before the first time point with "Timestep too small" after gmin and source stepping had both
failed. Neither deck was kept. With ck low at DC, the output nodes of the two TSPC flops (a and b in
`presc`) are held only by leakage, and the OSDI devices add no gmin across the channel, so the
Newton matrix is close to singular. `.option rshunt=1e9`, which gives every node 1 nS to ground,
let every one of those decks reach an operating point at tt, ss and ff. A value of 1e10 was not
enough for every deck.

The loop and div benches do not use the shunt. They hold the clock net low and the prescaler's two
dynamic nodes (a at vdd, b at 0) by `.ic` during the operating point instead
(loop-operating-point.md), and every run of the div bench reaches its operating point at tt, ss and
ff. A bench that contains the prescaler needs either the shunt or the same `.ic`.
