# CUEVA

CUEVA is the fabric clock generator of a network-on-chip switch die. It is an integer-N charge-pump
PLL that multiplies a 250 MHz reference by N = 2P + S (P from 5 to 10, S 0 or 1) to 2.5 to 5.0 GHz
in 250 MHz steps. It runs from 0.7 V ±5% over -20 to 125 °C and is designed at transistor level on
the ASAP7 predictive FinFET models, as hand-written SPICE schematics with estimated wire loads.

The oscillator is a four-stage source-coupled differential ring with 32 switched-capacitor bands.
Its delay cells are held at their trip point by a replica bias, the technique carried over from a
published 130 nm ring. The replica's reference does not depend on vdd, and the trip point sits a
fixed 0.18 V under vdd, so the ring's frequency moves by less than 0.03 times the supply's share
(note "Ring frequency following the supply"). An AC-coupled converter that cancels its own offsets drives the clock
spine and a TSPC 2/3 prescaler, which a transistor-level pulse-swallow counter extends to N.

## 1. Block diagram

```
              +-----+ up/upb +------+       +--------+ vbn  +------+ op/on +-----+ clk
  ref ------->|     |------->|      | vctrl |        |----->|      |------>|     |-----+---> spine
              | PFD |        | pump |---+-->|replica | vbp  | ring |       | d2s |     |   (20 fF)
        +---->|     |------->|      |   |   |  bias  |----->|      |       |     |     |
        |     +-----+ dn/dnb +------+   |   +--------+      +------+       +-----+     |
        |        ^en            ^t4..t0 |                     ^b4..b0                  |
        |                               v                                              |
        |                          +--------+                                          |
        |                          | filter |<-- cal, lvl1 lvl0 (preset ladder)       |
        |                          +--------+                                          |
        |  fb   +---------+   q    +-----------+                                       |
        +-------| counter |<-------| prescaler |<--------------------------------------+
                |  P, S   |------->|    2/3    |
                +---------+   mc   +-----------+
```

The leaves are in `blocks/`, one subcircuit each, and `blocks/cueva.sp` wires them. The codes
(en, t4..t0, cal, lvl1 lvl0, b4..b0, P, S) come from the logic in `rtl/` (section 2), and the PFD's
lock window outputs win and late go to it.

The loop model is in `model/`. Its parameters come from block runs at the corner being judged
(`model/blocks.py`): a quartic tuning curve for each band, the pump's current per code, the PFD's
reset pulse, the dividers' delay, the filter's R, C1 and C2 from an .ac run, and the preset ladder.
A linear model of the charge-pump loop (`model/linear.py`) gives bandwidth and peaking for every
channel in every band that can serve it, at the trim code of the logic's rule. A real-number model
in SystemVerilog (`model/sv/`, run in Icarus) integrates the ring's phase, so a spike on vctrl moves
the phase only by its area. A short Python budget (`model/jitter.py`) estimates the random jitter
from the ring's impulse sensitivity and .noise of its devices, and says that the figure is an
estimate.

## 2. Logic

The logic (`rtl/`, top `cueva_ctrl`) is synthesisable SystemVerilog on the reference clock, with
an APB3 register block. After reset it presets the filter to 0.5 vdd, searches the band on 64-cycle
counts and keeps the nearer of the two codes that bracket the target, takes the gain counts C3 and
C7 at 0.3 and 0.7 vdd, moves the band up to twice where less than 10% margin remains, sets the pump
trim to round(760 / (C7 - C3)), and releases the loop. Its lock detector and the reference watch
that runs on the feedback are described, with the sequence and its cycle counts, in `doc/logic.md`.
A calibration that can't succeed ends after three tries in a fail state with the PFD held in reset.
`make lint` reads and synthesises it in Yosys with no latch (2005 cells).

`flow/run.sh` takes the logic through the kit's stock OpenROAD flow scripts for asap7, from
synthesis to the routed layout, with the clocks and crossings of `flow/cueva_ctrl.sdc`: refclk at
4 ns, and fb at 480 ps, the ring's top at ff (20.6 GHz) over N = 10. The flow bench times the
routed design with OpenSTA at the kit's slow Liberty (SS, 0.63 V, 100 °C) and fast Liberty (FF,
0.77 V, 0 °C), one corner at a time, with a 5% derate (`doc/benches.md`, section 1.10). The kit
ships no Liberty at 125 °C or -20 °C, so the ends of the temperature range are not timed beyond
that derate. The routed layout is drawn in `doc/plots/logic_layout.png`.

