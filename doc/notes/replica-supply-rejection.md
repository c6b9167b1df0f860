# Ring frequency following the supply

With vctrl held at the locked point of the 5 GHz channel, a 5% step of vdd moved replica, ring
and converter by 0.89 times the supply's share at tt (band 8, 0.369 V), 0.64 at ss and 1.15 at ff.
Two references of the replica followed vdd. The fixed part of the converter's current came from a
resistor between the mirror's diode node and vss, so it carried vdd less a gate voltage (a
sensitivity near 1.5 on 41% of the current at tt). The trip point vref was a divider of vdd, so
the ring's swing, vdd - vref, grew with the supply.

## Cause

Open-loop runs of replica, ring and converter at the locked point (two runs each at fixed vdd, 2 ps
step, frequency over 7 ns) were made with each reference replaced in turn by an ideal source, to
find what the ring answers to. The results are given in the following table as the sensitivity
(df/f)/(dvdd/vdd).

| Fixed current | vref | tt | ss | ff |
|---|---|---|---|---|
| resistor from pvi | vdd/2 | 0.889 | 0.640 | 1.161 |
| ideal source | vdd/2 | 0.586 | 0.273 | 0.891 |
| resistor from pvi | vdd - 0.35 V | 0.163 | 0.453 | 0.127 |
| ideal source | vdd - 0.35 V | -0.190 | 0.054 | -0.084 |
| ideal source | fixed 0.425 V | 0.673 | | |

The swing must follow vdd one for one, so vref now sits a fixed voltage below vdd. The ring's own
terms that remain (the tails' vds, which rises with the common mode, against the replica's tail copy
that sits nearer triode) fall from -0.19 at a 0.35 V swing to zero near 0.27 V, at every corner.
Between 0.26 and 0.30 V the figure moves by 5 to 8 per volt of swing, so the swing is set by a
resistor ratio and not by a device's threshold.

## Fix

The replica carries a reference of its own. An amplifier holds the current in Rr equal to the Vgs of
a diode, and drives an NMOS gate whose current a PMOS diode turns into the gate line of every PMOS
source. That line rides on vdd, so a supply step changes no source's vsg, and the loop removes only
the small difference of their drains. The fixed part of the converter's current is a PMOS copy into
vbn, and vref is vdd less a copy of the reference current in Rs, with a cascode so that the copy's
vds stays put as vref moves.

Attempts before it, in the same open-loop runs:

1. A Vgs/R source with a plain PMOS mirror: its current moved by 0.30 (ss) to 0.46 (tt) times the
   supply's share, since the mirror's output sat 0.12 V from vdd, near triode.
2. The same with an NMOS-input amplifier driving the PMOS gates: at 0.665 V its output could not
   reach the 0.2 V that the gates needed, and the loop settled on a wrong point.
3. A PMOS-input amplifier driving the PMOS gates directly: it had to move its output by the whole
   supply step, so with its gain near 5 the current still moved by 2.6% for a 5% step at ss.
4. The final loop (amplifier into Nsr and the diode Npr): the reference current moves by 0.07%
   (tt), 0.18% (ss) and -0.05% (ff) for a 5% step.

With the reference in place, the sensitivity grew with vctrl, up to 0.19 at tt with vctrl at 0.45 V.
There the replica's amplifier ran out of range, since vbp fell to 0.17 V while the amplifier's tail
sat at 0.16 V. The control loads of the ring and the replica were doubled, so vbp stays near 0.26 V.

The smaller swing and the stronger loads widened each band's span from 47% to 111% of its centre
at tt, so the ring's gain grew 2.3 times, its top reached 22.6 GHz at ff and the tuning bench's
lowest codes took three more CPU minutes a corner. The fixed current was raised by half and the
degeneration resistor more than doubled, which brought the span back to 64%. A larger fixed share
moved the sensitivity down by 0.1 at tt and ff, and the swing was then set again, to 0.23 V.

Up to this point every figure came from two runs at fixed vdd. A step inside one run, read 6 ns
after a 1 ns ramp as the tuning bench reads it, gave 0.09 to 0.11 at every corner, where the
fixed-vdd runs gave -0.01 to 0.03. The filters that keep the reference's noise out of vref and the
fixed source hold for microseconds, and within them the sources' drains still moved with vdd: the
mirror into vbn and the fixed source each lost 1.2 to 1.4% of their current for a 5% step, through
their output conductance. A PMOS cascode (Npc, its gate from Npcd) now holds both drains at a fixed
depth under vdd, and Npa and Npb sit under cascodes too so that the reference loop copies the same
conditions. Nsr, whose drain rides on vdd, has an NMOS cascode, since its output conductance moved
the reference faster than the loop corrects. With these the step read 6 ns after it and the
fixed-vdd figure differ by 0.03 at most, and the swing was set again to 0.2 V.

The first bench run with the cascodes showed three more faults at ss, each mended:

1. A sideband of -29 dBc from 10 mV of 250 MHz ripple, against -36 to -46 dBc at tt and ff. The
   pole capacitor of vbp, all on vdd, made vbp follow fast ripple one for one, while at DC it
   follows by 0.9. Splitting it 11 to 1 between vdd and vss gave -37 to -44 dBc at every corner
   (all on vss gave -13 dBc).
2. The step rule's margin fell to -0.17% at ss (code 3), since the bands' tops compressed to a span
   of 23 to 34%. At 0.75 vdd the mirror and fixed source sat 0.08 V under vdd, near triode, and the
   replica amplifier's input pair had 0.05 V across it, since its tail sits under a vref that is now
   near vdd. The cascode's bias was lowered (vbc 0.1 to 0.12 V under vdd) and the amplifier's inputs
   moved to lvt devices, which brought the span of code 3 at ss from 32% to 46%.
3. The estimated jitter rose to 5.35 ps at ss (ring 3.67, bias 3.65 ps), over the 5 ps row. The
   bias part came from the replica amplifier, whose devices and current were raised four times with
   its pole capacitor, and from the filter resistors, now 40 kOhm into 50 pF (2 us). The ring's own
   part rose from its smaller swing.

The swing was then set again, to 0.18 V. In the same 6 ns reading, open-loop runs at the 5 GHz
point gave -0.009 and -0.001 at tt, 0.024 at ss and 0.021 at ff. The sign-off's figures come from
the tuning bench (supply_sensitivity, spur_supply) and the model bench (jitter_supply, supply_step).

The fixed source was then set against two limits that pull apart. With 1340 fins the model bench
at ss with the passives 20% low failed, since the gain counts of N = 10 and 13 differed by 24 and
the trim rule needs 25 or more. With 1100 fins the estimated jitter at ss rose to 5.01 ps, through
the larger gain of the ring, against 4.80 ps with 1340 fins. It has 1200 fins (`make fits`).

The replica technique of the published 130 nm ring stays: the half cell and its amplifier still
hold the ring's output at the trip point, and only the trip point's reference changed.
