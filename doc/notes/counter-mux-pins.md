# Counter stuck after the first count (mux terminal order)

An early tt run of the divider at 5 GHz with P=10 and S=0, from a deck that was not kept, gave two
feedback edges and then none. The count register settled at 0 while the load and decrement nodes
sat between the rails near 0.25 V. The cause was the transfer-gate cell `counter_mux`, whose
devices had been written with gate and source swapped, so the select lines were shorted onto the
data lines through the channel. The devices were rewritten in d g s b order, after which the same
deck counted 20 in every feedback cycle. The div bench (`signoff sim signoff/cueva.toml div --corner
tt`) now counts every valid (P, S) at each channel and at the ring's top.
