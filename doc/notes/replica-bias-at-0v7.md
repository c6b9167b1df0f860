# Replica bias at 0.7 V

## 1. Design

The ring keeps the bias technique of the 130 nm source-coupled ring: the delay cell is held at its trip point, with input and output common mode at vdd/2, where the cell's gain peaks and where every variation is centred. At 130 nm and 1.2 V the trip point (600 mV) was reached by sizing alone, with 12u/120n and 34u/120n lvt devices in the cell and a 64u/1u tail. At 0.7 V on FinFETs the same point is 350 mV, and it is now held by a loop. A quarter-scale replica half cell (Nrt, Nri, Nrc, Nrd) has its input at vref, which a resistor divider sets to vdd/2. A five-transistor amplifier compares the replica output with vref and drives vbp, the gate of the controlled half of every PMOS load. The control voltage only sets the tail current, so the ring always runs at the trip point and vctrl moves its frequency through the current.

## 2. Headroom

Three devices share 0.7 V. With the outputs at 350 mV the input pair takes 0.17 to 0.25 V of gate-source voltage, which leaves the tail node between 0.10 and 0.18 V. The tail therefore works in triode, and its current depends strongly on its own drain voltage. A plain diode would mirror vbn into the ring with the wrong drain voltage, so vbn is made by a one-eighth copy of a ring stage (Nbi on vref above Nbd). The tail of the copy sees the same drain voltage as the ring tails, and the ring current follows the current fed into vbn.

The stack also sets the top of the tuning range. Above about 0.45 mA a stage the input pair takes the tail node below 0.1 V and vbn must rise steeply for little more current. The mirror into vbn (Npd, Npm) uses wide slvt devices so that it stays saturated with vbn near 0.55 V, and the fixed part of the current is taken from the mirror input rather than from a resistor on vbn, whose current would fall as vbn rises. The tuning gain is highest in mid window and falls to about half of that in the outer tenth at each end, at the top because of the tail headroom and at the bottom because Nvi only starts to conduct.

The 130 nm tail was eight times the minimum length. At 0.7 V a long tail would need a higher vbn for the same current, which the mirror can't supply, so the tail is 40 nm, twice the minimum, as the phase noise budget asks.

## 3. Quantised widths

Widths come in fins, so every ratio is a ratio of fin counts. The replica cell is one quarter of both halves of a ring stage and the vbn copy is one eighth of a stage. These scales are chosen so that every device keeps an integer fin count, and they forced the ring loads to even counts (8 controlled and 10 diode fins). The fingers and multipliers of the planar design become fin counts, and no multiplier is used.

## 4. Threshold flavours

The input pairs use slvt because the lowest gate drive leaves the most room for the tail. The loads are slvt so that vbp stays above 0.19 V at the top of the window at every corner, which keeps the amplifier's output stage out of triode. The tails are lvt with 40 nm length. The band switches are lvt, which gives a low on-resistance at a gate drive of 0.7 V and little leakage when off.

## 5. Load and swing

Each load is a diode-connected PMOS in parallel with a PMOS on vbp. The diode bounds the swing, and the vbp device carries the rest of the current at the trip point. The differential swing at op/on grows with the tail current. It is 0.18 to 0.40 V peak over the window at tt and falls to 0.15 V at the bottom of the window at ff.

## 6. Loop

The replica loop has one dominant pole at vbp, set by 50 fF to vdd together with the gate load of the ring's eight controlled PMOS devices. The capacitor is returned to vdd so that supply noise moves vbp with the PMOS sources. The results are given in the following table (open loop broken at the replica's vbp gate).

| Corner | vctrl | Unity gain | Phase margin |
|---|---|---|---|
| tt | 0.25 / 0.5 / 0.75 vdd | 169 / 437 / 410 MHz | 98 / 91 / 100 deg |
| ss | 0.25 / 0.5 / 0.75 vdd | 134 / 184 / 152 MHz | 99 / 100 / 121 deg |
| ff | 0.25 / 0.5 / 0.75 vdd | 157 / 782 / 758 MHz | 105 / 89 / 94 deg |

The loop gain at low frequency is only 5 to 22 dB. The amplifier is balanced, so the replica output still sits within 12 mV of vdd/2 at every corner, but a large disturbance on vbp is corrected only in part.

The replica was later scaled for noise: the vctrl-to-current path at 16 times the current, the half cell and amplifier doubled, Cbp at 100 fF (note "Replica bias noise"). The sizes above describe the replica before that change.
