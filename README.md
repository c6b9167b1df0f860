# CUEVA

CUEVA is the fabric clock generator of a network-on-chip switch die. It is an integer-N charge-pump
PLL that multiplies a 250 MHz reference by N = 2P + S (P from 5 to 10, S 0 or 1) to 2.5 to 5.0 GHz
in 250 MHz steps. It runs from 0.7 V ±5% over -20 to 125 °C and is designed at transistor level on
the ASAP7 predictive FinFET models, as hand-written SPICE schematics with estimated wire loads.

The oscillator is a four-stage source-coupled differential ring with 32 switched-capacitor bands.
Its delay cells are held at their trip point (vdd/2) by a replica bias, the technique carried over
from a published 130 nm ring. An AC-coupled converter that cancels its own offsets drives the clock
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
(en, t4..t0, cal, lvl1 lvl0, b4..b0, P, S) come from the logic in `rtl/` (section 2).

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
`make lint` reads and synthesises it in Yosys with no latch (1998 cells).

The ports of `cueva_ctrl` are given in the following table. The APB3 interface runs on refclk
(PCLK is refclk and PRESETn is rst_n).

| Port | Direction | Width | Reset | Function |
|---|---|---|---|---|
| refclk | in | 1 | | 250 MHz reference |
| fb | in | 1 | | feedback from the counter |
| rst_n | in | 1 | | asynchronous reset, active low, released synchronously in each clock domain |
| psel, penable, pwrite | in | 1 each | | APB3 |
| paddr | in | 8 | | APB3 byte address |
| pwdata | in | 32 | | APB3 write data |
| prdata | out | 32 | 0 | APB3 read data |
| pready | out | 1 | 1 | no wait states |
| pslverr | out | 1 | 0 | asserted in the access phase of a refused RATIO or OVERRIDE write |
| en | out | 1 | 0 | PFD enable, 0 holds the PFD in reset |
| cal | out | 1 | 1 | filter preset switches on |
| lvl | out | 2 | 00 | preset level: 00 for 0.5 vdd, 01 for 0.3 vdd, 10 for 0.7 vdd |
| b | out | 5 | 0 | band code, 0 fastest |
| t | out | 5 | 16 | pump trim code |
| p, s | out | 4, 1 | 10, 0 | P and S of the counter |
| locked | out | 1 | 0 | lock declared, cleared within 8 feedback cycles of a lost reference |
| fail | out | 1 | 0 | calibration failed three times in a row |

The registers are 32-bit words, given in the following table. A RATIO write with P outside 5 to
10, or with P = 10 and S = 1, is refused with pslverr and ratio_error, and RATIO keeps its value.
An OVERRIDE write of trim 0 with trim_en set is refused with pslverr, since it would leave the pump
off. An accepted RATIO or OVERRIDE write restarts calibration.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | RATIO | RW | [3:0] P (reset 10), [4] S (reset 0) |
| 0x04 | OVERRIDE | RW | [4:0] band, [5] band_en, [12:8] trim, [13] trim_en (reset 0) |
| 0x08 | STATUS | RO | [0] locked, [1] fail, [2] ratio_error, [3] busy, [5:4] tries, [11:8] state |
| 0x0C | RESULT | RO | [4:0] band, [12:8] trim, [17:16] band moves by the margin check |
| 0x10 | COUNTS | RO | [10:0] C3, [26:16] C7 of the last gain counts |
| 0x14 | SEARCH | RO | [10:0] last 64-cycle count, [20:16] the band it was taken in |

The logic bench runs the RTL around the SystemVerilog loop model on tuning fits committed from the
model bench at tt, ss, ff and the four crossings (`make fits`, `model/fits/`), and fails when a
block has changed since its fits were made. Its cases, among them a cold start on every channel at
each corner, calibrations that can't succeed, refused writes, open loops 0.1% to 1% off, slipped
feedback edges, a stopped reference, ring drifts and a release-phase sweep, are listed in
`doc/benches.md`. The reset test runs the RTL in Icarus through every state of the sequencer and
counts output bits that are X or Z.

## 3. Results

