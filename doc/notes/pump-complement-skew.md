# Static phase offset of the PFD and pump

The whole closed loop at the 5 GHz channel settles with the phase error at +9.1 ps at tt, +1.8 ps
at ss and +6.3 ps at ff. `benches/pump_offset.py` measures the net charge of the PFD and pump per
reference cycle against the input offset, with vctrl held at the loop's locked level and code, and
the offset of zero charge. The replica and filter sit on a second source at the same level, and
their current moves the zero by less than 0.02 ps. The results are given in the following table.

| Corner | Code | vctrl (V) | Zero offset (ps) | DC mismatch | Idle node less vctrl (mV) |
|---|---|---|---|---|---|
| tt | 15 | 0.3691 | +0.67 | +0.16% | -1.8 |
| ss | 16 | 0.3365 | +2.45 | +0.35% | -3.3 |
| ff | 17 | 0.3715 | +0.20 | +0.11% | -0.9 |

Over 0.25 to 0.75 vdd the zero lies between -1.6 and +1.2 ps at tt (codes 15, 16 and 17), -2.5 and
+3.2 ps at ss (code 16) and -1.3 and +1.5 ps at ff (code 17). The pump therefore accounts for at
most 2.5 ps of the loop's offset, and the rest of it at tt and ff does not come from the pump's
currents. The run folders were not kept. The rest is the slow tail of the phase step and of the
preset's start frequency error, which decays (note "Loop's static offset is the slow tail of the
phase step").

The up and dn currents match within 0.4% at DC, so the ss offset is dynamic. Runs with one switch
pair held off showed that the up path delivers 56.6 ps of its DC current per cycle at zero offset
and the dn path 59.6 ps, while the PFD's two pulses differ by 0.4 ps. In the PFD the complement
outputs (upb, dnb), which take a pass gate and one inverter, lead the true outputs by 4 to 5 ps at
every corner. The pmos pair then opens a gap with both switches off at the end of the up pulse,
and its charge goes to the idle node. The nmos pair opens the same gap at the start of the dn
pulse, and the sink then draws the charge back from vctrl. An ideal idle buffer moved the ss zero
from 2.45 to 1.96 ps only, and 100 fF on every current cell gate moved it to 2.77 ps.

With the four pass gate devices of the PFD at one fin instead of two, the complement crosses within
0.7 ps of the true output, and the zero offset reads +0.06 ps at tt, +0.78 ps at ss and -0.12 ps
at ff. This change is not applied. The pump's own offset is at most 2.45 ps at the loop's locked points,
so the loop's larger offset does not come from it, and the pump bench rows have not been run with
the one-fin pass gates. The comment beside the PFD's output drivers now gives the measured skew.
