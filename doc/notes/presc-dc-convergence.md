# Divider bench operating point fails without a shunt conductance

Early divider decks at tt with P=6 and S=0, and at ss with a mismatch copy of the prescaler, aborted
before the first time point with "Timestep too small" after gmin and source stepping had both
failed. Neither deck was kept. With ck low at DC, the output nodes of the two TSPC flops (a and b in
`presc`) are held only by leakage, and the OSDI devices add no gmin across the channel, so the
Newton matrix is close to singular. `.option rshunt=1e9`, which gives every node 1 nS to ground,
let every one of those decks reach an operating point at tt, ss and ff. A value of 1e10 was not
enough for every deck.

The loop and div benches do not use the shunt on a normal run. They hold the clock net low and the
prescaler's two dynamic nodes (a at vdd, b at 0) by `.ic` during the operating point instead
(loop-operating-point.md). The div bench also sets x2a at vdd and the counter at its start count.

## Rare failures with the `.ic` set

The div bench at ss (`signoff sim signoff/cueva.toml div --corner ss`, before the change below)
failed in its 3.75 GHz run. Gmin and source stepping failed, the operating point came out nan, and
the first time point aborted with "trouble with node xpresc.ab" three times, since each rerun only
took a smaller step. The same had happened at tt at node x2a before x2a was preset.

To find how often this happens, the 30 divider decks of the div bench at tt, ss and ff were cut to
0.2 ns and run again with the headers of the four crossings (ss at -20 °C, ff at 125 °C and 0.665 V,
ss with passives -20%, ff with passives +20%) and with vctrl moved by -1.7 to +1.3 mV. In each
run the operating point either fails or is found and then the first time point fails. The table
lists the decks that failed.

| Deck changes                                       | Decks | Failed |
|----------------------------------------------------|-------|--------|
| none (x2a preset)                                  | 270   | 4      |
| y1s, y2s and the fb gate's yc also preset to 0     | 270   | 4      |
| none, with `rshunt=1e12`                           | 30    | 3      |
| none, with `rshunt=1e11`                           | 30    | 0      |
| none, with `rshunt=1e10`                           | 30    | 2      |
| none, with `rshunt=1e9`                            | 30    | 1      |

The failing decks differ from row to row, and so do the nodes named (xpresc.ab, xpresc.qi, or no
node). A deck that fails with one setting passes with the next, including the ss 3.75 GHz deck,
which passed with `rshunt=1e12`. No preset or shunt value removes the failures, so presetting one
more node after each failure would not end them. The failures look like Newton iterations that leave
the rails from a poor start, as the model has no voltage limiting (div-timestep.md).

A divider run whose operating point or first time point fails is therefore run again at the same
step with `rshunt=1e10`, and if that fails too, with `rshunt=1e9`. A shunt changes the Newton path,
so each rerun is close to an independent try. Both values are kept off the normal run, because 1 nS
on a prescaler node that is held only by leakage is not negligible at ss and cold. Each rerun is
counted in solver_retries and listed in `div_aborts.txt`, like a rerun after a time step abort.
In the next ss run (`signoff sim signoff/cueva.toml div -j 1 --corner ss`) the 3.75 GHz run failed
its operating point again at node ab, its rerun with `rshunt=1e10` passed, and every ratio counted
right.