The results are given in the following table. Each figure names the run that made it, and every
figure is from the schematic at the corner named, with 0.15 fF on every local net.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| locked, whole transistor loop (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | loop bench |
| lock time of the whole transistor loop (us) | 0.070 | 0.250 | 0.070 | | loop bench |
| phase error at the end of the run (ps) | -1.9 | +8.0 | +7.4 | ±10 | loop bench |
| model against transistors, phase step (%) | 4.3 | 6.1 | 3.7 | 20 at most | loop bench |
| model's settling within ±10 ps (us from the step) | 0.052 | 0.124 | 0.056 | | loop bench, model part |
| power at 5 GHz (mW) | 2.28 | 2.01 | 3.11 | 12 at tt | loop bench |
| starting frequency error (%) | +0.026 | -0.020 | +0.015 | 0.1 | loop bench, open-loop check run |
| band, pump code (gain counts C3, C7) | 7, 12 (108, 164) | 4, 15 (95, 140) | 14, 14 (115, 162) | | loop bench, calibration by the logic |
| lock time from cold start, worst channel, model with the logic (us) | 4.682 | 4.682 | 4.682 | 10 at most | model bench |
| logic bench cases missed, of 62 run | 0 (1 listed miss) | | | 0, at least 12 cases | logic bench, tt |
| output bits unknown after reset | 0 | | | 0 | reset test, tt |
| least bandwidth over channels and bands, model (MHz) | 5.29 | 7.44 | 5.18 | 5 at least | model bench |
| greatest bandwidth, model (MHz) | 9.69 | 10.21 | 10.75 | 15 at most | model bench |
| greatest peaking, model (dB) | 0.89 | 0.55 | 1.26 | 1.5 at most | model bench |
| jitter at 5 GHz, 100 kHz to 100 MHz, estimate (ps rms) | 4.53 | 5.23 | 4.05 | 5 at most (stretch 4) | model bench |
| lowest frequency, code 31 at 0.25 vdd (GHz) | 1.162 | 0.704 | 2.134 | 2.5 at most | tuning bench |
| highest frequency, code 0 at 0.75 vdd (GHz) | 11.93 | 7.73 | 18.59 | 5.0 at least | tuning bench |
| top frequency, code 0 at vdd (GHz) | 12.40 | 7.94 | 19.53 | | tuning bench |
| band overlap, worst adjacent pair (%) | 78.6 | 77.9 | 77.5 | 10 at least | tuning bench |
| step rule margin, worst code (%) | 6.42 | 3.64 | 4.31 | 0 at least | tuning bench |
| ring drift from 10 ns to 150 ns (%) | +0.015 | -0.009 | +0.002 | ±0.03 | tuning bench |
| converter duty, low (%) | 48.20 | 47.75 | 48.63 | 46 at least | d2s bench, 30 seeds |
| converter duty, high (%) | 52.19 | 52.18 | 52.05 | 54 at most | d2s bench, 30 seeds |
| reference spur, worst channel (dBc) | -98.1 | -99.0 | -105.4 | -32 at most | pump bench |
| reference spur, worst of vctrl at 0.25, 0.5, 0.75 vdd (dBc) | -87.9 | -87.6 | -90.0 | | pump bench |
| pump unit current (uA) | 1.24 | 1.01 | 1.63 | | pump bench |
| pump charge gain near zero, share of that at ±50 ps | 1.068 | 1.059 | 1.077 | 0.8 to 1.25 | pump bench |
| divider count errors over 132 cases | 0 | 0 | 0 | 0 | div bench |
| filter preset settling (us) | 0.150 | 0.226 | 0.092 | 0.35 | preset bench |

The figures come from a clean-clone run of `.ci/run` on commit 41f959f, in which every bench ran
at once on eight cores (`signoff run signoff/cueva.toml`). The loop bench calibrates the 5 GHz
channel with the logic on its own transistor points, runs the model's phase step from the same presets, and
then the whole closed loop on transistors, every run at 50 steps a cycle of the 5 GHz output. The
closed-loop run pauses at checkpoints and ends once the last 20 reference cycles lie within ±10 ps,
at 0.4 us at the latest. With one step throughout, the transistor errors follow the model's within
4.3 ps of the 100 ps step (note "Loop model settles sooner than the transistor loop", whose slow
tail came from a finer step in the closed loop than in the search). The first whole run at tt never
settled, because the bottom plates of the band capacitors whose switches were off floated and
drifted the ring by 0.18% over 100 ns. Each plate is now held at its inverted bit through a
resistor, and the tuning bench holds the drift within ±0.03% (the project row ring_drift).

The agreement of model and transistors (step_err_pct) is defined as follows. Both runs start from
the same band, pump code and vctrl on both filter nodes, with the reference 100 ps after the first
feedback edge. The phase error (feedback edge less reference edge) is taken at each reference
cycle, counted from the step, over the whole transistor run. step_err_pct is the largest difference
between the two runs at the same cycle, as a share of the 100 ps step.

The jitter is an estimate from the ring's impulse sensitivity and .noise of the devices at the
cycle's bias points, since ngspice has no periodic noise analysis and its devices are silent in
transient. It misses 5 ps at ss, where the ring's own devices give most of it. The replica's bias
noise, which gave 7.3 of 8.5 ps at tt, was cut by 11.5 dB by running its vctrl-to-current path at
16 times the current and lowering the impedance of its reference divider, which costs about 1 mW.

At ss the logic keeps band 4 where the calibration rule on truncated counts of the same points ties
bands 3 and 4 and keeps the faster one (cal_agrees 0). The logic's whole-edge counts were 68 and 61,
and the measured frequencies give 68.1 and 60.6, so band 4 is the nearer code. The loop in band 4
settles more slowly (0.25 us to lock, 0.33 us simulated).

The lock time from cold start is set by the sequence, since the loop holds one feedback edge in
every reference cycle within 20 cycles of release on every channel, and lock is declared after
1024 such cycles (`doc/logic.md`). The logic bench's 75 cases, their figures and its listed misses
are described in `doc/benches.md`.

The CPU minutes that each bench printed a corner in the same run are given in the following table.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 11.2 | 17.1 | 11.9 |
| div | 13.4 | 12.6 | 13.9 |
| model | 6.1 | 5.2 | 8.2 |
| tuning | 5.9 | 6.4 | 6.0 |
| d2s | 5.3 | 6.2 | 4.8 |
| pump | 4.3 | 3.6 | 5.1 |
| preset | 2.6 | 2.6 | 2.5 |
| logic | 2.0 | | |
| reset | 0.06 | | |

The three faults' reruns of the tuning, model and logic benches added 17.9, 16.9 and 1.7 minutes.
The whole sign-off therefore sums to 193.5 CPU minutes against a budget of 200. The run took
38 minutes (spec 26, faults 12) against 45. The loop bench ends its closed-loop run once lock is
held, the div bench judges one interval a ratio, and every bench steps at the rule of its
frequency (notes "Loop model settles sooner than the transistor loop" and "Divider runs abort with
'Timestep too small'").

The tuning curves of the 32 bands at the three corners are in `doc/plots/tuning.png`, and the lock
transient of the whole transistor loop at tt in `doc/plots/lock_tt_whole.png`. Each block's shortest
bench was also run at the crossings of the ranges (ss at -20 °C, ff at 125 °C and 0.665 V, and the
passives at -20% with ss and +20% with ff), recorded in `runs/crossings/` by `make -j8 crossings`.
At the crossings the preset, converter and pump rows held. The pump bench first found no operating
point at ss and -20 °C, because six nodes between two off devices in the PFD and in the filter's
level decoder were held only by leakage. It now presets them. The tuning bench missed its step rule
at ss with passives -20% (-6.1% at code 3) and its drift row at ss cold (+0.036%) and at ff with
passives +20% (+0.045%). The div bench met its rows at all four crossings. At ss and -20 °C its
survey missed the 4.75 GHz channel by 4.2%, so the bench now steers such a channel once from its own
measured frequency, and at ff with passives +20% three runs aborted and passed on their rerun. Each
of the tuning misses stands in `signoff/pending`.

The sign-off also applies a planted circuit fault to a copy of the project and reruns the tuning
bench at every corner: the band bits b3 and b4 swapped at the ring's bank instances
(`tests/faults/ring_band_bits_swapped.patch`). Under it the band overlap row must fail. A patched copy
run with `signoff sim signoff/cueva.toml tuning` gave an overlap of -155% at tt and -177% at ff, at
codes 15 and 16. A second fault sizes the pump's bias resistor for one unit of reference current
instead of two (`tests/faults/pump_bias_resistor_doubled.patch`), which halves every pump code's
current while the trim code, set from the ring's gain counts, does not see it. The model bench must
then fail the least-bandwidth row. A patched copy gave 2.96 MHz at tt against 5.29 MHz. A third
fault, in the logic, compares the two bracketing codes' distances with the wrong sign, so the band
search keeps the farther code (`tests/faults/logic_band_search_farther.patch`). Under it the logic
bench must fail. In the clean-clone run above it missed 29 of 62 cases (28 cold starts whose band
differs from the rule replayed on the logic's own counts, and the listed case band_centre, which then
passes and so counts as a failure).

The layout step of CUEVA doubles the wire load of every local net, from 0.15 fF to 0.3 fF, since
nothing analog is drawn on ASAP7. The worst figure of each schematic row and its margin to the
limit, at 0.15 fF and at 0.3 fF, are given in the following table, with the corner in parentheses.
The 0.15 fF figures come from the clean-clone sign-off run named above (its `values.csv`), and the
0.3 fF figures from `make -j8 wires`, which runs every bench of the schematic at tt, ss and ff with
`--at cwire=0.3e-15` and records each run in `runs/wires/`. A row is not measured where a corner
gave no figure. Every row that holds at 0.15 fF also holds at 0.3 fF at tt, ss and ff. The least
margin at 0.3 fF is the bandwidth at ff (5.09 MHz against 5), and the jitter estimate at ss comes to
4.996 ps, under the 5 ps that it misses at 0.15 fF. The rows at 0.3 fF are recorded runs and are not
judged in CI, because they would add about 70 CPU minutes to a sign-off that prints 195 of its 200.

<!-- margins table: generated by scripts/margins.py, do not edit -->
| Row | Limit | 0.15 fF worst | margin | 0.3 fF worst | margin | 0.3 fF record |
|---|---|---|---|---|---|---|
| range_low | at most 2.5 GHz | 2.134 (ff) | +0.3659 | 2.13 (ff) | +0.3703 | `runs/wires/tuning-ff.txt` |
| range_high | at least 5 GHz | 7.73 (ss) | +2.73 | 7.387 (ss) | +2.387 | `runs/wires/tuning-ss.txt` |
| band_overlap | at least 10 % | 77.54 (ff) | +67.54 | 76.16 (ff) | +66.16 | `runs/wires/tuning-ff.txt` |
| duty_low | at least 46 % | 47.75 (ss) | +1.749 | 47.55 (ss) | +1.555 | `runs/wires/d2s-ss.txt` |
| duty_high | at most 54 % | 52.19 (tt) | +1.808 | 52.34 (ss) | +1.66 | `runs/wires/d2s-ss.txt` |
| spur | at most -32 dBc | -98.1 (tt) | +66.1 | -96.53 (ss) | +64.53 | `runs/wires/pump-ss.txt` |
| power | at most 12 mW | 2.284 (tt) | +9.716 | 2.369 (tt) | +9.631 | `runs/wires/loop-tt.txt` |
| lock_typical | at least 1 | 1 (tt) | +0 | 1 (tt) | +0 | `runs/wires/loop-tt.txt` |
| lock_corners | at least 1 | 1 (tt) | +0 | 1 (tt) | +0 | `runs/wires/loop-tt.txt` |
| agreement | at most 20 % | 6.056 (ss) | +13.94 | 6.17 (ss) | +13.83 | `runs/wires/loop-ss.txt` |
| lock_time | at most 10 us | 4.682 (tt) | +5.318 | 4.682 (tt) | +5.318 | `runs/wires/model-tt.txt` |
| bandwidth_low | at least 5 MHz | 5.179 (ff) | +0.1786 | 5.088 (ff) | +0.08761 | `runs/wires/model-ff.txt` |
| bandwidth_high | at most 15 MHz | 10.75 (ff) | +4.253 | 10.74 (ff) | +4.255 | `runs/wires/model-ff.txt` |
| peaking | at most 1.5 dB | 1.261 (ff) | +0.2386 | 1.28 (ff) | +0.2201 | `runs/wires/model-ff.txt` |
| jitter | at most 5 ps | 5.228 (ss) | -0.2284 | 4.996 (ss) | +0.0036 | `runs/wires/model-ss.txt` |
| step_margin | at least 0 % | 3.645 (ss) | +3.645 | 2.982 (ss) | +2.982 | `runs/wires/tuning-ss.txt` |
| ring_drift | -0.03 to 0.03 % | 0.01508 (tt) | +0.01492 | 0.01241 (tt) | +0.01759 | `runs/wires/tuning-tt.txt` |
| d2s_top | at least 1 flag | 1 (tt) | +0 | 1 (tt) | +0 | `runs/wires/d2s-tt.txt` |
| d2s_start | at most 0.1 % | 0.03152 (ss) | +0.06848 | 0.03745 (ss) | +0.06255 | `runs/wires/d2s-ss.txt` |
| d2s_offsets | at most 0 devices | 0 (tt) | +0 | 0 (tt) | +0 | `runs/wires/d2s-tt.txt` |
| preset_settle | at most 0.35 us | 0.2258 (ss) | +0.1242 | 0.2258 (ss) | +0.1242 | `runs/wires/preset-ss.txt` |
| div_errors | at most 0 cases | 0 (tt) | +0 | 0 (tt) | +0 | `runs/wires/div-tt.txt` |
| div_cases | 132 to 132 cases | 132 (tt) | +0 | 132 (tt) | +0 | `runs/wires/div-tt.txt` |
| pump_gain_zero | 0.8 to 1.25 ratio | 1.077 (ff) | +0.1734 | 1.06 (ff) | +0.1901 | `runs/wires/pump-ff.txt` |
| pump_calibration | at most 0 channels | 0 (tt) | +0 | 0 (tt) | +0 | `runs/wires/pump-tt.txt` |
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
| `make loop-standin STANDIN=ring,presc` | closed loop with the named leaves replaced by behavioural stand-ins |
| `make -j8 crossings` | each block's shortest bench at the four crossings, recorded in `runs/crossings/` |
| `make lint` | Yosys read and synthesis of `rtl/`, failing on a latch, a loop or an error |
| `make -j8 wires` | every schematic bench at tt, ss and ff with 0.3 fF on every local net, recorded in `runs/wires/` |
| `python3 scripts/margins.py --values VALUES.csv` | the margins table of this README from a sign-off run's values.csv and `runs/wires/` |
| `make -j4 fits` | model bench at tt, ss, ff and the four crossings, written to `model/fits/` with the blocks' checksums, recorded in `runs/fits/` |
| `make plots` | lock transient of the last `make loop-whole CORNER=tt`, and tuning curves from the tuning bench at tt, ss and ff |

## 5. Tools and packages

| Tool | Use |
|---|---|
| signoff | sign-off of every specification row |
| ngspice 45 with OSDI | every simulation, one thread a run |
| ASAP7 kit (`$PDK_ROOT/asap7`) | BSIM-CMG models |
| Python 3.11, pytest | benches, the loop model, measurement code and its tests |
| Icarus Verilog 13 | the SystemVerilog loop model and the logic (`iverilog -g2012`) |
| Yosys 0.69 with read_slang | the logic's read and synthesis (`make lint`) |
| matplotlib 3.9 | plots only |

## 6. Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | plan review findings and the run that covers each |
| `doc/notes/` | design failures met on the way, with cause and fix |
| `doc/benches.md` | what each bench runs and how its figures are defined |
| `doc/logic.md` | the logic: band choice, trim rule, lock detection, ports, registers, sequence |
| `doc/plots/lock_tt_whole.png` | lock transient of the whole transistor run at tt (make loop-whole) |
| `doc/plots/tuning.png` | tuning curves of the 32 bands at tt, ss and ff (tuning bench) |
| `doc/plots/phase_noise.png` | estimated phase noise by source at 5 GHz, tt (model bench) |
