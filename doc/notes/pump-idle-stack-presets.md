# Pump bench finds no operating point at ss and -20 °C

The pump bench (`benches/pump.py`) failed at the crossing of ss with -20 °C (`signoff sim
signoff/cueva.toml pump -j 1 --corner ss --at temp=-20`). Every one of the eleven spur runs and the
charge runs of N = 12, 17 and 18 found no operating point with the PFD preset to its idle state.
Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient
operating point stopped at "timestep too small" with every node at nan. The trouble node that
ngspice names (ref) is only the first node of its list. The nodeset retry that the bench then made
converged for ten spur runs but not for spur_n20, which ended the bench. The same retry was taken by
spur_n11, spur_n16 and spur_n18 at ff, which also runs at -20 °C. Where the retry converged, the
flip-flops sat at their metastable midpoint with up and dn at vdd, so those runs did not start from
the idle state at all.

In the idle state (ref, fb and cal low) six nodes lie between two nmos devices that are both off:
umy and dmy in the two master latches and bothx in the reset gate of the PFD, and high1, low1 and
low2 in the level decode of the filter. Nothing but leakage holds them. With .ic presets added to
the decks of the failing run, the three PFD nodes alone let spur_n20 converge, and so did the three
filter nodes alone. Over all eleven spur decks, the PFD nodes alone still left spur_n10 without an
operating point, and the filter nodes alone left five. With all six preset, every deck of that run
and of the ff run converged on the first attempt.

The bench now presets the six nodes to 0 V next to qu, qd and rst, and next to vctrl and the R-C1
node in the spur runs. The nodeset retry is gone, so an operating point that fails ends the bench.
Every PFD run also fails unless up and dn start below 0.1 vdd.

The same comparison showed a flaw in the gain measurement. The charge gain over ±5 ps and ±50 ps
took the points whose measured offset lay within the span plus one part in a million, which is
50 as at 50 ps. The measured offsets scatter by a few fs about the nominal ones, so the end points
dropped in or out from run to run. At tt gain_zero_ratio read 1.0432 with neither ±50 ps point and
1.0627 with one of them, from charges that agreed within 1 aC. The span now has 0.5 ps of slack,
which is far below the 3 ps between the nominal offsets of 2 and 5 ps.

## Results

The bench passes every row at the crossing and at the three corners. The following table gives the
figures of `signoff sim signoff/cueva.toml pump -j 1` with the corner and `--at` settings shown.

| Run | spur_dbc | spur_channel | spur_window_dbc | gain_zero_ratio | cal_failures | cpu_min |
|---|---|---|---|---|---|---|
| ss, temp=-20 | -103.365 | 18 | -56.718 | 1.05103 | 0 | 5.23 |
| tt | -98.068 | 19 | -87.824 | 1.06773 | 0 | 5.34 |
| ss | -99.053 | 19 | -87.620 | 1.06015 | 0 | 4.17 |
| ff | -105.357 | 15 | -89.962 | 1.07659 | 0 | 5.14 |

Before the change the bench gave the same spur_dbc at tt, ss and ff within 0.001 dB. Its charge
points, with the gain taken over the corrected spans, give gain_zero_ratio 1.06718 at tt, 1.06001 at
ss and 1.07665 at ff. Apart from the three ff runs that had needed the retry, every run took
within seven time points of its earlier count. The spread in cpu_min comes from the load on the
machine, since one spur deck run twice from each version took between 13.5 s and 18.9 s.

## Top of the window at this crossing

At ss and -20 °C the window run of N = 18 at 0.75 vdd (vctrl 0.499 V) reads spur_window_dbc -56.7
dBc. Its charge run gives +0.94 fC of net charge per cycle at zero offset, and the offset of zero
charge lies near -103 ps. The operating point of that charge deck puts the idle node at 0.615 V and
the replica drain at 0.645 V, so the idle buffer and the sink regulator have both lost control of
them. No row gates this figure, and the channels at this crossing lock between 0.30 and 0.36 V. It
is not mended.
