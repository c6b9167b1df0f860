# PFD lock window over the corners

The window must lie between 70 and 110 ps at tt, ss and ff, a ratio of 1.57. A first window of
an inverter chain alone on the pair signal, sampled as both flip-flop outputs rose, gave 86 and
90 ps at tt, 132 and 122 ps at ss and 74 and 78 ps at ff (late and early side), a ratio of 1.78.
Chains of four minimum inverters loaded by {cwire} slowed from ff to ss by 1.68 times on slvt,
1.77 on lvt, 1.9 on rvt and 2.05 on sram devices at 20 nm, and by about the same at longer
channels, so no plain delay meets the range. These figures come from PFD-alone sweeps of edge
pairs and inverter-chain decks at each corner, run folders not kept.

The window is now the slvt delay less a clock delay on sram devices, which slow more at the slow
corner. Delaying the sampling clock's rising edge through slow stages lost it, because the clock
was the reset pulse itself (about 33 ps at tt) and stages that slow its leading edge shorten the
pulse until it vanishes. The flip-flop now samples at the end of the reset pulse, through stages
that are fast for the leading edge and slow for the trailing one, so the pulse is stretched
instead. The reset pulse, mostly rvt, adds to the clock delay.

With the clear acting on the slave alone, win rose again for about 100 ps after a pair outside the
window. clr released as the pair closed while the sampling clock was still high, and the slave
passed the master's previous sample until the new one came. clr now also forces the master.

At ss the missing-edge clear fired during pairs 104 ps apart, just inside the window of the early
side, because the pair signal fell later when fb led. Its pulldown now has two stacks in mirror
order, and the second stage before the clear's tap is 220 nm long instead of 190 nm.

The measured window is given in the following table, from `signoff sim signoff/cueva.toml model
--corner tt -j 1` at tt and from blocks.measure_pfd on the limits file's corners elsewhere (run
folders not kept).

| Corner | Early side (ps) | Late side (ps) | Reset pulse (ps) | Lone edge to win low (ps) |
|---|---|---|---|---|
| tt | 78.0 | 78.0 | 43.8 | 184 |
| ss | 105.0 | 98.3 | 59.6 | 246 |
| ff | 78.0 | 78.0 | 34.4 | 152 |
| ss, -20 °C | 74.0 | 75.0 | 52.2 | 202 |
| ff, 125 °C, 0.665 V | 105.0 | 105.0 | 44.0 | 200 |

The clear after a lone edge comes 1.9 to 2.7 windows after the edge, because its tap must stay
behind the window at every corner and is not compensated. The model bench allows 3.