The ports of `cueva_ctrl` are given in the following table, with the pin of the analog top
(subcircuit `cueva`) that each one connects to. The APB3 interface runs on refclk (PCLK is refclk
and PRESETn is rst_n).

| Port | Direction | Width | Reset | Analog top pin | Function |
|---|---|---|---|---|---|
| refclk | in | 1 | | ref (same net) | 250 MHz reference |
| fb | in | 1 | | fb | feedback from the counter |
| win | in | 1 | | win | PFD's last pair of edges inside its window, asynchronous |
| late | in | 1 | | late | PFD's last feedback edge after the reference edge, asynchronous |
| clk_valid | in | 1 | | none, tie low | state of the output clock gate, which is not built |
| rst_n | in | 1 | | | asynchronous reset, active low, released synchronously in each clock domain |
| psel, penable, pwrite | in | 1 each | | | APB3 |
| paddr | in | 8 | | | APB3 byte address |
| pwdata | in | 32 | | | APB3 write data |
| prdata | out | 32 | 0 | | APB3 read data |
| pready | out | 1 | 1 | | no wait states |
| pslverr | out | 1 | 0 | | asserted in the access phase of a refused RATIO or OVERRIDE write |
| en | out | 1 | 0 | en | PFD enable, 0 holds the PFD in reset |
| cal | out | 1 | 1 | cal | filter preset switches on |
| lvl | out | 2 | 00 | lvl1 lvl0 | preset level: 00 for 0.5 vdd, 01 for 0.3 vdd, 10 for 0.7 vdd |
| b | out | 5 | 31 | b4..b0 | band code, 0 fastest |
| t | out | 5 | 16 | t4..t0 | pump trim code |
| p, s | out | 4, 1 | 10, 0 | p3..p0, s | P and S of the counter |
| locked | out | 1 | 0 | | lock declared, cleared within 8 feedback cycles of a lost reference |
| fail | out | 1 | 0 | | calibration failed three times in a row |
| open | out | 1 | 0 | none, leave open | output clock gate enable, for a gate that is not built |
| pd | out | 1 | 0 | none, leave open | power-down of ring, replica and pump, which is not built; the controller's own part of it (PFD held in reset, preset ladder off) acts |

The registers are 32-bit words, given in the following table. A RATIO write with P outside 5 to
10, or with P = 10 and S = 1, is refused with pslverr and ratio_error, and RATIO keeps its value.
An OVERRIDE write of trim 0 with trim_en set is refused with pslverr, since it would leave the pump
off. An accepted RATIO or OVERRIDE write restarts calibration.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | RATIO | RW | [3:0] P (reset 10), [4] S (reset 0) |
| 0x04 | OVERRIDE | RW | [4:0] band, [5] band_en, [12:8] trim, [13] trim_en (reset 0) |
| 0x08 | STATUS | RO | [0] locked, [1] fail, [2] ratio_error, [3] busy, [5:4] tries, [6] clk_valid, [11:8] state, [12] win, [13] late |
| 0x0C | RESULT | RO | [4:0] band (reset 31), [12:8] trim, [17:16] band moves by the margin check |
| 0x10 | COUNTS | RO | [10:0] C3, [26:16] C7 of the last gain counts |
| 0x14 | SEARCH | RO | [10:0] last 64-cycle count, [20:16] the band it was taken in |
| 0x18 | CONTROL | RW | [0] pd (reset 0) |

The logic bench runs the RTL around the SystemVerilog loop model on tuning fits committed from the
model bench at tt, ss, ff and the four crossings (`make fits`, `model/fits/`), and fails when a
block has changed since its fits were made. Its cases, among them a cold start on every channel at
each corner, a cold start with two band moves on every fit, calibrations that can't succeed,
refused writes, open loops 0.1% to 1% off, edges added and removed at the PFD's inputs, a stopped
reference, ring drifts, a relock, a supply step and a release-phase sweep, are listed in
`doc/benches.md`, with the highest frequency that the output gate passes to the spine. The reset
test runs the RTL in Icarus through every state of the sequencer, counts output bits that are X or
Z, and checks the slowest band and the closed gate out of reset.

