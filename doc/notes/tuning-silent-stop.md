# Tuning runs that stop early without an error

The tuning bench (`benches/tuning.py`) limits the step of its slow codes to a few picoseconds,
although 50 steps a cycle would allow up to 11 ps at code 31 at tt. The code 31 deck of
`signoff sim signoff/cueva.toml tuning -j 1 --corner tt` was rerun by hand in plain ngspice at
larger limits. At 10.7 ps it stopped at 1.63 ns of 23.7 ns, at 8 ps at 5.5 ns and at 6 ps at
7.2 ns, and the code 20 deck stopped at 2.0 ns with 6 ps. None of these logs holds an error line
and ngspice exited with 0, so the bench would have taken the short waveform for a slow ring and
rerun it with longer windows. At 5 ps both decks ran to the end, with frequencies 0.007% to 0.03%
below those at 4 ps.

The bench now checks that every waveform reaches the stop time of its deck and treats a short one
as a stall, which is repeated at 0.8 of the step. The first version of the check allowed one part
in 10^9 and failed every run of code 7 at ss, since the deck holds the stop time to nine digits. It
now allows one part in a million. With the limit raised to 5 ps, the ff run (`signoff sim
signoff/cueva.toml tuning -j 1 --corner ff`) ran code 22 at 4.4 ps, but codes 23 to 31, at 4.6 to
5 ps, all stopped early and passed on their repeat at 0.8 of the step. The limit therefore stays at
4 ps.

## Settling after a vctrl ramp

The frequency of each cycle of the tt run above, and of the ss and ff runs of the last clean-clone
CI run, shows how long a level takes to settle after each 0.2 ns ramp. Within 0.005% of the final
frequency, code 0 settled in about 2 ns at tt, 4 ns at ss and 1.5 ns at ff, and code 15 in 2.2,
4.2 and 1.5 ns. The band plates settle through their resistors, whose time constant scales with
res_spread and cap_spread (1.75 ns at tt, 2.5 ns at ss, 1.1 ns at ff). A level now settles for
1.6 of these time constants after a ramp (2.8, 4.0 and 1.8 ns), where it had 4 ns at every corner.
The settling from the operating point keeps its 5 ns, since code 0 still read 0.045% low after
5 ns at tt. Slow codes need 4 cycles there, not 6, since code 31 was within 0.003% after 2.7
cycles at ss.

The figures of `signoff sim signoff/cueva.toml tuning -j 1` at each corner with these settings are
given in the following table, against the runs before the change (the last clean-clone CI run at
ss and ff). Steps counts the stop time over the step limit of every deck of the run.

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz | 1.1623 to 1.1623 | 0.7042 to 0.7042 | 2.1341 to 2.1341 |
| f_high_ghz | 11.9313 to 11.9312 | 7.7304 to 7.7304 | 18.5940 to 18.5941 |
| overlap_pct | 78.570 to 78.571 | 77.867 to 77.868 | 77.544 to 77.542 |
| step_margin_pct | 6.428 to 6.421 | 3.644 to 3.645 | 4.316 to 4.313 |
| settle_pct | 0.034 to 0.034 | 0.023 to 0.023 | 0.014 to 0.014 |
| drift_pct | +0.0152 to +0.0151 | -0.0086 to -0.0089 | +0.0021 to +0.0019 |
| steps (thousands) | 231 to 206 | 238 to 233 | 270 to 208 |

The ss run changes little, since its plates already needed the 4 ns.