## 3. Results

The results are given in the following table. Each figure names the run that made it, and every
figure is from the schematic at the corner named, with 0.15 fF on every local net.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| locked, whole transistor loop (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | loop bench |
| lock time of the whole transistor loop (us) | 0.070 | 0.074 | 0.078 |  | loop bench |
| static phase offset, mean of the 12 held cycles (ps) | +5.1 | +1.0 | +12.0 |  | loop bench |
| model against transistors, phase step (%) | 1.1 | 2.9 | 2.3 | 20 at most | loop bench |
| model's lock time from the step (us) | 0.064 | 0.064 | 0.068 |  | loop bench, model part |
| power at 5 GHz (mW) | 5.13 | 3.93 | 6.81 | 12 at tt | loop bench |
| starting frequency error (%) | +0.005 | +0.039 | -0.026 | 0.1 | loop bench, open-loop check run |
| band, pump code (gain counts C3, C7) | 6, 11 (94, 162) | 4, 15 (99, 149) | 10, 10 (96, 169) |  | loop bench, calibration by the logic |
| lock time from cold start, worst channel, model with the logic (us) | 5.118 | 5.434 | 4.846 | 10 at most | model bench |
| PFD lock window, feedback early and late (ps) | 82.0, 78.0 | 101.7, 98.4 | 78.0, 78.0 | 70 to 110 | model bench |
| replica bias up after a supply ramp, x within 5% (us) | 0.91 | 1.14 | 0.64 | 4 at most | start-up bench |
| logic bench cases missed, of 94 run (spine_overclock, worst case, %) | 0 (0.53) | | | 0, at least 12 cases (2) | logic bench, tt |
| cold starts with the logic's inputs from the analog top's pins that miss lock (lock_on_top) | 0 of 6 | | | 0 | logic bench, tt |
| output bits unknown, and band or gate wrong, after reset | 0, 0 | | | 0 | reset test, tt |
| least bandwidth over channels, bands and reachable codes, model (MHz) | 6.45 | 7.36 | 5.45 | 5 at least | model bench |
| greatest bandwidth, model (MHz) | 10.33 | 11.30 | 9.92 | 15 at most | model bench |
| greatest peaking, model (dB) | 0.77 | 0.55 | 1.21 | 1.5 at most | model bench |
| jitter at 5 GHz, 100 kHz to 100 MHz, worst reachable band, estimate (ps rms) | 4.00 (band 6) | 4.85 (band 4) | 3.17 (band 10) | 5 at most (stretch 4) | model bench |
| jitter from 1 mV rms of white noise on vdd, in quadrature in the above (ps rms) | 0.20 | 0.16 | 0.35 | 1 at most | model bench |
| peak time error at the PFD, 20 mV step of vdd in 1 ns, model with the measured transfer (ps) | 8.5 | 7.9 | 16.8 | 40 at most | model bench |
| lowest frequency, code 31 at 0.25 vdd (GHz) | 0.908 | 0.721 | 1.348 | 2.5 at most | tuning bench |
| highest frequency, code 0 at 0.75 vdd (GHz) | 11.56 | 8.17 | 16.81 | 5.0 at least | tuning bench |
| top frequency, code 0 at vdd (GHz) | 12.72 | 8.72 | 18.76 |  | tuning bench |
| band overlap, worst adjacent pair (%) | 82.9 | 79.1 | 85.1 | 10 at least | tuning bench |
| step rule margin, worst code (%) | 12.04 | 4.96 | 15.27 | 0 at least | tuning bench |
| ring drift from 10 ns to 150 ns (%) | +0.0007 | +0.0040 | +0.0000 | ±0.03 | tuning bench |
| supply sensitivity at the 5 GHz point, worst 5% step of vdd (its end, V) | 0.010 (0.665) | 0.013 (0.698) | 0.010 (0.698) | 0.07 at most | tuning bench |
| sideband from 10 mV peak of 250 MHz ripple on vdd (dBc) | -43.7 | -38.4 | -44.1 | -30 at most | tuning bench |
| sideband from 1 mV peak of 250 MHz ripple on vdd (dBc) | -63.9 | -58.0 | -64.4 | -50 at most | tuning bench |
| converter duty, low (%) | 48.14 | 47.34 | 48.42 | 46 at least | d2s bench, 30 seeds |
| converter duty, high (%) | 52.48 | 52.77 | 52.46 | 54 at most | d2s bench, 30 seeds |
| reference spur, worst channel (dBc) | -95.4 | -99.6 | -96.3 | -32 at most | pump bench |
| reference spur, worst of vctrl at 0.25, 0.5, 0.75 vdd (dBc) | -84.9 | -86.8 | -84.2 |  | pump bench |
| pump unit current (uA) | 1.24 | 1.01 | 1.63 |  | pump bench |
| pump charge gain near zero, share of that at ±50 ps | 1.066 | 1.059 | 1.084 | 0.8 to 1.25 | pump bench |
| divider count errors over 42 cases | 0 | 0 | 0 | 0 | div bench |
| filter preset settling (us) | 0.150 | 0.226 | 0.092 | 0.35 | preset bench |

The figures come from a clean-clone run of `.ci/run` on commit b4ad2af, with the PFD's lock window
and the replica's start-up, in which every bench ran at once on eight cores (`signoff run
signoff/cueva.toml`). The supply rows hold at tt, ss and ff. At the crossings of the ranges some of
them do not (`signoff/pending`, rows crossing-supply-*). The ring is scaled by 3 from its first
sizes, which cut its own share of the jitter (note "Jitter above 5 ps at ss, set by the ring's own
devices"), and the pump trim rule's constant is 760 (`doc/logic.md`). The model bench judges
bandwidth and peaking at every trim code that a count one edge either way can give, and the jitter
budget in every band that the logic can choose for the 5 GHz channel (band 6 at tt, band 4 at ss,
band 10 at ff in this run).

The loop bench calibrates the 5 GHz channel with the logic on its own transistor points, runs the
model's phase step from the same presets, and then the whole closed loop on transistors, every run
at 50 steps a cycle of the output and at most 4 ps. The closed-loop run pauses at checkpoints and
ends at lock, when 12 reference cycles lie within ±2 ps of their mean, or at 0.4 us. That mean is
the static phase offset, and lock is judged about it rather than about zero (note "Lock judged about
zero reads a held loop with an offset as unlocked"). That offset is read on the loop's slow tail, which decays with the closed loop's pole
just above the filter zero (264, 383 and 158 ns at tt, ss and ff in the loop model). The tail is
made by the 100 ps step and by the preset's start frequency error, which add at tt and ff and
nearly cancel at ss, and the model's phase step from the same presets reproduces it within 2.2 ps
(note "Loop's static offset is the slow tail of the phase step"). The circuit's own offset is the
pump's zero-charge offset at the locked vctrl and code, +0.67, +2.45 and +0.20 ps at tt, ss and ff
(`benches/pump_offset.py`, note "Static phase offset of the PFD and pump"), which is also where
the longer transistor records end against the model. The
2.5 GHz channel (N = 10) is recorded beside the 5 GHz one by `make loop-whole CORNER=c N=10`
(`runs/loop-whole-n10-*.txt`): it locks at 0.071, 0.071 and 0.079 us at tt, ss and ff in bands 15,
11 and 23, with offsets of +5.2, +4.1 and +11.2 ps, and the 5 GHz records lock at 0.070, 0.074
and 0.078 us with +5.1, +1.0 and +12.0 ps (records made on the blocks of 4c26eaa). The first whole run at
tt never settled, because the bottom plates of the band capacitors whose switches were off floated
and drifted the ring by 0.18% over 100 ns. Each plate is now held at its inverted bit through a
resistor, and the tuning bench holds the drift within ±0.03% (the project row ring_drift).

The agreement of model and transistors (step_err_pct) is defined as follows. Both runs start from
the same band, pump code and vctrl on both filter nodes, with the reference 100 ps after the first
feedback edge. The phase error (feedback edge less reference edge) is taken at each reference
cycle, counted from the step, over the whole transistor run. step_err_pct is the largest difference
between the two runs at the same cycle, as a share of the 100 ps step.

The jitter is an estimate from the ring's impulse sensitivity and .noise of the devices at the
cycle's bias points, since ngspice has no periodic noise analysis and its devices are silent in
transient. At tt the replica bias gives 2.88 ps of the 3.99 ps, the ring 2.18 ps, the filter
resistor 1.57 ps and the pump 0.65 ps, and 1 mV rms of white noise on vdd adds 0.20 ps in
quadrature. The phase noise by source at tt is drawn in `doc/plots/phase_noise.png` (model bench
at tt in the clean-clone run on b4ad2af).

The lock time from cold start is set mostly by the sequence, since lock is declared after 64
reference cycles with the PFD's edges inside its window (`doc/logic.md`). The logic bench's cases,
their figures and its listed misses are described in `doc/benches.md`.

The CPU minutes that each bench printed a corner in the same run are given in the following table.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| loop | 9.2 | 8.9 | 10.1 | 28.2 |
| model | 5.9 | 5.3 | 8.0 | 19.3 |
| tuning | 7.6 | 6.9 | 6.6 | 21.2 |
| d2s | 4.8 | 5.5 | 4.1 | 14.4 |
| pump | 7.2 | 5.9 | 10.3 | 23.4 |
| div | 4.1 | 3.8 | 4.3 | 12.2 |
| preset | 0.2 | 0.2 | 0.2 | 0.6 |
| startup | 0.7 | 0.4 | 0.5 | 1.6 |
| logic | 1.3 |  |  | 1.3 |
| reset | 0.0 |  |  | 0.0 |
| flow | 9.2 |  |  | 9.2 |
| tuning at 0.3 fF | 6.9 | 6.4 | 6.4 | 19.7 |
| pump at 0.3 fF | 7.2 | 5.8 | 9.4 | 22.5 |
| div at 0.3 fF | 4.5 | 4.3 | 4.3 | 13.1 |
| logic, slip cases | 0.04 | | | 0.04 |

The five faults' reruns printed 22.3 CPU minutes in the same run (the band bits fault's tuning
bench 7.92, the layout fault's flow 7.88, the pump bias fault's model bench 5.34, the band search
fault's logic bench 1.08 and the gate fault's slip cases 0.04), so the whole sign-off sums to 208.9
CPU minutes against the 180 of the 2-core bound. Its spec part took 27.6 minutes of wall time on
eight cores and the faults 8.0, while crossing runs went on beside it at low priority. No cut pays
for the excess yet, and the row sign-off-cpu of `signoff/pending` holds it. CPU minutes of the same
decks move with the load of the machine by a tenth or more.

In the same run the flow bench routed the logic (2354 cells) with no violation, and left a worst
setup slack of +59.5 ps at the slow corner and a worst hold slack of +13.2 ps at the fast corner,
with the 5% derate, in 9.2 CPU minutes on four routing threads. The layout fault's rerun gave a hold
slack of -119.8 ps. The datasheet's tables come from this run (`runs/signoff/values.csv`).

The tuning curves of the 32 bands at the three corners are in `doc/plots/tuning.png` (tuning bench
at tt, ss and ff in the clean-clone run on b4ad2af, drawn by `make plots`), and the lock transient of the whole transistor loop at tt in `doc/plots/lock_tt_whole.png`
(`make loop-whole CORNER=tt`, record `runs/loop-whole-tt.txt`). Each block's shortest bench was
also run at the crossings of the ranges (ss at -20 °C, ff at 125 °C and 0.665 V, and the passives
at -20% with ss and +20% with ff), recorded in `runs/crossings/` by `make crossings` on the blocks of
4c26eaa, and the model bench at the same crossings by `make fits` (records in `runs/fits/`). The
preset and converter rows hold at every crossing. The tuning, pump and div benches stop before
measuring a row at ss, -20 °C, where the solver finds no start of replica and ring, the pump bench
does so too at ff with passives +20%, and the div bench stalls there as before. The tuning bench
misses its supply rows at ff hot and at ss with passives -20%, and its step rule there with the
wire loads doubled, and the div bench counts one case wrong at ff hot with the wire loads doubled.
Each of these stands in `signoff/pending` with its record.

The sign-off also applies a planted circuit fault to a copy of the project and reruns the tuning
bench at tt: the band bits b3 and b4 swapped at the ring's bank instances
(`tests/faults/ring_band_bits_swapped.patch`). Under it the row band_overlap_tt must fail, and in
the clean-clone run above it gave an overlap of -74.7% at code 15. A second fault sizes the pump's
bias resistor for one unit of reference current instead of two
(`tests/faults/pump_bias_resistor_doubled.patch`), which halves every pump code's current while the
trim code, set from the ring's gain counts, does not see it. The model bench must then fail the
row bandwidth_low_tt, and it gave 3.52 MHz against 6.45 MHz. A third fault, in the logic, compares
the two bracketing codes' distances with the wrong sign, so the band search keeps the farther code
(`tests/faults/logic_band_search_farther.patch`). Under it the logic bench must fail, and it missed
39 of 94 cases, most of them cold starts whose band differs from the rule replayed on the logic's
own counts. A fourth fault, in the layout, points the flow at a copy of the logic's constraints
that names the reference by the analog top's pin, ref (`tests/faults/flow_reference_pin_name.patch`).
The flow then builds no clock tree for the 313 registers on the reference, and the flow bench, which
times the routed design against the logic's own constraints, must fail the row hold_slack. In the
run above it gave -119.8 ps at the slow corner (note "Layout fault that stops the flow fails no row").

The layout step of CUEVA doubles the wire load of every local net, from 0.15 fF to 0.3 fF, since
nothing analog is drawn on ASAP7. The worst figure of each schematic row and its margin to the
limit, at 0.15 fF and at 0.3 fF, are given in the following table, with the corner in parentheses.
The 0.15 fF figures come from the clean-clone sign-off run named above (its `values.csv`), and the
0.3 fF figures from `make -j8 wires`, which runs every bench of the schematic at tt, ss and ff with
`--at cwire=0.3e-15` and records each run in `runs/wires/`, failures too. The records were made on
b4ad2af, the commit of that run. With the wire loads doubled the PFD's window at ss leaves the 70
to 110 ps of its rows (pending row wires-pfd-window). The tuning, pump and div rows are also judged at 0.3 fF in CI, as
project rows that repeat them with `at = {cwire = [0.3e-15]}` (range_low_wires and the rest in
`signoff/cueva.toml`), so signoff reruns those three benches at every corner with the doubled loads.
The longer benches (converter, model and loop) stay in the recorded runs. The table is written into
this file by `scripts/margins.py`, which reads both sources and fails on a missing or garbled one.

<!-- margins table: generated by scripts/margins.py, do not edit -->
| Row | Limit | 0.15 fF worst | margin | 0.3 fF worst | margin | 0.3 fF record |
|---|---|---|---|---|---|---|
| range_low | at most 2.5 GHz | 1.348 (ff) | +1.152 | 1.347 (ff) | +1.153 | `runs/wires/tuning-ff.txt` |
| range_high | at least 5 GHz | 8.165 (ss) | +3.165 | 8.035 (ss) | +3.035 | `runs/wires/tuning-ss.txt` |
| band_overlap | at least 10 % | 79.1 (ss) | +69.1 | 78.97 (ss) | +68.97 | `runs/wires/tuning-ss.txt` |
| duty_low | at least 46 % | 47.34 (ss) | +1.342 | 47.16 (ss) | +1.161 | `runs/wires/d2s-ss.txt` |
| duty_high | at most 54 % | 52.77 (ss) | +1.233 | 52.89 (ss) | +1.111 | `runs/wires/d2s-ss.txt` |
| spur | at most -32 dBc | -95.44 (tt) | +63.44 | -95.12 (ff) | +63.12 | `runs/wires/pump-ff.txt` |
| power | at most 12 mW | 5.134 (tt) | +6.866 | 5.181 (tt) | +6.819 | `runs/wires/loop-tt.txt` |
| lock_typical | at least 1 | 1 (tt) | +0 | 1 (tt) | +0 | `runs/wires/loop-tt.txt` |
| lock_corners | at least 1 | 1 (tt) | +0 | 1 (tt) | +0 | `runs/wires/loop-tt.txt` |
| agreement | at most 20 % | 2.853 (ss) | +17.15 | 4.661 (ss) | +15.34 | `runs/wires/loop-ss.txt` |
| lock_time | at most 10 us | 5.434 (ss) | +4.566 | 5.334 (ss) | +4.666 | `runs/wires/model-ss.txt` |
| bandwidth_low | at least 5 MHz | 5.45 (ff) | +0.4505 | 5.519 (ff) | +0.5191 | `runs/wires/model-ff.txt` |
| bandwidth_high | at most 15 MHz | 11.3 (ss) | +3.7 | 11.65 (ss) | +3.354 | `runs/wires/model-ss.txt` |
| peaking | at most 1.5 dB | 1.212 (ff) | +0.2879 | 1.201 (ff) | +0.2989 | `runs/wires/model-ff.txt` |
| jitter | at most 5 ps | 4.854 (ss) | +0.1461 | 4.764 (ss) | +0.2362 | `runs/wires/model-ss.txt` |
| step_margin | at least 0 % | 4.962 (ss) | +4.962 | 4.918 (ss) | +4.918 | `runs/wires/tuning-ss.txt` |
| ring_drift | -0.03 to 0.03 % | 0.003949 (ss) | +0.02605 | 0.004365 (ss) | +0.02563 | `runs/wires/tuning-ss.txt` |
| supply_sensitivity | at most 0.07 ratio | 0.01303 (ss) | +0.05697 | 0.02213 (ss) | +0.04787 | `runs/wires/tuning-ss.txt` |
| spur_supply | at most -30 dBc | -38.41 (ss) | +8.413 | -38.16 (ss) | +8.164 | `runs/wires/tuning-ss.txt` |
| spur_supply_1mv | at most -50 dBc | -57.98 (ss) | +7.976 | -57.67 (ss) | +7.669 | `runs/wires/tuning-ss.txt` |
| d2s_top | at least 1 flag | 1 (tt) | +0 | 1 (tt) | +0 | `runs/wires/d2s-tt.txt` |
| d2s_start | at most 0.1 % | 0.0626 (tt) | +0.0374 | 0.06538 (ff) | +0.03462 | `runs/wires/d2s-ff.txt` |
| d2s_offsets | at most 0 devices | 0 (tt) | +0 | 0 (tt) | +0 | `runs/wires/d2s-tt.txt` |
| preset_settle | at most 0.35 us | 0.2258 (ss) | +0.1242 | 0.2258 (ss) | +0.1242 | `runs/wires/preset-ss.txt` |
| pfd_window_early | 70 to 110 ps | 78 (ff) | +8.003 | 121.7 (ss) | -11.68 | `runs/wires/model-ss.txt` |
| pfd_window_late | 70 to 110 ps | 77.99 (ff) | +7.991 | 122 (ss) | -12.02 | `runs/wires/model-ss.txt` |
| jitter_supply | at most 1 ps | 0.3492 (ff) | +0.6508 | 0.3655 (ff) | +0.6345 | `runs/wires/model-ff.txt` |
| supply_step | at most 40 ps | 16.8 (ff) | +23.2 | 17.67 (ff) | +22.33 | `runs/wires/model-ff.txt` |
| div_errors | at most 0 cases | 0 (tt) | +0 | 0 (tt) | +0 | `runs/wires/div-tt.txt` |
| div_cases | 42 to 42 cases | 42 (tt) | +0 | 42 (tt) | +0 | `runs/wires/div-tt.txt` |
| pump_gain_zero | 0.8 to 1.25 ratio | 1.084 (ff) | +0.166 | 1.06 (ff) | +0.1901 | `runs/wires/pump-ff.txt` |
| pump_calibration | at most 0 channels | 0 (tt) | +0 | 0 (tt) | +0 | `runs/wires/pump-tt.txt` |
| band_overlap_tt | at least 10 % | 82.91 (tt) | +72.91 | 82.98 (tt) | +72.98 | `runs/wires/tuning-tt.txt` |
| bandwidth_low_tt | at least 5 MHz | 6.455 (tt) | +1.455 | 6.539 (tt) | +1.539 | `runs/wires/model-tt.txt` |
<!-- end of margins table -->

Rows of the specification that are not met or not built yet are listed in `signoff/pending`, which CI
prints after every sign-off run.

## 4. Running

The project needs the `signoff` command, installed on the design machines and in CI. It judges every
row of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

The whole closed loop on transistors at the typical corner is run by the following command. It
installs the Python packages first, prints a line for each simulation that it starts, and ends with
the loop's figures and a line on what is not measured yet.

    make loop

The tests (the logic's Yosys read, the measurement code's tests, then the whole sign-off, with the
packages installed first) are run by the following command, which is the test command of CI:

    make test

Other targets are given in the following table.

| Target | Run |
|---|---|
| `make preset` | filter preset bench at tt |
| `make loop-whole CORNER=tt` | whole closed loop on transistors until lock is held, recorded in `runs/` |
| `make loop-whole CORNER=tt SUPPLY_STEP=0.02` | the same, then a 20 mV step of vdd in 1 ns and 40 reference cycles more, recorded in `runs/loop-whole-step-tt.txt` |
| `make loop-standin STANDIN=ring,presc` | closed loop with the named leaves replaced by behavioural stand-ins |
| `make -j8 crossings` | each block's shortest bench at the four crossings, recorded in `runs/crossings/` |
| `make lint` | Yosys read and synthesis of `rtl/`, failing on a latch, a loop or an error |
| `make -j8 wires` | every schematic bench at tt, ss and ff with 0.3 fF on every local net, recorded in `runs/wires/` |
| `python3 scripts/margins.py --values VALUES.csv` | the margins table of this README from a sign-off run's values.csv and `runs/wires/` |
| `python3 scripts/datasheet.py` | the generated tables of `doc/datasheet.rst` from `runs/signoff/values.csv`, `runs/wires/`, `runs/flow.txt`, the review and the pending list, and with `--check` a failure when the document differs |
| `make -j4 fits` | model bench at tt, ss, ff and the four crossings, written to `model/fits/` with the blocks' checksums, recorded in `runs/fits/` |
| `make flow` | the logic through the stock OpenROAD flow (`flow/run.sh`), its figures recorded in `runs/flow.txt` and its layout drawn in `doc/plots/logic_layout.png` |
| `make plots` | lock transient of the last `make loop-whole CORNER=tt`, tuning curves from the tuning bench at tt, ss and ff, and phase noise by source from the model bench at tt |

## 5. Tools and packages

| Tool | Use |
|---|---|
| signoff | sign-off of every specification row |
| ngspice 45 with OSDI | every simulation, one thread a run |
| ASAP7 kit (`$PDK_ROOT/asap7`) | BSIM-CMG models |
| Python 3.11, pytest | benches, the loop model, measurement code and its tests |
| Icarus Verilog 13 | the SystemVerilog loop model and the logic (`iverilog -g2012`) |
| Yosys 0.69 with read_slang | the logic's read and synthesis (`make lint`) |
| OpenROAD flow scripts (`$FLOW_HOME`), OpenROAD and OpenSTA | the logic's synthesis, placement, clock tree and routing for asap7, and its timing (`flow/`) |
| KLayout, and its Python module in `$PYTHON_EXE` | the flow's GDS merge, and the picture of the routed logic |
| matplotlib 3.9 | plots only |

## 6. Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | datasheet: pins, registers, operating conditions, figures of the committed sign-off run, margins at doubled wire load, the oscillator's changes from the 130 nm ring, open items |
| `doc/design_review.rst` | plan review findings and the run that covers each |
| `doc/notes/` | design failures met on the way, with cause and fix |
| `doc/benches.md` | what each bench runs and how its figures are defined |
| `doc/logic.md` | the logic: band choice, trim rule, lock detection, ports, registers, sequence |
| `doc/plots/lock_tt_whole.png` | lock transient of the whole transistor run at tt (make loop-whole) |
| `doc/plots/tuning.png` | tuning curves of the 32 bands at tt, ss and ff (tuning bench) |
| `doc/plots/phase_noise.png` | estimated phase noise by source at 5 GHz, tt (model bench) |
| `doc/plots/logic_layout.png` | routed logic, metal layers (make flow) |
